# Sizing

This file is written by shimtile/sizing.py (`make sizing`). Edit the generator, not this file. `python3 -m shimtile.sizing measure` runs the driver bench with `signoff sim` on the extracted bpdrv_large at every corner of the limits file and writes cells/sizing_measured.json; `python3 -m shimtile.sizing` reads it with the switch study's result (benches/studies/switch/result.json, Sampling switch, "Length, finger width and width") and writes cells/sizing.json and this file.

The sizing sets the unit capacitor, the sampling switch with its buffer and the seven bottom-plate drivers of cdac7. It allows 5% of each bit for its bottom plate and routing, and sizes the drivers on the high passive corner.

## Unit capacitor

| Bound | Rule | Least plate |
| --- | --- | --- |
| kT/C | sqrt(kT / (64 Cu)) under 0.5 LSB at 1.62 V and 85 C, so Cu of at least 1.93 aF | none: every plate holds more |
| matching | MSB figure within 0.5 LSB in 90% of 40 fixed-seed samples, kit MIM mismatch | 0.1 um |
| drawing | capm.1 | 1.0 um |
| area | cap_area of at least 0.4 | 5.6 um |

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

## Sampling switch

The switch comes from the switch study, which sized every pfet length and finger width on the block's plate at 5.55 um units (5.298 pF at ss_1v62_0c) for tracking within 50% of the row with the input every 2 % of vdd, re-balanced the dummies, and read the pedestal at every corner and the hold droop at the hot fast corners. Each of these figures is a ratio of the switch's conductance, charge or coupling to the plate, so a point's width per pF holds at every unit size. The figures are those with the study's coupling named trial, 0.199 to 0.251 fF per um of switch, which is above the coupling of the comb wiring that the strip draws, so they bound the drawn switch's. A point misses a row where its figure is over the row (tracking over 0.25 LSB, pedestal over 0.5 LSB, hold droop over 0.5 LSB).

| Study point | pfet L (um) | Finger (um) | Width per pF (um) | Dummies n / p | Tracking (LSB) | Pedestal (LSB) | Hold droop (LSB) | Misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.35 | 2.5 | 8.82 | 0.45 / 0.46 | 0.246 at 58 % | 0.118 at ff_1v98_85c | 8.329 at fs_1v98_85c | hold_droop |
| 1 | 0.35 | 5.0 | 8.08 | 0.44 / 0.46 | 0.243 at 58 % | 0.110 at ff_1v98_85c | 5.475 at fs_1v98_85c | hold_droop |
| 2 | 0.35 | 10.0 | 7.63 | 0.45 / 0.46 | 0.242 at 60 % | 0.097 at ff_1v98 | 4.718 at fs_1v98_85c | hold_droop |
| 3 | 0.35 | 20.0 | 7.56 | 0.45 / 0.46 | 0.244 at 60 % | 0.096 at ff_1v98 | 4.637 at fs_1v98_85c | hold_droop |
| 4 | 0.5 | 2.5 | 14.66 | 0.44 / 0.45 | 0.248 at 58 % | 0.212 at ff_1v98 | 2.123 at fs_1v98_85c | hold_droop |
| 5 | 0.5 | 5.0 | 13.57 | 0.43 / 0.45 | 0.246 at 60 % | 0.193 at ff_1v98_85c | 1.354 at fs_1v98_85c | hold_droop |
| 6 | 0.5 | 10.0 | 12.78 | 0.43 / 0.44 | 0.250 at 60 % | 0.162 at ff_1v98_85c | 1.046 at fs_1v98_85c | hold_droop |
| 7 | 0.5 | 20.0 | 12.65 | 0.43 / 0.44 | 0.249 at 60 % | 0.162 at fs_1v98_85c | 1.022 at fs_1v98_85c | hold_droop |
| 8 | 0.7 | 2.5 | 21.79 | 0.44 / 0.45 | 0.245 at 60 % | 0.342 at ff_1v98 | 1.054 at fs_1v98_85c | hold_droop |
| 9 | 0.7 | 5.0 | 19.74 | 0.42 / 0.45 | 0.250 at 60 % | 0.303 at fs_1v98_85c | 0.739 at fs_1v98_85c | hold_droop |
| 10 | 0.7 | 10.0 | 18.93 | 0.43 / 0.45 | 0.249 at 60 % | 0.263 at ff_1v98 | 0.600 at fs_1v98_85c | hold_droop |
| 11 | 0.7 | 20.0 | 18.72 | 0.43 / 0.45 | 0.250 at 60 % | 0.262 at ff_1v98 | 0.591 at fs_1v98_85c | hold_droop |
| 12 | 1.0 | 2.5 | 31.61 | 0.44 / 0.46 | 0.247 at 60 % | 0.552 at fs_1v98_85c | 0.727 at fs_1v98_85c | pedestal, hold_droop |
| 13 | 1.0 | 5.0 | 27.42 | 0.43 / 0.46 | 0.248 at 60 % | 0.474 at fs_1v98_85c | 0.551 at fs_1v98_85c | hold_droop |
| 14 | 1.0 | 10.0 | 26.67 | 0.43 / 0.46 | 0.249 at 62 % | 0.426 at fs_1v98_85c | 0.483 at fs_1v98_85c | none |
| 15 | 1.0 | 20.0 | 26.47 | 0.43 / 0.46 | 0.248 at 62 % | 0.419 at fs_1v98_85c | 0.480 at fs_1v98_85c | none |

## Area sweep

At every unit size the sweep draws the array with the carray7 generator and, for every study point, the strip of switch, buffer and seven drivers with the strip generator, with driver fingers of 2, 4, 8 um, whichever gives the higher ratio, and takes the bounding box of the two as shimtile/floorplan.py places them: the array above the strip, a wiring channel between them and one p+ ring around both. The switch is the point's width per pF times the study's plate scaled by the unit's capacitance. Every point is judged against tracking, pedestal, hold droop and cap_area; the last column names the rows it misses.

| W (um) | Study point | pfet L (um) | Finger (um) | Switch (um) | Driver finger (um) | Area (um2) | Ratio | Misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 2.5 | 0 | 0.35 | 2.5 | 10.1 in 4 | 2.0 | 4560 | 0.1658 | hold_droop, cap_area |
| 2.5 | 1 | 0.35 | 5.0 | 9.2 in 2 | 4.0 | 4439 | 0.1704 | hold_droop, cap_area |
| 2.5 | 2 | 0.35 | 10.0 | 8.7 in 1 | 8.0 | 4780 | 0.1582 | hold_droop, cap_area |
| 2.5 | 3 | 0.35 | 20.0 | 8.7 in 1 | 8.0 | 4767 | 0.1586 | hold_droop, cap_area |
| 2.5 | 4 | 0.5 | 2.5 | 16.8 in 7 | 2.0 | 5387 | 0.1404 | hold_droop, cap_area |
| 2.5 | 5 | 0.5 | 5.0 | 15.5 in 3 | 4.0 | 4827 | 0.1567 | hold_droop, cap_area |
| 2.5 | 6 | 0.5 | 10.0 | 14.6 in 1 | 8.0 | 5322 | 0.1421 | hold_droop, cap_area |
| 2.5 | 7 | 0.5 | 20.0 | 14.5 in 1 | 8.0 | 5566 | 0.1359 | hold_droop, cap_area |
| 2.5 | 8 | 0.7 | 2.5 | 25.0 in 10 | 2.0 | 6791 | 0.1114 | hold_droop, cap_area |
| 2.5 | 9 | 0.7 | 5.0 | 22.6 in 5 | 4.0 | 5496 | 0.1376 | hold_droop, cap_area |
| 2.5 | 10 | 0.7 | 10.0 | 21.7 in 2 | 8.0 | 5446 | 0.1389 | hold_droop, cap_area |
| 2.5 | 11 | 0.7 | 20.0 | 21.4 in 1 | 8.0 | 6375 | 0.1186 | hold_droop, cap_area |
| 2.5 | 12 | 1.0 | 2.5 | 36.3 in 14 | 2.0 | 9695 | 0.0780 | pedestal, hold_droop, cap_area |
| 2.5 | 13 | 1.0 | 5.0 | 31.4 in 6 | 4.0 | 6658 | 0.1136 | hold_droop, cap_area |
| 2.5 | 14 | 1.0 | 10.0 | 30.6 in 3 | 8.0 | 6293 | 0.1202 | cap_area |
| 2.5 | 15 | 1.0 | 20.0 | 30.3 in 2 | 8.0 | 7227 | 0.1046 | cap_area |
| 3.0 | 0 | 0.35 | 2.5 | 14.3 in 6 | 4.0 | 5399 | 0.2017 | hold_droop, cap_area |
| 3.0 | 1 | 0.35 | 5.0 | 13.1 in 3 | 8.0 | 4887 | 0.2228 | hold_droop, cap_area |
| 3.0 | 2 | 0.35 | 10.0 | 12.4 in 1 | 8.0 | 5412 | 0.2012 | hold_droop, cap_area |
| 3.0 | 3 | 0.35 | 20.0 | 12.2 in 1 | 8.0 | 5629 | 0.1935 | hold_droop, cap_area |
| 3.0 | 4 | 0.5 | 2.5 | 23.8 in 9 | 4.0 | 6546 | 0.1664 | hold_droop, cap_area |
| 3.0 | 5 | 0.5 | 5.0 | 22.0 in 4 | 4.0 | 5565 | 0.1957 | hold_droop, cap_area |
| 3.0 | 6 | 0.5 | 10.0 | 20.7 in 2 | 8.0 | 5679 | 0.1918 | hold_droop, cap_area |
| 3.0 | 7 | 0.5 | 20.0 | 20.5 in 1 | 8.0 | 6750 | 0.1613 | hold_droop, cap_area |
| 3.0 | 8 | 0.7 | 2.5 | 35.3 in 14 | 2.0 | 8843 | 0.1231 | hold_droop, cap_area |
| 3.0 | 9 | 0.7 | 5.0 | 31.9 in 6 | 4.0 | 6586 | 0.1654 | hold_droop, cap_area |
| 3.0 | 10 | 0.7 | 10.0 | 30.6 in 3 | 8.0 | 6095 | 0.1787 | hold_droop, cap_area |
| 3.0 | 11 | 0.7 | 20.0 | 30.3 in 2 | 8.0 | 7065 | 0.1541 | hold_droop, cap_area |
| 3.0 | 12 | 1.0 | 2.5 | 51.2 in 20 | 2.0 | 13231 | 0.0823 | pedestal, hold_droop, cap_area |
| 3.0 | 13 | 1.0 | 5.0 | 44.4 in 9 | 4.0 | 8566 | 0.1271 | hold_droop, cap_area |
| 3.0 | 14 | 1.0 | 10.0 | 43.2 in 4 | 8.0 | 7092 | 0.1536 | cap_area |
| 3.0 | 15 | 1.0 | 20.0 | 42.8 in 2 | 8.0 | 7524 | 0.1447 | cap_area |
| 3.5 | 0 | 0.35 | 2.5 | 19.2 in 8 | 4.0 | 6233 | 0.2378 | hold_droop, cap_area |
| 3.5 | 1 | 0.35 | 5.0 | 17.6 in 4 | 4.0 | 5503 | 0.2694 | hold_droop, cap_area |
| 3.5 | 2 | 0.35 | 10.0 | 16.6 in 2 | 8.0 | 5694 | 0.2603 | hold_droop, cap_area |
| 3.5 | 3 | 0.35 | 20.0 | 16.4 in 1 | 8.0 | 6573 | 0.2255 | hold_droop, cap_area |
| 3.5 | 4 | 0.5 | 2.5 | 31.9 in 13 | 4.0 | 8025 | 0.1847 | hold_droop, cap_area |
| 3.5 | 5 | 0.5 | 5.0 | 29.5 in 6 | 4.0 | 6328 | 0.2342 | hold_droop, cap_area |
| 3.5 | 6 | 0.5 | 10.0 | 27.8 in 3 | 8.0 | 6266 | 0.2365 | hold_droop, cap_area |
| 3.5 | 7 | 0.5 | 20.0 | 27.5 in 1 | 8.0 | 7570 | 0.1958 | hold_droop, cap_area |
| 3.5 | 8 | 0.7 | 2.5 | 47.4 in 19 | 2.0 | 11362 | 0.1305 | hold_droop, cap_area |
| 3.5 | 9 | 0.7 | 5.0 | 42.9 in 9 | 4.0 | 7941 | 0.1867 | hold_droop, cap_area |
| 3.5 | 10 | 0.7 | 10.0 | 41.1 in 4 | 8.0 | 7111 | 0.2084 | hold_droop, cap_area |
| 3.5 | 11 | 0.7 | 20.0 | 40.7 in 2 | 8.0 | 7836 | 0.1892 | hold_droop, cap_area |
| 3.5 | 12 | 1.0 | 2.5 | 68.7 in 27 | 2.0 | 17628 | 0.0841 | pedestal, hold_droop, cap_area |
| 3.5 | 13 | 1.0 | 5.0 | 59.6 in 12 | 4.0 | 10693 | 0.1386 | hold_droop, cap_area |
| 3.5 | 14 | 1.0 | 10.0 | 58.0 in 6 | 8.0 | 8435 | 0.1757 | cap_area |
| 3.5 | 15 | 1.0 | 20.0 | 57.5 in 3 | 8.0 | 8770 | 0.1690 | cap_area |
| 4.0 | 0 | 0.35 | 2.5 | 24.8 in 10 | 4.0 | 7326 | 0.2643 | hold_droop, cap_area |
| 4.0 | 1 | 0.35 | 5.0 | 22.7 in 5 | 4.0 | 6368 | 0.3040 | hold_droop, cap_area |
| 4.0 | 2 | 0.35 | 10.0 | 21.4 in 2 | 4.0 | 6573 | 0.2945 | hold_droop, cap_area |
| 4.0 | 3 | 0.35 | 20.0 | 21.2 in 1 | 4.0 | 7792 | 0.2484 | hold_droop, cap_area |
| 4.0 | 4 | 0.5 | 2.5 | 41.2 in 16 | 4.0 | 9947 | 0.1946 | hold_droop, cap_area |
| 4.0 | 5 | 0.5 | 5.0 | 38.1 in 8 | 4.0 | 7530 | 0.2571 | hold_droop, cap_area |
| 4.0 | 6 | 0.5 | 10.0 | 35.9 in 4 | 8.0 | 6852 | 0.2826 | hold_droop, cap_area |
| 4.0 | 7 | 0.5 | 20.0 | 35.5 in 2 | 8.0 | 7978 | 0.2427 | hold_droop, cap_area |
| 4.0 | 8 | 0.7 | 2.5 | 61.3 in 24 | 2.0 | 14508 | 0.1334 | hold_droop, cap_area |
| 4.0 | 9 | 0.7 | 5.0 | 55.4 in 11 | 4.0 | 9488 | 0.2041 | hold_droop, cap_area |
| 4.0 | 10 | 0.7 | 10.0 | 53.2 in 5 | 8.0 | 7890 | 0.2454 | hold_droop, cap_area |
| 4.0 | 11 | 0.7 | 20.0 | 52.6 in 3 | 8.0 | 8214 | 0.2357 | hold_droop, cap_area |
| 4.0 | 12 | 1.0 | 2.5 | 88.9 in 36 | 2.0 | 23456 | 0.0825 | pedestal, hold_droop, cap_area |
| 4.0 | 13 | 1.0 | 5.0 | 77.0 in 15 | 4.0 | 13333 | 0.1452 | hold_droop, cap_area |
| 4.0 | 14 | 1.0 | 10.0 | 74.9 in 7 | 8.0 | 10008 | 0.1935 | cap_area |
| 4.0 | 15 | 1.0 | 20.0 | 74.4 in 4 | 8.0 | 9433 | 0.2052 | cap_area |
| 4.5 | 0 | 0.35 | 2.5 | 31.1 in 12 | 4.0 | 8338 | 0.2939 | hold_droop, cap_area |
| 4.5 | 1 | 0.35 | 5.0 | 28.5 in 6 | 8.0 | 7047 | 0.3477 | hold_droop, cap_area |
| 4.5 | 2 | 0.35 | 10.0 | 26.9 in 3 | 4.0 | 7333 | 0.3341 | hold_droop, cap_area |
| 4.5 | 3 | 0.35 | 20.0 | 26.6 in 1 | 2.0 | 9376 | 0.2613 | hold_droop, cap_area |
| 4.5 | 4 | 0.5 | 2.5 | 51.8 in 21 | 4.0 | 11899 | 0.2059 | hold_droop, cap_area |
| 4.5 | 5 | 0.5 | 5.0 | 47.9 in 10 | 8.0 | 8642 | 0.2835 | hold_droop, cap_area |
| 4.5 | 6 | 0.5 | 10.0 | 45.0 in 5 | 8.0 | 7725 | 0.3172 | hold_droop, cap_area |
| 4.5 | 7 | 0.5 | 20.0 | 44.6 in 2 | 4.0 | 9061 | 0.2704 | hold_droop, cap_area |
| 4.5 | 8 | 0.7 | 2.5 | 76.9 in 31 | 4.0 | 17961 | 0.1364 | hold_droop, cap_area |
| 4.5 | 9 | 0.7 | 5.0 | 69.7 in 14 | 8.0 | 11410 | 0.2147 | hold_droop, cap_area |
| 4.5 | 10 | 0.7 | 10.0 | 66.8 in 7 | 8.0 | 9205 | 0.2662 | hold_droop, cap_area |
| 4.5 | 11 | 0.7 | 20.0 | 66.0 in 3 | 8.0 | 9153 | 0.2677 | hold_droop, cap_area |
| 4.5 | 12 | 1.0 | 2.5 | 111.6 in 45 | 4.0 | 30057 | 0.0815 | pedestal, hold_droop, cap_area |
| 4.5 | 13 | 1.0 | 5.0 | 96.7 in 19 | 4.0 | 16478 | 0.1487 | hold_droop, cap_area |
| 4.5 | 14 | 1.0 | 10.0 | 94.1 in 9 | 8.0 | 11847 | 0.2068 | cap_area |
| 4.5 | 15 | 1.0 | 20.0 | 93.3 in 5 | 8.0 | 10815 | 0.2266 | cap_area |
| 5.0 | 0 | 0.35 | 2.5 | 38.2 in 15 | 4.0 | 9769 | 0.3097 | hold_droop, cap_area |
| 5.0 | 1 | 0.35 | 5.0 | 35.0 in 7 | 8.0 | 7733 | 0.3912 | hold_droop, cap_area |
| 5.0 | 2 | 0.35 | 10.0 | 33.0 in 3 | 4.0 | 8238 | 0.3672 | hold_droop, cap_area |
| 5.0 | 3 | 0.35 | 20.0 | 32.7 in 2 | 2.0 | 10017 | 0.3020 | hold_droop, cap_area |
| 5.0 | 4 | 0.5 | 2.5 | 63.5 in 25 | 4.0 | 14339 | 0.2110 | hold_droop, cap_area |
| 5.0 | 5 | 0.5 | 5.0 | 58.7 in 12 | 4.0 | 10091 | 0.2998 | hold_droop, cap_area |
| 5.0 | 6 | 0.5 | 10.0 | 55.3 in 6 | 8.0 | 8442 | 0.3583 | hold_droop, cap_area |
| 5.0 | 7 | 0.5 | 20.0 | 54.7 in 3 | 4.0 | 10115 | 0.2990 | hold_droop, cap_area |
| 5.0 | 8 | 0.7 | 2.5 | 94.4 in 38 | 4.0 | 22439 | 0.1348 | hold_droop, cap_area |
| 5.0 | 9 | 0.7 | 5.0 | 85.4 in 17 | 4.0 | 13497 | 0.2241 | hold_droop, cap_area |
| 5.0 | 10 | 0.7 | 10.0 | 81.9 in 8 | 8.0 | 10145 | 0.2982 | hold_droop, cap_area |
| 5.0 | 11 | 0.7 | 20.0 | 81.0 in 4 | 8.0 | 10278 | 0.2943 | hold_droop, cap_area |
| 5.0 | 12 | 1.0 | 2.5 | 136.9 in 55 | 2.0 | 37997 | 0.0796 | pedestal, hold_droop, cap_area |
| 5.0 | 13 | 1.0 | 5.0 | 118.7 in 24 | 4.0 | 20359 | 0.1486 | hold_droop, cap_area |
| 5.0 | 14 | 1.0 | 10.0 | 115.4 in 12 | 8.0 | 13967 | 0.2166 | cap_area |
| 5.0 | 15 | 1.0 | 20.0 | 114.5 in 6 | 8.0 | 11952 | 0.2531 | cap_area |
| 5.05 | 1 | 0.35 | 5.0 | 35.6 in 7 | 8.0 | 7840 | 0.3936 | hold_droop, cap_area |
| 5.1 | 1 | 0.35 | 5.0 | 36.3 in 7 | 8.0 | 7947 | 0.3960 | hold_droop, cap_area |
| 5.15 | 1 | 0.35 | 5.0 | 37.0 in 7 | 8.0 | 8148 | 0.3939 | hold_droop, cap_area |
| 5.2 | 1 | 0.35 | 5.0 | 37.7 in 8 | 8.0 | 8325 | 0.3930 | hold_droop, cap_area |
| 5.25 | 1 | 0.35 | 5.0 | 38.4 in 8 | 8.0 | 8390 | 0.3975 | hold_droop, cap_area |
| 5.3 | 1 | 0.35 | 5.0 | 39.2 in 8 | 8.0 | 8405 | 0.4044 | hold_droop |
| 5.35 | 1 | 0.35 | 5.0 | 39.9 in 8 | 8.0 | 8432 | 0.4108 | hold_droop |
| 5.4 | 1 | 0.35 | 5.0 | 40.6 in 8 | 8.0 | 8556 | 0.4124 | hold_droop |
| 5.45 | 1 | 0.35 | 5.0 | 41.3 in 8 | 8.0 | 8691 | 0.4135 | hold_droop |
| 5.5 | 0 | 0.35 | 2.5 | 46.0 in 18 | 4.0 | 11535 | 0.3173 | hold_droop, cap_area |
| 5.5 | 1 | 0.35 | 5.0 | 42.1 in 8 | 8.0 | 8807 | 0.4156 | hold_droop |
| 5.5 | 2 | 0.35 | 10.0 | 39.7 in 4 | 4.0 | 9366 | 0.3908 | hold_droop, cap_area |
| 5.5 | 3 | 0.35 | 20.0 | 39.4 in 2 | 2.0 | 11333 | 0.3230 | hold_droop, cap_area |
| 5.5 | 4 | 0.5 | 2.5 | 76.4 in 31 | 4.0 | 17530 | 0.2088 | hold_droop, cap_area |
| 5.5 | 5 | 0.5 | 5.0 | 70.7 in 14 | 4.0 | 11628 | 0.3148 | hold_droop, cap_area |
| 5.5 | 6 | 0.5 | 10.0 | 66.5 in 7 | 8.0 | 9279 | 0.3944 | hold_droop, cap_area |
| 5.5 | 7 | 0.5 | 20.0 | 65.9 in 3 | 4.0 | 11546 | 0.3170 | hold_droop, cap_area |
| 5.5 | 8 | 0.7 | 2.5 | 113.6 in 45 | 4.0 | 27705 | 0.1321 | hold_droop, cap_area |
| 5.5 | 9 | 0.7 | 5.0 | 102.8 in 21 | 4.0 | 16341 | 0.2240 | hold_droop, cap_area |
| 5.5 | 10 | 0.7 | 10.0 | 98.5 in 10 | 8.0 | 11753 | 0.3114 | hold_droop, cap_area |
| 5.5 | 11 | 0.7 | 20.0 | 97.5 in 5 | 8.0 | 11040 | 0.3315 | hold_droop, cap_area |
| 5.5 | 12 | 1.0 | 2.5 | 164.7 in 66 | 2.0 | 47731 | 0.0767 | pedestal, hold_droop, cap_area |
| 5.5 | 13 | 1.0 | 5.0 | 142.8 in 29 | 4.0 | 24901 | 0.1470 | hold_droop, cap_area |
| 5.5 | 14 | 1.0 | 10.0 | 138.9 in 14 | 8.0 | 16351 | 0.2239 | cap_area |
| 5.5 | 15 | 1.0 | 20.0 | 137.8 in 7 | 8.0 | 13587 | 0.2694 | cap_area |
| 5.55 | 2 | 0.35 | 10.0 | 40.4 in 4 | 4.0 | 9507 | 0.3920 | hold_droop, cap_area |
| 5.55 | 6 | 0.5 | 10.0 | 67.7 in 7 | 8.0 | 9352 | 0.3985 | hold_droop, cap_area |
| 5.6 | 2 | 0.35 | 10.0 | 41.2 in 4 | 4.0 | 9650 | 0.3932 | hold_droop, cap_area |
| 5.6 | 6 | 0.5 | 10.0 | 68.9 in 7 | 8.0 | 9438 | 0.4021 | hold_droop |
| 5.65 | 2 | 0.35 | 10.0 | 41.9 in 4 | 4.0 | 9795 | 0.3944 | hold_droop, cap_area |
| 5.65 | 6 | 0.5 | 10.0 | 70.1 in 7 | 8.0 | 9652 | 0.4002 | hold_droop |
| 5.7 | 2 | 0.35 | 10.0 | 42.6 in 4 | 4.0 | 9916 | 0.3965 | hold_droop, cap_area |
| 5.7 | 6 | 0.5 | 10.0 | 71.3 in 7 | 8.0 | 9727 | 0.4042 | hold_droop |
| 5.75 | 2 | 0.35 | 10.0 | 43.3 in 4 | 4.0 | 10062 | 0.3976 | hold_droop, cap_area |
| 5.75 | 6 | 0.5 | 10.0 | 72.6 in 7 | 8.0 | 9833 | 0.4068 | hold_droop |
| 5.8 | 2 | 0.35 | 10.0 | 44.1 in 4 | 4.0 | 10210 | 0.3987 | hold_droop, cap_area |
| 5.8 | 6 | 0.5 | 10.0 | 73.8 in 7 | 8.0 | 9975 | 0.4081 | hold_droop |
| 5.85 | 2 | 0.35 | 10.0 | 44.8 in 4 | 4.0 | 10359 | 0.3998 | hold_droop, cap_area |
| 5.85 | 6 | 0.5 | 10.0 | 75.0 in 8 | 8.0 | 10127 | 0.4089 | hold_droop |
| 5.9 | 2 | 0.35 | 10.0 | 45.6 in 5 | 4.0 | 10468 | 0.4024 | hold_droop |
| 5.9 | 6 | 0.5 | 10.0 | 76.3 in 8 | 8.0 | 10165 | 0.4144 | hold_droop |
| 5.95 | 2 | 0.35 | 10.0 | 46.3 in 5 | 4.0 | 10619 | 0.4034 | hold_droop |
| 5.95 | 6 | 0.5 | 10.0 | 77.6 in 8 | 8.0 | 10309 | 0.4155 | hold_droop |
| 6.0 | 0 | 0.35 | 2.5 | 54.5 in 22 | 8.0 | 13205 | 0.3299 | hold_droop, cap_area |
| 6.0 | 1 | 0.35 | 5.0 | 49.9 in 10 | 8.0 | 9745 | 0.4470 | hold_droop |
| 6.0 | 2 | 0.35 | 10.0 | 47.1 in 5 | 4.0 | 10445 | 0.4170 | hold_droop |
| 6.0 | 3 | 0.35 | 20.0 | 46.6 in 2 | 2.0 | 13334 | 0.3267 | hold_droop, cap_area |
| 6.0 | 4 | 0.5 | 2.5 | 90.5 in 36 | 4.0 | 20592 | 0.2115 | hold_droop, cap_area |
| 6.0 | 5 | 0.5 | 5.0 | 83.7 in 17 | 8.0 | 13272 | 0.3282 | hold_droop, cap_area |
| 6.0 | 6 | 0.5 | 10.0 | 78.8 in 8 | 8.0 | 10453 | 0.4167 | hold_droop |
| 6.0 | 7 | 0.5 | 20.0 | 78.1 in 4 | 4.0 | 12329 | 0.3533 | hold_droop, cap_area |
| 6.0 | 8 | 0.7 | 2.5 | 134.5 in 54 | 4.0 | 33275 | 0.1309 | hold_droop, cap_area |
| 6.0 | 9 | 0.7 | 5.0 | 121.8 in 24 | 8.0 | 19056 | 0.2286 | hold_droop, cap_area |
| 6.0 | 10 | 0.7 | 10.0 | 116.8 in 12 | 8.0 | 13380 | 0.3256 | hold_droop, cap_area |
| 6.0 | 11 | 0.7 | 20.0 | 115.5 in 6 | 8.0 | 12200 | 0.3570 | hold_droop, cap_area |
| 6.0 | 12 | 1.0 | 2.5 | 195.0 in 78 | 2.0 | 58135 | 0.0749 | pedestal, hold_droop, cap_area |
| 6.0 | 13 | 1.0 | 5.0 | 169.2 in 34 | 4.0 | 29775 | 0.1463 | hold_droop, cap_area |
| 6.0 | 14 | 1.0 | 10.0 | 164.6 in 16 | 8.0 | 18926 | 0.2302 | cap_area |
| 6.0 | 15 | 1.0 | 20.0 | 163.3 in 8 | 8.0 | 15018 | 0.2901 | cap_area |
| 6.5 | 0 | 0.35 | 2.5 | 63.6 in 25 | 8.0 | 15082 | 0.3390 | hold_droop, cap_area |
| 6.5 | 1 | 0.35 | 5.0 | 58.3 in 12 | 8.0 | 10793 | 0.4737 | hold_droop |
| 6.5 | 2 | 0.35 | 10.0 | 55.0 in 6 | 4.0 | 11732 | 0.4358 | hold_droop |
| 6.5 | 3 | 0.35 | 20.0 | 54.5 in 3 | 2.0 | 13831 | 0.3696 | hold_droop, cap_area |
| 6.5 | 4 | 0.5 | 2.5 | 105.8 in 42 | 4.0 | 24370 | 0.2098 | hold_droop, cap_area |
| 6.5 | 5 | 0.5 | 5.0 | 97.9 in 20 | 8.0 | 15192 | 0.3365 | hold_droop, cap_area |
| 6.5 | 6 | 0.5 | 10.0 | 92.2 in 9 | 8.0 | 11481 | 0.4453 | hold_droop |
| 6.5 | 7 | 0.5 | 20.0 | 91.3 in 5 | 4.0 | 13801 | 0.3704 | hold_droop, cap_area |
| 6.5 | 8 | 0.7 | 2.5 | 157.2 in 63 | 4.0 | 39994 | 0.1278 | hold_droop, cap_area |
| 6.5 | 9 | 0.7 | 5.0 | 142.4 in 28 | 8.0 | 22221 | 0.2301 | hold_droop, cap_area |
| 6.5 | 10 | 0.7 | 10.0 | 136.6 in 14 | 8.0 | 15224 | 0.3358 | hold_droop, cap_area |
| 6.5 | 11 | 0.7 | 20.0 | 135.0 in 7 | 8.0 | 13571 | 0.3767 | hold_droop, cap_area |
| 6.5 | 12 | 1.0 | 2.5 | 228.4 in 91 | 2.0 | 70583 | 0.0724 | pedestal, hold_droop, cap_area |
| 6.5 | 13 | 1.0 | 5.0 | 197.8 in 40 | 4.0 | 35601 | 0.1436 | hold_droop, cap_area |
| 6.5 | 14 | 1.0 | 10.0 | 192.4 in 19 | 8.0 | 22001 | 0.2324 | cap_area |
| 6.5 | 15 | 1.0 | 20.0 | 190.9 in 10 | 8.0 | 17398 | 0.2938 | cap_area |
| 6.55 | 11 | 0.7 | 20.0 | 137.1 in 7 | 8.0 | 13765 | 0.3771 | hold_droop, cap_area |
| 6.6 | 11 | 0.7 | 20.0 | 139.1 in 7 | 8.0 | 13940 | 0.3781 | hold_droop, cap_area |
| 6.65 | 11 | 0.7 | 20.0 | 141.2 in 7 | 8.0 | 13724 | 0.3899 | hold_droop, cap_area |
| 6.7 | 11 | 0.7 | 20.0 | 143.3 in 7 | 8.0 | 13914 | 0.3904 | hold_droop, cap_area |
| 6.75 | 11 | 0.7 | 20.0 | 145.4 in 7 | 8.0 | 14053 | 0.3923 | hold_droop, cap_area |
| 6.8 | 11 | 0.7 | 20.0 | 147.5 in 7 | 8.0 | 14245 | 0.3928 | hold_droop, cap_area |
| 6.85 | 11 | 0.7 | 20.0 | 149.6 in 7 | 8.0 | 14437 | 0.3933 | hold_droop, cap_area |
| 6.9 | 11 | 0.7 | 20.0 | 151.8 in 8 | 8.0 | 14632 | 0.3937 | hold_droop, cap_area |
| 6.95 | 11 | 0.7 | 20.0 | 153.9 in 8 | 8.0 | 14396 | 0.4060 | hold_droop |
| 7.0 | 0 | 0.35 | 2.5 | 73.7 in 29 | 8.0 | 17458 | 0.3396 | hold_droop, cap_area |
| 7.0 | 1 | 0.35 | 5.0 | 67.3 in 13 | 8.0 | 12083 | 0.4907 | hold_droop |
| 7.0 | 2 | 0.35 | 10.0 | 63.7 in 6 | 4.0 | 12730 | 0.4658 | hold_droop |
| 7.0 | 3 | 0.35 | 20.0 | 63.0 in 3 | 2.0 | 15029 | 0.3945 | hold_droop, cap_area |
| 7.0 | 4 | 0.5 | 2.5 | 122.3 in 49 | 4.0 | 28781 | 0.2060 | hold_droop, cap_area |
| 7.0 | 5 | 0.5 | 5.0 | 113.2 in 23 | 8.0 | 17332 | 0.3421 | hold_droop, cap_area |
| 7.0 | 6 | 0.5 | 10.0 | 106.5 in 11 | 8.0 | 12726 | 0.4659 | hold_droop |
| 7.0 | 7 | 0.5 | 20.0 | 105.5 in 5 | 4.0 | 14908 | 0.3977 | hold_droop, cap_area |
| 7.0 | 8 | 0.7 | 2.5 | 181.8 in 73 | 4.0 | 47951 | 0.1236 | hold_droop, cap_area |
| 7.0 | 9 | 0.7 | 5.0 | 164.7 in 33 | 8.0 | 26202 | 0.2263 | hold_droop, cap_area |
| 7.0 | 10 | 0.7 | 10.0 | 157.8 in 16 | 8.0 | 17215 | 0.3444 | hold_droop, cap_area |
| 7.0 | 11 | 0.7 | 20.0 | 156.1 in 8 | 8.0 | 14586 | 0.4065 | hold_droop |
| 7.0 | 12 | 1.0 | 2.5 | 264.1 in 105 | 2.0 | 84618 | 0.0701 | pedestal, hold_droop, cap_area |
| 7.0 | 13 | 1.0 | 5.0 | 228.6 in 46 | 4.0 | 42058 | 0.1410 | hold_droop, cap_area |
| 7.0 | 14 | 1.0 | 10.0 | 222.4 in 22 | 8.0 | 25513 | 0.2324 | cap_area |
| 7.0 | 15 | 1.0 | 20.0 | 220.7 in 11 | 8.0 | 19187 | 0.3090 | cap_area |
| 7.05 | 3 | 0.35 | 20.0 | 63.9 in 3 | 2.0 | 15229 | 0.3949 | hold_droop, cap_area |
| 7.05 | 7 | 0.5 | 20.0 | 107.0 in 5 | 4.0 | 15105 | 0.3981 | hold_droop, cap_area |
| 7.1 | 3 | 0.35 | 20.0 | 64.8 in 3 | 2.0 | 15431 | 0.3953 | hold_droop, cap_area |
| 7.1 | 7 | 0.5 | 20.0 | 108.5 in 5 | 4.0 | 15304 | 0.3986 | hold_droop, cap_area |
| 7.15 | 3 | 0.35 | 20.0 | 65.7 in 3 | 2.0 | 15303 | 0.4042 | hold_droop |
| 7.15 | 7 | 0.5 | 20.0 | 110.0 in 5 | 4.0 | 15506 | 0.3989 | hold_droop, cap_area |
| 7.2 | 3 | 0.35 | 20.0 | 66.6 in 3 | 2.0 | 15502 | 0.4046 | hold_droop |
| 7.2 | 7 | 0.5 | 20.0 | 111.5 in 6 | 4.0 | 15598 | 0.4021 | hold_droop |
| 7.25 | 3 | 0.35 | 20.0 | 67.5 in 3 | 2.0 | 15703 | 0.4050 | hold_droop |
| 7.25 | 7 | 0.5 | 20.0 | 113.0 in 6 | 4.0 | 15801 | 0.4025 | hold_droop |
| 7.3 | 3 | 0.35 | 20.0 | 68.4 in 3 | 2.0 | 15905 | 0.4054 | hold_droop |
| 7.3 | 7 | 0.5 | 20.0 | 114.6 in 6 | 4.0 | 16005 | 0.4029 | hold_droop |
| 7.35 | 3 | 0.35 | 20.0 | 69.3 in 3 | 2.0 | 16109 | 0.4058 | hold_droop |
| 7.35 | 7 | 0.5 | 20.0 | 116.1 in 6 | 4.0 | 15710 | 0.4161 | hold_droop |
| 7.4 | 3 | 0.35 | 20.0 | 70.3 in 4 | 2.0 | 16145 | 0.4104 | hold_droop |
| 7.4 | 7 | 0.5 | 20.0 | 117.7 in 6 | 4.0 | 15909 | 0.4165 | hold_droop |
| 7.45 | 3 | 0.35 | 20.0 | 71.2 in 4 | 2.0 | 16350 | 0.4108 | hold_droop |
| 7.45 | 7 | 0.5 | 20.0 | 119.2 in 6 | 4.0 | 16109 | 0.4169 | hold_droop |
| 7.5 | 0 | 0.35 | 2.5 | 84.3 in 34 | 8.0 | 20421 | 0.3333 | hold_droop, cap_area |
| 7.5 | 1 | 0.35 | 5.0 | 77.1 in 15 | 8.0 | 13468 | 0.5054 | hold_droop |
| 7.5 | 2 | 0.35 | 10.0 | 72.9 in 7 | 4.0 | 14232 | 0.4782 | hold_droop |
| 7.5 | 3 | 0.35 | 20.0 | 72.1 in 4 | 2.0 | 16555 | 0.4111 | hold_droop |
| 7.5 | 4 | 0.5 | 2.5 | 140.0 in 56 | 4.0 | 33967 | 0.2004 | hold_droop, cap_area |
| 7.5 | 5 | 0.5 | 5.0 | 129.6 in 26 | 8.0 | 20104 | 0.3385 | hold_droop, cap_area |
| 7.5 | 6 | 0.5 | 10.0 | 122.0 in 12 | 8.0 | 14200 | 0.4793 | hold_droop |
| 7.5 | 7 | 0.5 | 20.0 | 120.8 in 6 | 4.0 | 16309 | 0.4173 | hold_droop |
| 7.5 | 8 | 0.7 | 2.5 | 208.3 in 83 | 2.0 | 56890 | 0.1196 | hold_droop, cap_area |
| 7.5 | 9 | 0.7 | 5.0 | 188.5 in 38 | 4.0 | 30588 | 0.2225 | hold_droop, cap_area |
| 7.5 | 10 | 0.7 | 10.0 | 180.7 in 18 | 8.0 | 19539 | 0.3483 | hold_droop, cap_area |
| 7.5 | 11 | 0.7 | 20.0 | 178.7 in 9 | 8.0 | 16180 | 0.4207 | hold_droop |
| 7.5 | 12 | 1.0 | 2.5 | 301.9 in 121 | 2.0 | 100926 | 0.0674 | pedestal, hold_droop, cap_area |
| 7.5 | 13 | 1.0 | 5.0 | 261.8 in 52 | 4.0 | 49361 | 0.1379 | hold_droop, cap_area |
| 7.5 | 14 | 1.0 | 10.0 | 254.6 in 25 | 8.0 | 29350 | 0.2319 | cap_area |
| 7.5 | 15 | 1.0 | 20.0 | 252.7 in 13 | 8.0 | 21593 | 0.3152 | cap_area |
| 8.0 | 0 | 0.35 | 2.5 | 95.6 in 38 | 8.0 | 23382 | 0.3312 | hold_droop, cap_area |
| 8.0 | 1 | 0.35 | 5.0 | 87.5 in 17 | 8.0 | 15103 | 0.5128 | hold_droop |
| 8.0 | 2 | 0.35 | 10.0 | 82.7 in 8 | 4.0 | 15371 | 0.5038 | hold_droop |
| 8.0 | 3 | 0.35 | 20.0 | 81.9 in 4 | 2.0 | 18148 | 0.4267 | hold_droop |
| 8.0 | 4 | 0.5 | 2.5 | 159.0 in 64 | 4.0 | 39775 | 0.1947 | hold_droop, cap_area |
| 8.0 | 5 | 0.5 | 5.0 | 147.0 in 29 | 8.0 | 22927 | 0.3378 | hold_droop, cap_area |
| 8.0 | 6 | 0.5 | 10.0 | 138.4 in 14 | 8.0 | 15818 | 0.4896 | hold_droop |
| 8.0 | 7 | 0.5 | 20.0 | 137.1 in 7 | 4.0 | 17498 | 0.4426 | hold_droop |
| 8.0 | 8 | 0.7 | 2.5 | 236.4 in 94 | 2.0 | 67071 | 0.1155 | hold_droop, cap_area |
| 8.0 | 9 | 0.7 | 5.0 | 213.9 in 43 | 4.0 | 35585 | 0.2176 | hold_droop, cap_area |
| 8.0 | 10 | 0.7 | 10.0 | 205.1 in 21 | 8.0 | 22284 | 0.3475 | hold_droop, cap_area |
| 8.0 | 11 | 0.7 | 20.0 | 202.8 in 10 | 8.0 | 17494 | 0.4427 | hold_droop |
| 8.0 | 12 | 1.0 | 2.5 | 342.5 in 137 | 2.0 | 119306 | 0.0649 | pedestal, hold_droop, cap_area |
| 8.0 | 13 | 1.0 | 5.0 | 297.1 in 59 | 4.0 | 58022 | 0.1335 | hold_droop, cap_area |
| 8.0 | 14 | 1.0 | 10.0 | 289.0 in 29 | 8.0 | 34054 | 0.2274 | cap_area |
| 8.0 | 15 | 1.0 | 20.0 | 286.7 in 14 | 8.0 | 23915 | 0.3238 | cap_area |
| 8.5 | 0 | 0.35 | 2.5 | 107.7 in 43 | 8.0 | 26117 | 0.3347 | hold_droop, cap_area |
| 8.5 | 1 | 0.35 | 5.0 | 98.6 in 20 | 8.0 | 16701 | 0.5235 | hold_droop |
| 8.5 | 2 | 0.35 | 10.0 | 93.2 in 9 | 4.0 | 16897 | 0.5174 | hold_droop |
| 8.5 | 3 | 0.35 | 20.0 | 92.2 in 5 | 2.0 | 20190 | 0.4330 | hold_droop |
| 8.5 | 4 | 0.5 | 2.5 | 178.9 in 72 | 4.0 | 44358 | 0.1971 | hold_droop, cap_area |
| 8.5 | 5 | 0.5 | 5.0 | 165.7 in 33 | 8.0 | 25508 | 0.3427 | hold_droop, cap_area |
| 8.5 | 6 | 0.5 | 10.0 | 155.9 in 16 | 8.0 | 17563 | 0.4978 | hold_droop |
| 8.5 | 7 | 0.5 | 20.0 | 154.4 in 8 | 4.0 | 19366 | 0.4514 | hold_droop |
| 8.5 | 8 | 0.7 | 2.5 | 266.1 in 106 | 4.0 | 75677 | 0.1155 | hold_droop, cap_area |
| 8.5 | 9 | 0.7 | 5.0 | 241.0 in 48 | 8.0 | 40125 | 0.2179 | hold_droop, cap_area |
| 8.5 | 10 | 0.7 | 10.0 | 231.0 in 23 | 8.0 | 24763 | 0.3530 | hold_droop, cap_area |
| 8.5 | 11 | 0.7 | 20.0 | 228.5 in 11 | 8.0 | 19059 | 0.4587 | hold_droop |
| 8.5 | 12 | 1.0 | 2.5 | 385.8 in 154 | 4.0 | 137982 | 0.0634 | pedestal, hold_droop, cap_area |
| 8.5 | 13 | 1.0 | 5.0 | 334.7 in 67 | 4.0 | 66521 | 0.1314 | hold_droop, cap_area |
| 8.5 | 14 | 1.0 | 10.0 | 325.5 in 33 | 8.0 | 38713 | 0.2258 | cap_area |
| 8.5 | 15 | 1.0 | 20.0 | 323.0 in 16 | 8.0 | 26971 | 0.3241 | cap_area |
| 9.0 | 0 | 0.35 | 2.5 | 120.5 in 48 | 8.0 | 29617 | 0.3309 | hold_droop, cap_area |
| 9.0 | 1 | 0.35 | 5.0 | 110.3 in 22 | 8.0 | 18734 | 0.5232 | hold_droop |
| 9.0 | 2 | 0.35 | 10.0 | 104.2 in 10 | 4.0 | 18444 | 0.5314 | hold_droop |
| 9.0 | 3 | 0.35 | 20.0 | 103.2 in 5 | 2.0 | 21556 | 0.4547 | hold_droop |
| 9.0 | 4 | 0.5 | 2.5 | 200.4 in 80 | 4.0 | 51022 | 0.1921 | hold_droop, cap_area |
| 9.0 | 5 | 0.5 | 5.0 | 185.4 in 37 | 8.0 | 28987 | 0.3381 | hold_droop, cap_area |
| 9.0 | 6 | 0.5 | 10.0 | 174.5 in 17 | 8.0 | 19163 | 0.5115 | hold_droop |
| 9.0 | 7 | 0.5 | 20.0 | 172.8 in 9 | 4.0 | 20995 | 0.4668 | hold_droop |
| 9.0 | 8 | 0.7 | 2.5 | 298.1 in 119 | 4.0 | 87739 | 0.1117 | hold_droop, cap_area |
| 9.0 | 9 | 0.7 | 5.0 | 269.7 in 54 | 4.0 | 46232 | 0.2120 | hold_droop, cap_area |
| 9.0 | 10 | 0.7 | 10.0 | 258.6 in 26 | 8.0 | 27900 | 0.3513 | hold_droop, cap_area |
| 9.0 | 11 | 0.7 | 20.0 | 255.6 in 13 | 8.0 | 21033 | 0.4660 | hold_droop |
| 9.0 | 12 | 1.0 | 2.5 | 431.6 in 173 | 2.0 | 160470 | 0.0611 | pedestal, hold_droop, cap_area |
| 9.0 | 13 | 1.0 | 5.0 | 374.6 in 75 | 4.0 | 76572 | 0.1280 | hold_droop, cap_area |
| 9.0 | 14 | 1.0 | 10.0 | 364.3 in 36 | 8.0 | 43783 | 0.2239 | cap_area |
| 9.0 | 15 | 1.0 | 20.0 | 361.4 in 18 | 8.0 | 30346 | 0.3230 | cap_area |
| 9.5 | 0 | 0.35 | 2.5 | 134.2 in 54 | 8.0 | 33517 | 0.3258 | hold_droop, cap_area |
| 9.5 | 1 | 0.35 | 5.0 | 122.8 in 25 | 8.0 | 20743 | 0.5264 | hold_droop |
| 9.5 | 2 | 0.35 | 10.0 | 115.9 in 12 | 4.0 | 19698 | 0.5544 | hold_droop |
| 9.5 | 3 | 0.35 | 20.0 | 114.8 in 6 | 4.0 | 22964 | 0.4755 | hold_droop |
| 9.5 | 4 | 0.5 | 2.5 | 222.9 in 89 | 4.0 | 57981 | 0.1883 | hold_droop, cap_area |
| 9.5 | 5 | 0.5 | 5.0 | 206.2 in 41 | 8.0 | 32644 | 0.3345 | hold_droop, cap_area |
| 9.5 | 6 | 0.5 | 10.0 | 194.1 in 19 | 8.0 | 21212 | 0.5148 | hold_droop |
| 9.5 | 7 | 0.5 | 20.0 | 192.2 in 10 | 4.0 | 22427 | 0.4869 | hold_droop |
| 9.5 | 8 | 0.7 | 2.5 | 331.3 in 132 | 4.0 | 100560 | 0.1086 | hold_droop, cap_area |
| 9.5 | 9 | 0.7 | 5.0 | 300.0 in 60 | 4.0 | 52418 | 0.2083 | hold_droop, cap_area |
| 9.5 | 10 | 0.7 | 10.0 | 287.5 in 29 | 8.0 | 31160 | 0.3505 | hold_droop, cap_area |
| 9.5 | 11 | 0.7 | 20.0 | 284.3 in 14 | 8.0 | 23167 | 0.4714 | hold_droop |
| 9.5 | 12 | 1.0 | 2.5 | 481.0 in 192 | 4.0 | 184833 | 0.0591 | pedestal, hold_droop, cap_area |
| 9.5 | 13 | 1.0 | 5.0 | 416.7 in 83 | 4.0 | 87443 | 0.1249 | hold_droop, cap_area |
| 9.5 | 14 | 1.0 | 10.0 | 405.1 in 41 | 8.0 | 49621 | 0.2201 | cap_area |
| 9.5 | 15 | 1.0 | 20.0 | 402.0 in 20 | 8.0 | 33667 | 0.3244 | cap_area |
| 10.0 | 0 | 0.35 | 2.5 | 148.4 in 59 | 8.0 | 37473 | 0.3229 | hold_droop, cap_area |
| 10.0 | 1 | 0.35 | 5.0 | 135.8 in 27 | 8.0 | 22854 | 0.5294 | hold_droop |
| 10.0 | 2 | 0.35 | 10.0 | 128.2 in 13 | 4.0 | 21318 | 0.5676 | hold_droop |
| 10.0 | 3 | 0.35 | 20.0 | 127.0 in 6 | 4.0 | 24082 | 0.5025 | hold_droop |
| 10.0 | 4 | 0.5 | 2.5 | 246.5 in 98 | 4.0 | 66070 | 0.1831 | hold_droop, cap_area |
| 10.0 | 5 | 0.5 | 5.0 | 228.2 in 46 | 8.0 | 36927 | 0.3277 | hold_droop, cap_area |
| 10.0 | 6 | 0.5 | 10.0 | 214.7 in 21 | 8.0 | 23232 | 0.5208 | hold_droop |
| 10.0 | 7 | 0.5 | 20.0 | 212.6 in 11 | 4.0 | 23946 | 0.5053 | hold_droop |
| 10.0 | 8 | 0.7 | 2.5 | 366.5 in 146 | 4.0 | 115087 | 0.1051 | hold_droop, cap_area |
| 10.0 | 9 | 0.7 | 5.0 | 331.6 in 66 | 4.0 | 59092 | 0.2048 | hold_droop, cap_area |
| 10.0 | 10 | 0.7 | 10.0 | 318.1 in 32 | 8.0 | 34771 | 0.3480 | hold_droop, cap_area |
| 10.0 | 11 | 0.7 | 20.0 | 314.6 in 16 | 8.0 | 25429 | 0.4758 | hold_droop |
| 10.0 | 12 | 1.0 | 2.5 | 532.1 in 212 | 2.0 | 211416 | 0.0572 | pedestal, hold_droop, cap_area |
| 10.0 | 13 | 1.0 | 5.0 | 460.9 in 92 | 4.0 | 99577 | 0.1215 | hold_droop, cap_area |
| 10.0 | 14 | 1.0 | 10.0 | 448.2 in 45 | 8.0 | 55741 | 0.2171 | cap_area |
| 10.0 | 15 | 1.0 | 20.0 | 444.7 in 22 | 8.0 | 37172 | 0.3255 | cap_area |

No point of the sweep meets every row. Every point that meets tracking, pedestal and cap_area misses the hold droop. The drawn point is the one of least hold droop among those no larger than 10242 um2, a tenth more than the block that Release 2 signed off, since a longer pfet leaks less but needs a wider switch and wider dummies, which cost area and add to the top plate's charge against voltage, on which the inl row misses. Its hold droop is 1.046 LSB at fs_1v98_85c in the study: W = 5.6 um, the study's point 6 (pfet of 0.5 um in 10 um fingers), 80.1 x 117.8 um, 9438 um2, ratio 0.4021, Cu = 66.13 fF at the typical corner. The study points that hold the hold droop have a pfet of 1 um; their strip grows with the square of the unit side, since the switch's width follows the plate, and their highest ratio in the sweep is 0.3255. The least hold droop among the points that miss nothing else is 0.591 LSB, with a pfet of 0.7 um at W = 6.95 um and 14396 um2. signoff/pending lists the hold droop's miss.

shimtile/build.py draws unitcap_cdac7, carray7_cdac7 and cdac7_strip from cells/sizing.json, and cells/cdac7_strip_spice.py and cells/carray7_spice.py write their schematics from it.

No size in the sweep reaches the stretch ratio of 0.60 with the drawn switch. The highest is 0.5208.

## Time constants and buffer

| Figure | Value (ns) |
| --- | --- |
| settling bound, 64 LSB to 0.5 LSB in 5 ns | 1.030 |
| tracking budget, 128 LSB to 0.5 LSB in 10 ns | 1.803 |
| drivers, every bit | 0.250 |

The drivers are sized for the time constant with which the switch study measured its widths; a slower driver would take a share of the tracking budget that the study's widths do not leave.

The switch is 68.92 um in 7 fingers with a pfet of 0.5 um and dummies of 0.35 and 0.50 of its width, its drains on the comb wiring. The final ng inverter has an nfet of 0.6831 times the switch width, the ratio of tgate_lvt's 0.6 to the gate area that ng drives per um of switch, and the pg path is 1.5257 times the ng path, the ratio of their gate loads. The first inverter and the pass gate have nfets of 19.62 um.

## Bottom-plate drivers

Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of the characterised driver at its worst corner (1150 and 4252 ohm um). Each first stage drives its output nfet at a fanout of four, with a pfet twice its nfet.

| Bit | Output nfet (um) | Output pfet (um) | Fingers | First stage n / p (um) |
| --- | --- | --- | --- | --- |
| 0 | 0.42 | 0.685 | 1 | 0.42 / 0.84 |
| 1 | 0.42 | 1.365 | 1 | 0.42 / 0.84 |
| 2 | 0.74 | 2.725 | 1 | 0.42 / 0.84 |
| 3 | 1.475 | 5.445 | 1 | 0.42 / 0.84 |
| 4 | 2.945 | 10.885 | 1 | 0.74 / 1.48 |
| 5 | 5.895 | 21.78 | 3 | 1.475 / 2.95 |
| 6 | 11.775 | 43.55 | 5 | 2.945 / 5.89 |

## Hand energy

vref times the charge into the plates on vref, counted step by step from the start of one tracking phase to the next with the same input, for 16 inputs across the range, with a rejected bit returning to vss in the step that tries the next bit, as the energy bench drives the block. Equation 4.7 of the thesis is to be read with C = Cu / 2.

The mean is 42.18 Cu vref^2, which is 9.036 pJ at vref = 1.8 V.
