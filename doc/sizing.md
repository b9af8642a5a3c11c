# Sizing

This file is written by shimtile/sizing.py (`make sizing`). Edit the generator, not this file. Every figure comes from `python3 -m shimtile.sizing measure`, which runs the benches switch, hold and driver with `signoff sim` on the extracted cells at every corner of the limits file and switch_bodies on the schematic, followed by `python3 -m shimtile.sizing`, which reads cells/sizing_measured.json and writes cells/sizing.json and this file.

The sizing sets the unit capacitor, the sampling switch and the seven bottom-plate drivers of cdac7. Until the block is extracted it allows 10% of 64 Cu for the top-plate wiring and 5% of each bit for its bottom plate and routing, and it uses 80% of each time bound. Capacitances for tracking and settling are taken at the high passive corner.

## Unit capacitor

| Bound | Rule | Least plate |
| --- | --- | --- |
| kT/C | sqrt(kT / (64 Cu)) under 0.5 LSB at 1.62 V and 85 C, so Cu of at least 1.93 aF | none: every plate holds more |
| matching | MSB figure within 0.5 LSB in 90% of 40 fixed-seed samples, kit MIM mismatch | 0.1 um |
| drawing | capm.1 | 1.0 um |
| area | cap_area of at least 0.4 | 5.5 um |

MSB yield of the matching bound, by plate side:

| Side (um) | Yield |
| --- | --- |
| 0.1 | 0.900 |
| 0.2 | 1.000 |
| 0.3 | 1.000 |
| 0.5 | 1.000 |
| 0.75 | 1.000 |
| 1.0 | 1.000 |

The area sweep draws the array as 11 x 11 plates at one pitch of W + 1.48 um (capm.2b and two capm.3 rims), inside a guard margin, over one strip that holds the switch, its buffer and every driver. The strip is drawn with the project's generators at the sizes that each point needs, with switch and driver fingers of 2.5 / 2, 5 / 2, 10 / 4, 10 / 8 um and driver time constants of 0.15, 0.25, 0.4, 0.6, 0.824 ns, whichever gives the higher ratio. Wider drivers leave the switch more of the tracking budget.

| W (um) | Drivers tau (ns) | Switch (um) | Strip (um) | Block (um) | Area (um2) | Ratio |
| --- | --- | --- | --- | --- | --- | --- |
| 1.0 | 0.15 | 10.0 in 4 | 56.9 x 12.4 | 56.9 x 40.5 | 2305 | 0.0525 |
| 1.25 | 0.25 | 15.7 in 6 | 58.6 x 12.8 | 58.6 x 43.7 | 2561 | 0.0738 |
| 1.5 | 0.15 | 19.7 in 8 | 62.0 x 12.3 | 62.0 x 45.9 | 2849 | 0.0956 |
| 1.75 | 0.15 | 25.8 in 10 | 64.6 x 13.2 | 64.6 x 49.6 | 3203 | 0.1157 |
| 2.0 | 0.4 | 40.4 in 8 | 61.2 x 17.5 | 61.2 x 56.6 | 3463 | 0.1398 |
| 2.25 | 0.25 | 43.6 in 9 | 62.9 x 18.3 | 62.9 x 60.2 | 3785 | 0.1619 |
| 2.5 | 0.25 | 52.8 in 11 | 65.5 x 19.2 | 65.5 x 63.9 | 4183 | 0.1808 |
| 2.75 | 0.25 | 62.8 in 6 | 58.6 x 29.2 | 58.6 x 76.6 | 4490 | 0.2038 |
| 3.0 | 0.4 | 84.4 in 8 | 60.7 x 28.5 | 60.7 x 78.6 | 4775 | 0.2281 |
| 3.25 | 0.15 | 79.0 in 8 | 62.0 x 27.1 | 62.0 x 80.0 | 4963 | 0.2575 |
| 3.5 | 0.15 | 90.6 in 9 | 63.8 x 30.0 | 63.8 x 85.7 | 5462 | 0.2714 |
| 3.75 | 0.15 | 103.2 in 10 | 64.6 x 30.6 | 64.6 x 89.0 | 5749 | 0.2960 |
| 4.0 | 0.25 | 126.2 in 13 | 67.2 x 29.7 | 67.2 x 90.9 | 6106 | 0.3171 |
| 4.25 | 0.4 | 161.9 in 16 | 71.1 x 27.6 | 71.1 x 91.5 | 6502 | 0.3361 |
| 4.5 | 0.15 | 145.5 in 15 | 71.5 x 31.4 | 71.5 x 98.1 | 7010 | 0.3495 |
| 4.75 | 0.15 | 161.2 in 16 | 74.5 x 27.5 | 74.5 x 96.9 | 7220 | 0.3781 |
| 5.0 | 0.15 | 177.8 in 18 | 77.1 x 29.6 | 77.1 x 101.7 | 7842 | 0.3858 |
| 5.25 | 0.25 | 211.5 in 21 | 79.2 x 31.2 | 79.2 x 106.1 | 8403 | 0.3969 |
| 5.5 | 0.15 | 213.3 in 21 | 82.2 x 31.4 | 82.2 x 109.0 | 8966 | 0.4083 |
| 5.75 | 0.25 | 251.8 in 25 | 84.4 x 31.0 | 84.4 x 111.4 | 9399 | 0.4256 |
| 6.0 | 0.15 | 252.0 in 25 | 87.8 x 31.0 | 87.8 x 114.1 | 10025 | 0.4345 |
| 6.25 | 0.25 | 295.5 in 30 | 91.7 x 31.1 | 91.7 x 117.0 | 10727 | 0.4406 |
| 6.5 | 0.25 | 318.7 in 32 | 94.3 x 32.3 | 94.3 x 120.9 | 11400 | 0.4484 |
| 6.75 | 0.25 | 342.7 in 34 | 96.9 x 28.8 | 96.9 x 120.2 | 11642 | 0.4736 |
| 7.0 | 0.25 | 367.6 in 37 | 100.3 x 30.4 | 100.3 x 124.5 | 12488 | 0.4748 |
| 7.25 | 0.25 | 393.5 in 39 | 104.2 x 30.0 | 104.2 x 126.9 | 13221 | 0.4810 |
| 7.5 | 0.25 | 420.2 in 42 | 108.0 x 27.9 | 108.0 x 127.5 | 13779 | 0.4940 |
| 7.75 | 0.25 | 447.8 in 45 | 111.9 x 28.9 | 111.9 x 131.3 | 14694 | 0.4946 |
| 8.0 | 0.15 | 439.3 in 44 | 117.1 x 28.6 | 117.1 x 133.8 | 15665 | 0.4944 |

The least block that meets the row has W = 5.5 um, 82.2 x 109.0 um, ratio 0.4083, and Cu = 63.85 fF at the typical corner. shimtile/build.py draws unitcap_cdac7, tgate_cdac7 and the drivers of bits 0 and 6 (bpdrv_cdac7_b0, bpdrv_cdac7_b6) from cells/sizing.json, and signoff/cdac7.toml lists them.

## Time constants

| Figure | Value (ns) |
| --- | --- |
| settling bound, 64 LSB to 0.5 LSB in 5 ns | 1.030 |
| tracking budget, 128 LSB to 0.5 LSB in 10 ns | 1.803 |
| drivers, every bit | 0.150 |
| switch | 1.293 |

The figures are those of the point named above. Its drivers are the fastest that the sweep tries, because each ns that they give up lets the switch shrink by far more area than the drivers gain. Switch and drivers together stay within the tracking budget, and the drivers within the settling bound.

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
The switch is 213.3 um in 21 fingers of 10.0 um.

At the slow and cold crossing (ss, 1.62 V, 0 C) the width that the same time constant needs is:

| Gate | Peak Ron at 10 um (ohm) | Width (um) |
| --- | --- | --- |
| bodies at the rails | 27157 | 1089 |
| bodies at vin, schematic | 2652 | 106 |

The product of pedestal and time constant does not depend on the width. Its limit is 0.5 LSB times the switch's share of the budget:

| Corner | Product (mV ns) | Limit (mV ns) | Reserve (mV ns) |  |
| --- | --- | --- | --- | --- |
| tt | 2.09 | 9.09 | 7.00 | met |
| tt_1v62 | 2.46 | 8.18 | 5.72 | met |
| tt_1v98 | 1.60 | 10.00 | 8.39 | met |
| ss_1v62 | 2.45 | 8.18 | 5.73 | met |
| ss_1v98 | 1.50 | 10.00 | 8.50 | met |
| ff_1v62 | 1.79 | 8.18 | 6.39 | met |
| ff_1v98 | 1.48 | 10.00 | 8.52 | met |
| ff_1v62_85c (crossing) | 0.98 | 8.18 | 7.20 | met |
| ff_1v98_85c (crossing) | 1.01 | 10.00 | 8.99 | met |
| ss_1v62_0c (crossing) | 7.26 | 8.18 | 0.92 | met |

## Bottom-plate drivers

Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of the characterised driver at its worst corner (1150 and 4238 ohm um). Each first stage drives its output nfet at a fanout of four, with a pfet twice its nfet.

| Bit | Output nfet (um) | Output pfet (um) | Fingers | First stage n / p (um) |
| --- | --- | --- | --- | --- |
| 0 | 0.42 | 1.095 | 1 | 0.42 / 0.84 |
| 1 | 0.595 | 2.185 | 1 | 0.42 / 0.84 |
| 2 | 1.185 | 4.37 | 1 | 0.42 / 0.84 |
| 3 | 2.37 | 8.735 | 1 | 0.595 / 1.19 |
| 4 | 4.74 | 17.47 | 2 | 1.185 / 2.37 |
| 5 | 9.48 | 34.94 | 4 | 2.37 / 4.74 |
| 6 | 18.99 | 69.885 | 9 | 4.75 / 9.5 |

## Hand energy

vref times the charge into the plates on vref, counted step by step from the start of one tracking phase to the next with the same input, for 16 inputs across the range. Equation 4.7 of the thesis is to be read with C = Cu / 2.

The mean is 36.86 Cu vref^2, which is 7.624 pJ at vref = 1.8 V.
