# Sizing

This file is written by shimtile/sizing.py (`make sizing`). Edit the generator, not this file. Every figure comes from `python3 -m shimtile.sizing measure`, which runs the benches switch, hold and driver with `signoff sim` on the extracted cells at every corner of the limits file and switch_bodies on the schematic, followed by `python3 -m shimtile.sizing`, which reads cells/sizing_measured.json and writes cells/sizing.json and this file.

The sizing sets the unit capacitor, the sampling switch and the seven bottom-plate drivers of cdac7. Until the block is extracted it allows 10% of 64 Cu for the top-plate wiring and 5% of each bit for its bottom plate and routing, and it uses 80% of each time bound. Capacitances for tracking and settling are taken at the high passive corner.

## Unit capacitor

| Bound | Rule | Least plate |
| --- | --- | --- |
| kT/C | sqrt(kT / (64 Cu)) under 0.5 LSB at 1.62 V and 85 C, so Cu of at least 1.93 aF | none: every plate holds more |
| matching | MSB figure within 0.5 LSB in 90% of 40 fixed-seed samples, kit MIM mismatch | 0.1 um |
| drawing | capm.1 | 1.0 um |
| area | cap_area of at least 0.4 | no size in the sweep |

MSB yield of the matching bound, by plate side:

| Side (um) | Yield |
| --- | --- |
| 0.1 | 0.900 |
| 0.2 | 1.000 |
| 0.3 | 1.000 |
| 0.5 | 1.000 |
| 0.75 | 1.000 |
| 1.0 | 1.000 |

The area sweep draws the array as 11 x 11 plates at one pitch of W + 1.48 um (capm.2b and two capm.3 rims), inside a guard margin, over one strip that holds the switch, its buffer and every driver. The strip is drawn with the project's generators at the sizes that each point needs, with switch fingers of 2.5 or 5 um and a driver time constant of 0.25 ns up to its settling bound, whichever gives the higher ratio. Wider drivers leave the switch more of the tracking budget.

| W (um) | Drivers tau (ns) | Switch (um) | Strip (um) | Block (um) | Area (um2) | Ratio |
| --- | --- | --- | --- | --- | --- | --- |
| 1.0 | 0.25 | 10.9 in 4 | 56.4 x 12.8 | 56.4 x 40.9 | 2311 | 0.0524 |
| 1.5 | 0.25 | 21.3 in 9 | 61.6 x 12.7 | 61.6 x 46.4 | 2855 | 0.0953 |
| 2.0 | 0.4 | 40.4 in 8 | 61.2 x 17.5 | 61.2 x 56.6 | 3463 | 0.1398 |
| 2.5 | 0.4 | 60.4 in 12 | 65.9 x 17.4 | 65.9 x 62.1 | 4091 | 0.1849 |
| 3.0 | 0.25 | 73.8 in 15 | 71.5 x 17.9 | 71.5 x 68.1 | 4866 | 0.2238 |
| 3.5 | 0.25 | 98.3 in 20 | 78.8 x 17.2 | 78.8 x 72.8 | 5740 | 0.2582 |
| 4.0 | 0.25 | 126.2 in 25 | 86.5 x 17.9 | 86.5 x 79.0 | 6840 | 0.2830 |
| 4.5 | 0.4 | 180.4 in 36 | 96.0 x 17.4 | 96.0 x 84.0 | 8067 | 0.3037 |
| 5.0 | 0.25 | 192.7 in 39 | 105.5 x 17.5 | 105.5 x 89.7 | 9455 | 0.3199 |
| 5.5 | 0.25 | 231.2 in 46 | 116.6 x 17.4 | 116.6 x 95.1 | 11089 | 0.3301 |
| 6.0 | 0.25 | 273.4 in 55 | 129.1 x 17.5 | 129.1 x 100.6 | 12994 | 0.3352 |
| 6.5 | 0.25 | 318.7 in 64 | 142.9 x 17.3 | 142.9 x 106.0 | 15140 | 0.3377 |
| 7.0 | 0.25 | 367.8 in 74 | 157.1 x 17.4 | 157.1 x 111.6 | 17528 | 0.3383 |
| 7.25 | 0.25 | 393.4 in 79 | 163.9 x 17.5 | 163.9 x 114.4 | 18748 | 0.3392 |
| 7.5 | 0.25 | 420.4 in 84 | 172.1 x 17.4 | 172.1 x 117.0 | 20141 | 0.3379 |
| 8.0 | 0.25 | 476.4 in 95 | 188.5 x 17.5 | 188.5 x 122.6 | 23114 | 0.3350 |

No size in the sweep meets the cap_area row. The highest ratio is 0.3392, at W = 7.25 um, where the strip is 163.9 um wide against 96.9 um of array. The strip, not the array, sets the block's width at every size, because the switch grows with the square of the plate side. The sections below give the sizes at that point, and the generators draw them.

## Time constants

| Figure | Value (ns) |
| --- | --- |
| settling bound, 64 LSB to 0.5 LSB in 5 ns | 1.030 |
| tracking budget, 128 LSB to 0.5 LSB in 10 ns | 1.803 |
| drivers, every bit | 0.250 |
| switch | 1.193 |

The figures are those of the point named above. Its drivers are the widest that the sweep tries, because each ns they give up lets the switch shrink by far more area than they gain. Switch and drivers together stay within the tracking budget, and the drivers within the settling bound.

## Sampling switch

| Corner | Peak Ron at 10 um (ohm) | Pedestal x tau (mV ns) |
| --- | --- | --- |
| tt | 1788 | 2.09 |
| tt_1v62 | 5320 | 2.46 |
| tt_1v98 | 901 | 1.60 |
| ss_1v62 | 3665 | 2.45 |
| ss_1v98 | 942 | 1.50 |
| ff_1v62 | 4275 | 1.79 |
| ff_1v98 | 723 | 1.48 |

The worst CI corner for tracking is tt_1v62.
The switch is 393.4 um in 79 fingers of 5.0 um.

At the slow and cold crossing (ss, 1.62 V, 0 C) the width that the same time constant needs is:

| Gate | Peak Ron at 10 um (ohm) | Width (um) |
| --- | --- | --- |
| bodies at the rails | 27157 | 2008 |
| bodies at vin, schematic | 2652 | 196 |

The product of pedestal and time constant does not depend on the width. Its limit is 0.5 LSB times the switch's share of the budget:

| Corner | Product (mV ns) | Limit (mV ns) | Reserve (mV ns) |  |
| --- | --- | --- | --- | --- |
| tt | 2.09 | 8.39 | 6.30 | met |
| tt_1v62 | 2.46 | 7.55 | 5.09 | met |
| tt_1v98 | 1.60 | 9.22 | 7.62 | met |
| ss_1v62 | 2.45 | 7.55 | 5.10 | met |
| ss_1v98 | 1.50 | 9.22 | 7.73 | met |
| ff_1v62 | 1.79 | 7.55 | 5.75 | met |
| ff_1v98 | 1.48 | 9.22 | 7.74 | met |
| ss_1v62_0c (crossing) | 7.26 | 7.55 | 0.29 | met |

## Bottom-plate drivers

Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of the characterised driver at its worst corner (1150 and 4238 ohm um). The first stage is 0.42 / 0.84 um.

| Bit | nfet (um) | pfet (um) | Fingers |
| --- | --- | --- | --- |
| 0 | 0.42 | 1.115 | 1 |
| 1 | 0.605 | 2.23 | 1 |
| 2 | 1.21 | 4.46 | 2 |
| 3 | 2.42 | 8.92 | 4 |
| 4 | 4.86 | 17.865 | 9 |
| 5 | 9.72 | 35.73 | 18 |
| 6 | 19.44 | 71.46 | 36 |

## Hand energy

vref times the charge into the plates on vref, counted step by step from the start of one tracking phase to the next with the same input, for 16 inputs across the range. Equation 4.7 of the thesis is to be read with C = Cu / 2.

The mean is 36.86 Cu vref^2, which is 13.078 pJ at vref = 1.8 V.
