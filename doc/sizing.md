# Sizing

This file is written by shimtile/sizing.py (`make sizing`). Edit the generator, not this file. Every figure comes from `python3 -m shimtile.sizing measure`, which runs the benches switch_lvt, hold_lvt and driver with `signoff sim` on the extracted cells at every corner of the limits file, and switch_lvt and hold_lvt at the crossings of signoff/crossings.toml, followed by `python3 -m shimtile.sizing`, which reads cells/sizing_measured.json and writes cells/sizing.json and this file.

The sizing sets the unit capacitor, the sampling switch and the seven bottom-plate drivers of cdac7. Until the block is extracted it allows 10% of 64 Cu for the top-plate wiring and 5% of each bit for its bottom plate and routing, and it uses 80% of each time bound. The drivers are sized on the high passive corner. The switch is sized and its pedestal judged at every CI corner and at the slow and cold crossing (ss, 1.62 V, 0 C), each with its own passives.

## Unit capacitor

| Bound | Rule | Least plate |
| --- | --- | --- |
| kT/C | sqrt(kT / (64 Cu)) under 0.5 LSB at 1.62 V and 85 C, so Cu of at least 1.93 aF | none: every plate holds more |
| matching | MSB figure within 0.5 LSB in 90% of 40 fixed-seed samples, kit MIM mismatch | 0.1 um |
| drawing | capm.1 | 1.0 um |
| area | cap_area of at least 0.4 | 5.55 um |

The matching bound is a yield bound, not a 3 sigma bound. A side passes when at least 90% of 40 fixed-seed mismatch samples of the behavioural model keep the larger |DNL| of codes 63 and 64 within 0.5 LSB. MSB yield by plate side:

| Side (um) | Yield |
| --- | --- |
| 0.05 | 0.850 |
| 0.1 | 0.900 |
| 0.2 | 1.000 |
| 0.3 | 1.000 |
| 0.5 | 1.000 |
| 0.75 | 1.000 |
| 1.0 | 1.000 |

The area sweep draws, at every unit size, the array with the carray7 generator and the strip of switch, buffer and seven drivers with the strip generator, and takes the bounding box of the two as shimtile/floorplan.py places them: the array above the strip, a wiring channel between them and one p+ ring around both. The strip is drawn at the sizes that each point needs, with switch and driver fingers of 2.5 / 2, 5 / 2, 10 / 4, 10 / 8 um and driver time constants of 0.15, 0.25, 0.4, 0.6, 0.824 ns, whichever gives the higher ratio among those that hold the pedestal at every corner. Wider drivers leave the switch more of the tracking budget. The last column gives the largest pedestal over the CI corners and its corner, and NOT MET where it is above the row.

| W (um) | Drivers tau (ns) | Switch (um) | Array (um) | Strip (um) | Block (um) | Area (um2) | Ratio | Worst pedestal (LSB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 2.5 | 0.25 | 18.1 in 4 | 43.9 x 46.9 | 63.7 x 19.2 | 65.7 x 74.2 | 4875 | 0.1551 | 0.35 at ff_1v98 |
| 2.75 | 0.25 | 21.6 in 4 | 46.7 x 49.6 | 65.8 x 19.8 | 67.9 x 77.5 | 5259 | 0.1740 | 0.35 at ff_1v98 |
| 3.0 | 0.25 | 25.3 in 3 | 49.4 x 52.3 | 58.5 x 32.7 | 60.6 x 93.1 | 5642 | 0.1930 | 0.34 at ff_1v98 |
| 3.25 | 0.15 | 27.1 in 3 | 52.2 x 55.1 | 59.4 x 34.5 | 61.5 x 97.6 | 6000 | 0.2130 | 0.31 at ff_1v98 |
| 3.5 | 0.4 | 38.6 in 4 | 54.9 x 57.8 | 62.4 x 31.1 | 64.4 x 97.0 | 6252 | 0.2371 | 0.39 at ff_1v98 |
| 3.75 | 0.25 | 38.4 in 4 | 57.7 x 60.6 | 63.2 x 30.0 | 65.3 x 98.7 | 6446 | 0.2640 | 0.34 at ff_1v98 |
| 4.0 | 0.15 | 40.0 in 4 | 60.4 x 63.3 | 64.5 x 30.9 | 66.6 x 102.3 | 6812 | 0.2842 | 0.31 at ff_1v98 |
| 4.25 | 0.25 | 48.6 in 5 | 63.2 x 66.1 | 65.6 x 31.7 | 67.7 x 105.8 | 7159 | 0.3053 | 0.33 at ff_1v98 |
| 4.5 | 0.4 | 61.9 in 6 | 65.9 x 68.8 | 68.6 x 28.3 | 70.6 x 105.2 | 7432 | 0.3297 | 0.38 at ff_1v98 |
| 4.75 | 0.4 | 68.6 in 7 | 68.7 x 71.6 | 70.1 x 30.2 | 72.1 x 109.9 | 7926 | 0.3444 | 0.38 at ff_1v98 |
| 5.0 | 0.25 | 66.1 in 7 | 71.4 x 74.3 | 70.9 x 29.4 | 73.5 x 111.8 | 8218 | 0.3681 | 0.33 at ff_1v98 |
| 5.25 | 0.15 | 67.0 in 7 | 74.2 x 77.1 | 74.4 x 29.7 | 76.4 x 114.8 | 8777 | 0.3800 | 0.30 at ff_1v98 |
| 5.5 | 0.25 | 79.3 in 8 | 76.9 x 79.8 | 76.0 x 28.2 | 79.0 x 116.1 | 9175 | 0.3990 | 0.33 at ff_1v98 |
| 5.55 | 0.25 | 80.7 in 8 | 77.5 x 80.4 | 76.5 x 28.6 | 79.5 x 117.0 | 9311 | 0.4003 | 0.33 at ff_1v98 |
| 5.6 | 0.25 | 82.1 in 8 | 78.0 x 80.9 | 76.5 x 28.9 | 80.1 x 118.0 | 9449 | 0.4016 | 0.33 at ff_1v98 |
| 5.65 | 0.15 | 77.1 in 8 | 78.6 x 81.5 | 78.6 x 27.7 | 80.7 x 117.3 | 9464 | 0.4081 | 0.30 at ff_1v98 |
| 5.7 | 0.15 | 78.4 in 8 | 79.1 x 82.0 | 78.6 x 28.1 | 81.2 x 118.2 | 9597 | 0.4096 | 0.30 at ff_1v98 |
| 5.75 | 0.15 | 79.7 in 8 | 79.7 x 82.6 | 79.9 x 28.2 | 82.0 x 118.9 | 9746 | 0.4105 | 0.30 at ff_1v98 |
| 6.0 | 0.15 | 86.5 in 9 | 82.4 x 85.3 | 81.8 x 29.4 | 84.5 x 122.8 | 10376 | 0.4198 | 0.30 at ff_1v98 |

The least block that meets the row and holds the pedestal at every corner has W = 5.55 um, 79.5 x 117.0 um, ratio 0.4003, and Cu = 64.98 fF at the typical corner. shimtile/build.py draws unitcap_cdac7, carray7_cdac7 and cdac7_strip from cells/sizing.json, and signoff/cdac7.toml lists them.

No size in the sweep reaches the stretch ratio of 0.60. The highest that holds the pedestal is 0.4198.

## Time constants

| Figure | Value (ns) |
| --- | --- |
| settling bound, 64 LSB to 0.5 LSB in 5 ns | 1.030 |
| tracking budget, 128 LSB to 0.5 LSB in 10 ns | 1.803 |
| drivers, every bit | 0.250 |
| switch | 1.193 |

The figures are those of the point named above. Switch and drivers together stay within the tracking budget, and the drivers within the settling bound.

## Sampling switch

Each corner is judged at the drawn switch width with its own time constant, from its own peak on-resistance and its own passives. The pedestal is the product of pedestal and time constant, measured on tgate_lvt_w10, over that time constant. The widest switch that holds 0.5 LSB at a corner is the product limit at that corner's time constant, solved for the width.

| Corner | Peak Ron at 10 um (ohm) | Pedestal x tau (mV ns) | Tau at the drawn width (ns) | Pedestal (LSB) | Widest switch for the pedestal (um) |
| --- | --- | --- | --- | --- | --- |
| tt | 799 | 1.16 | 0.453 | 0.18 | 222 |
| tt_1v62 | 1098 | 0.70 | 0.622 | 0.09 | 454 |
| tt_1v98 | 630 | 1.31 | 0.357 | 0.24 | 170 |
| ss_1v62 | 1343 | 0.93 | 0.877 | 0.08 | 481 |
| ss_1v98 | 788 | 1.36 | 0.514 | 0.17 | 236 |
| ff_1v62 | 853 | 0.66 | 0.416 | 0.13 | 321 |
| ff_1v98 | 510 | 1.25 | 0.248 | 0.33 | 124 |
| ss_1v62_0c | 1826 | 0.29 | 1.192 | 0.02 | 2115 |

The slowest case for tracking, each with its own load and the slow and cold crossing included, is ss_1v62_0c.
The switch is 80.7 um in 8 fingers of 10.0 um.

At the crossings the same switch has these time constants, and tracking would need these widths:

| Crossing | Peak Ron at 10 um (ohm) | Tau at the drawn width (ns) | Width for tracking (um) |
| --- | --- | --- | --- |
| ss_1v62_0c | 1826 | 1.192 | 81 |
| ff_1v62_85c | 806 | 0.393 | 27 |
| ff_1v98_85c | 543 | 0.265 | 18 |

The product limit is 0.5 LSB times the corner's own time constant at the drawn width:

| Corner | Product (mV ns) | Limit (mV ns) | Reserve (mV ns) |  |
| --- | --- | --- | --- | --- |
| tt | 1.16 | 3.18 | 2.03 | met |
| tt_1v62 | 0.70 | 3.94 | 3.24 | met |
| tt_1v98 | 1.31 | 2.76 | 1.45 | met |
| ss_1v62 | 0.93 | 5.55 | 4.62 | met |
| ss_1v98 | 1.36 | 3.98 | 2.62 | met |
| ff_1v62 | 0.66 | 2.63 | 1.97 | met |
| ff_1v98 | 1.25 | 1.92 | 0.67 | met |
| ss_1v62_0c | 0.29 | 7.55 | 7.26 | met |
| ff_1v62_85c (crossing) | 0.76 | 2.49 | 1.73 | met |
| ff_1v98_85c (crossing) | 1.15 | 2.05 | 0.90 | met |

## Bottom-plate drivers

Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of the characterised driver at its worst corner (1150 and 4238 ohm um). Each first stage drives its output nfet at a fanout of four, with a pfet twice its nfet.

| Bit | Output nfet (um) | Output pfet (um) | Fingers | First stage n / p (um) |
| --- | --- | --- | --- | --- |
| 0 | 0.42 | 0.67 | 1 | 0.42 / 0.84 |
| 1 | 0.42 | 1.335 | 1 | 0.42 / 0.84 |
| 2 | 0.725 | 2.67 | 1 | 0.42 / 0.84 |
| 3 | 1.45 | 5.335 | 1 | 0.42 / 0.84 |
| 4 | 2.895 | 10.665 | 1 | 0.725 / 1.45 |
| 5 | 5.79 | 21.33 | 3 | 1.45 / 2.9 |
| 6 | 11.575 | 42.675 | 5 | 2.895 / 5.79 |

## Hand energy

vref times the charge into the plates on vref, counted step by step from the start of one tracking phase to the next with the same input, for 16 inputs across the range. Equation 4.7 of the thesis is to be read with C = Cu / 2.

The mean is 36.86 Cu vref^2, which is 7.759 pJ at vref = 1.8 V.
