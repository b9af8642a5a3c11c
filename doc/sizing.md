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

The area sweep draws the array as 11 x 11 plates at one pitch of W + 1.48 um (capm.2b and two capm.3 rims), inside a guard margin, over one strip that holds the switch, its buffer and every driver. The strip is drawn with the project's generators at the sizes that each point needs, with switch and driver fingers of 2.5 / 2, 5 / 2, 10 / 4, 10 / 8 um and driver time constants of 0.15, 0.25, 0.4, 0.6, 0.824 ns, whichever gives the higher ratio among those that hold the pedestal at every corner. Wider drivers leave the switch more of the tracking budget. The last column gives the largest pedestal over the CI corners and its corner, and NOT MET where it is above the row.

| W (um) | Drivers tau (ns) | Switch (um) | Strip (um) | Block (um) | Area (um2) | Ratio | Worst pedestal (LSB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1.0 | 0.4 | 9.5 in 4 | 56.4 x 12.1 | 56.4 x 40.3 | 2273 | 0.0532 | 1.04 at ff_1v98, NOT MET |
| 1.25 | 0.15 | 11.4 in 5 | 57.3 x 13.1 | 57.3 x 44.0 | 2519 | 0.0751 | 0.81 at ff_1v98, NOT MET |
| 1.5 | 0.15 | 15.8 in 6 | 59.9 x 12.6 | 59.9 x 46.3 | 2771 | 0.0982 | 0.80 at ff_1v98, NOT MET |
| 1.75 | 0.15 | 20.9 in 8 | 62.5 x 12.6 | 62.5 x 49.0 | 3060 | 0.1211 | 0.78 at ff_1v98, NOT MET |
| 2.0 | 0.4 | 33.2 in 7 | 59.5 x 18.4 | 59.5 x 57.6 | 3424 | 0.1414 | 0.96 at ff_1v98, NOT MET |
| 2.25 | 0.4 | 41.4 in 8 | 61.2 x 17.7 | 61.2 x 59.6 | 3647 | 0.1680 | 0.95 at ff_1v98, NOT MET |
| 2.5 | 0.25 | 44.1 in 9 | 63.3 x 18.4 | 63.3 x 63.0 | 3993 | 0.1894 | 0.83 at ff_1v98, NOT MET |
| 2.75 | 0.4 | 60.4 in 6 | 58.6 x 27.5 | 58.6 x 74.9 | 4389 | 0.2085 | 0.94 at ff_1v98, NOT MET |
| 3.0 | 0.25 | 62.3 in 6 | 59.0 x 28.1 | 59.0 x 78.3 | 4621 | 0.2356 | 0.81 at ff_1v98, NOT MET |
| 3.25 | 0.4 | 83.1 in 8 | 60.7 x 28.1 | 60.7 x 81.0 | 4922 | 0.2596 | 0.93 at ff_1v98, NOT MET |
| 3.5 | 0.25 | 83.7 in 8 | 61.2 x 28.3 | 61.2 x 83.9 | 5134 | 0.2887 | 0.81 at ff_1v98, NOT MET |
| 3.75 | 0.15 | 88.2 in 9 | 62.9 x 29.4 | 62.9 x 87.8 | 5522 | 0.3081 | 0.74 at ff_1v98, NOT MET |
| 4.0 | 0.25 | 108.2 in 11 | 64.2 x 31.7 | 64.2 x 92.9 | 5960 | 0.3248 | 0.80 at ff_1v98, NOT MET |
| 4.25 | 0.25 | 121.6 in 12 | 67.2 x 28.9 | 67.2 x 92.8 | 6236 | 0.3505 | 0.80 at ff_1v98, NOT MET |
| 4.5 | 0.15 | 125.3 in 13 | 69.3 x 29.7 | 69.3 x 96.4 | 6683 | 0.3666 | 0.74 at ff_1v98, NOT MET |
| 4.75 | 0.4 | 172.6 in 17 | 72.4 x 28.9 | 72.4 x 98.3 | 7115 | 0.3837 | 0.91 at ff_1v98, NOT MET |
| 5.0 | 0.25 | 166.6 in 17 | 72.8 x 28.2 | 72.8 x 100.3 | 7303 | 0.4142 | 0.80 at ff_1v98, NOT MET |
| 5.25 | 0.15 | 169.0 in 17 | 75.8 x 28.5 | 75.8 x 103.4 | 7836 | 0.4256 | 0.73 at ff_1v98, NOT MET |
| 5.5 | 0.15 | 185.0 in 18 | 77.9 x 30.5 | 77.9 x 108.2 | 8430 | 0.4342 | 0.73 at ff_1v98, NOT MET |
| 5.75 | 0.15 | 201.8 in 20 | 81.8 x 30.3 | 81.8 x 110.7 | 9057 | 0.4417 | 0.73 at ff_1v98, NOT MET |
| 6.0 | 0.25 | 237.6 in 24 | 83.5 x 33.4 | 83.5 x 116.5 | 9732 | 0.4476 | 0.79 at ff_1v98, NOT MET |
| 6.25 | 0.25 | 257.3 in 26 | 86.1 x 31.5 | 86.1 x 117.4 | 10108 | 0.4676 | 0.79 at ff_1v98, NOT MET |
| 6.5 | 0.25 | 277.8 in 28 | 89.1 x 32.0 | 89.1 x 120.6 | 10749 | 0.4756 | 0.79 at ff_1v98, NOT MET |
| 6.75 | 0.4 | 342.0 in 34 | 94.3 x 28.8 | 94.3 x 120.2 | 11329 | 0.4866 | 0.90 at ff_1v98, NOT MET |
| 7.0 | 0.25 | 321.1 in 32 | 94.7 x 27.4 | 94.7 x 121.6 | 11516 | 0.5149 | 0.79 at ff_1v98, NOT MET |
| 7.25 | 0.25 | 344.1 in 34 | 97.3 x 28.9 | 97.3 x 125.8 | 12237 | 0.5197 | 0.79 at ff_1v98, NOT MET |
| 7.5 | 0.25 | 367.6 in 37 | 101.6 x 30.4 | 101.6 x 130.0 | 13208 | 0.5153 | 0.79 at ff_1v98, NOT MET |
| 7.75 | 0.25 | 392.1 in 39 | 105.5 x 30.6 | 105.5 x 133.1 | 14032 | 0.5179 | 0.79 at ff_1v98, NOT MET |
| 8.0 | 0.25 | 417.3 in 42 | 108.9 x 29.5 | 108.9 x 134.7 | 14666 | 0.5280 | 0.78 at ff_1v98, NOT MET |

No size in the sweep meets the cap_area row with a switch that holds the pedestal at every corner. The least block that meets the row and tracks has W = 5.0 um, 72.8 x 100.3 um, ratio 0.4142, and Cu = 53.05 fF at the typical corner, and its pedestal misses at tt_1v98 (0.59 LSB), ff_1v98 (0.80 LSB). shimtile/build.py draws the cdac7 cells at this point until a switch that meets both is sized, and signoff/pending lists the miss.

## Time constants

| Figure | Value (ns) |
| --- | --- |
| settling bound, 64 LSB to 0.5 LSB in 5 ns | 1.030 |
| tracking budget, 128 LSB to 0.5 LSB in 10 ns | 1.803 |
| drivers, every bit | 0.250 |
| switch | 1.193 |

The figures are those of the point named above. Switch and drivers together stay within the tracking budget, and the drivers within the settling bound.

## Sampling switch

Each corner is judged at the drawn switch width with its own time constant, from its own peak on-resistance and its own passives. The pedestal is the product of pedestal and time constant, measured on tgate_w10, over that time constant. The widest switch that holds 0.5 LSB at a corner is the product limit at that corner's time constant, solved for the width.

| Corner | Peak Ron at 10 um (ohm) | Pedestal x tau (mV ns) | Tau at the drawn width (ns) | Pedestal (LSB) | Widest switch for the pedestal (um) |
| --- | --- | --- | --- | --- | --- |
| tt | 1788 | 2.19 | 0.401 | 0.39 | 215 |
| tt_1v62 | 5320 | 2.46 | 1.192 | 0.16 | 511 |
| tt_1v98 | 901 | 1.83 | 0.202 | 0.59 | 142 |
| ss_1v62 | 3665 | 2.45 | 0.950 | 0.20 | 409 |
| ss_1v98 | 942 | 1.72 | 0.244 | 0.45 | 183 |
| ff_1v62 | 4275 | 1.94 | 0.822 | 0.19 | 446 |
| ff_1v98 | 723 | 1.71 | 0.139 | 0.80 | 105 |

The slowest CI corner for tracking, with its own load, is tt_1v62.
The switch is 166.6 um in 17 fingers of 10.0 um.

At the crossings the same switch has these time constants, and tracking would need these widths:

| Crossing | Peak Ron at 10 um (ohm) | Tau at the drawn width (ns) | Width for tracking (um) |
| --- | --- | --- | --- |
| ss_1v62_0c | 27157 | 7.040 | 983 |
| ff_1v62_85c | 1254 | 0.241 | 34 |
| ff_1v98_85c | 541 | 0.104 | 15 |
| ss_1v62_0c, bodies at vin, schematic | 2652 |  | 96 |

The product limit is 0.5 LSB times the corner's own time constant at the drawn width:

| Corner | Product (mV ns) | Limit (mV ns) | Reserve (mV ns) |  |
| --- | --- | --- | --- | --- |
| tt | 2.19 | 2.82 | 0.63 | met |
| tt_1v62 | 2.46 | 7.55 | 5.09 | met |
| tt_1v98 | 1.83 | 1.56 | -0.27 | NOT MET |
| ss_1v62 | 2.45 | 6.01 | 3.57 | met |
| ss_1v98 | 1.72 | 1.89 | 0.17 | met |
| ff_1v62 | 1.94 | 5.20 | 3.26 | met |
| ff_1v98 | 1.71 | 1.07 | -0.63 | NOT MET |
| ss_1v62_0c (crossing) | 18.76 | 44.55 | 25.79 | met |
| ff_1v62_85c (crossing) | 1.00 | 1.52 | 0.53 | met |
| ff_1v98_85c (crossing) | 1.15 | 0.80 | -0.35 | NOT MET |

The reserve is negative at tt_1v98, ff_1v98, ff_1v98_85c (crossing). Nothing was widened to hide it.

## Bottom-plate drivers

Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of the characterised driver at its worst corner (1150 and 4238 ohm um). Each first stage drives its output nfet at a fanout of four, with a pfet twice its nfet.

| Bit | Output nfet (um) | Output pfet (um) | Fingers | First stage n / p (um) |
| --- | --- | --- | --- | --- |
| 0 | 0.42 | 0.55 | 1 | 0.42 / 0.84 |
| 1 | 0.42 | 1.095 | 1 | 0.42 / 0.84 |
| 2 | 0.595 | 2.185 | 1 | 0.42 / 0.84 |
| 3 | 1.185 | 4.37 | 1 | 0.42 / 0.84 |
| 4 | 2.37 | 8.74 | 1 | 0.595 / 1.19 |
| 5 | 4.74 | 17.48 | 2 | 1.185 / 2.37 |
| 6 | 9.48 | 34.96 | 4 | 2.37 / 4.74 |

## Hand energy

vref times the charge into the plates on vref, counted step by step from the start of one tracking phase to the next with the same input, for 16 inputs across the range. Equation 4.7 of the thesis is to be read with C = Cu / 2.

The mean is 36.86 Cu vref^2, which is 6.334 pJ at vref = 1.8 V.
