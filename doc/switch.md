# Sampling switch

The sampling switch (cell tgate) is an nfet and a pfet of equal width and 0.15 um length between `vin` and `top`. Half-size dummies on `top` are shorted, with their gates on the opposite phase. The `sample` port drives one inverter (s1). From s1, one path runs through an always-on pass gate and an inverter to the nfet gate (ng), and the other through two inverters to the pfet gate (pg). Each final inverter drives one switch gate and the opposite dummy, so the two loads are equal.

| Cell | Switch W (um) | Fingers | Dummies (um) | Final inverters, n / p (um) | First stages, n / p (um) | Pass gate, n / p (um) |
| --- | --- | --- | --- | --- | --- | --- |
| tgate_w10 | 10 | 4 | 5 | 2.5 / 5 | 0.84 / 1.68 | 0.63 / 1.26 |
| tgate_w40 | 40 | 16 | 20 | 10 / 20 | 2.5 / 5 | 1.9 / 3.8 |

The pass gate is the narrower device because the ng path has less wiring, and the weaker pass gate slows the ng path towards the pg path.

## Low-threshold switch

The block's switch (tgate with flavour "lvt") uses sky130_fd_pr__nfet_01v8_lvt at 0.15 um and sky130_fd_pr__pfet_01v8_lvt at 0.35 um, the shortest bin of that model, for the switch and its two dummies. Every device of the buffer stays nfet_01v8 or pfet_01v8. The ng line drives W x 0.15 of nfet gate and W/2 x 0.35 of pfet dummy, 0.325 W um2, and the pg line W x 0.35 and W/2 x 0.15, 0.425 W um2. The second inverter and the final inverter of the pg path are therefore drawn 0.425 / 0.325 = 1.31 times those of the ng path (design review DR16). The final ng inverter has an nfet of 0.6 W, and the first inverter and the pass gate nfets of 0.25 W, because the gate edges must stay near 100 ps at ss_1v62 with the heavier lvt gates.

| Cell | Switch W (um) | Fingers | Dummies (um) | ng final, n / p (um) | pg final, n / p (um) | First inverter and pass gate, n / p (um) | Second inverter, n / p (um) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tgate_lvt_w10 | 10 | 4 | 5 | 6 / 12 | 7.86 / 15.72 | 2.5 / 5 | 3.27 / 6.54 |
| tgate_lvt_w40 | 40 | 16 | 20 | 24 / 48.07 | 31.395 / 62.875 | 10 / 20 | 13.1 / 26.2 |

## Characterisation

The bench `switch` (benches/switch.sp) runs on the extracted tgate_w10. It holds `top` 1 mV below `vin`, sweeps `vin` from 0 to vdd in 5 mV steps with `sample` high, and reports the peak on-resistance and the input where it occurs. A transient then measures the gate edges (10 to 90 %) and the skew at half supply at both edges of `sample`. The hold edge is the falling edge of `sample`, where ng falls and pg rises.

| Corner | Peak Ron (ohm) | At vin (V) | Ron at 0.1 V (ohm) | ng fall (ps) | pg rise (ps) | Hold skew (ps) | ng rise (ps) | pg fall (ps) | Track skew (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v62 | 5320 | 0.885 | 94.7 | 103 | 78 | 18.1 | 106 | 60 | 19.1 |
| ss_1v62 | 3665 | 0.870 | 124.8 | 118 | 90 | 10.6 | 127 | 72 | 11.6 |
| ff_1v98 | 723 | 1.200 | 62.3 | 73 | 56 | 4.8 | 73 | 42 | 19.5 |
| ss, 1.62 V, 0 C (crossing) | 27157 | 0.885 | 97.9 | 112 | 87 | 35.9 | 118 | 64 | 22.4 |

The corners come from signoff/cdac7.limits.toml. The crossing is ss_1v62 with the temperature set to 0 C. The peak is narrowest and highest there, and the corner order of the design review holds: tt_1v62 has a higher peak than ss_1v62, and ss at 0 C is seven times higher still.

The bench `switch_bodies` (benches/switch_bodies.sp) holds the schematic of tgate_w10 beside a variant whose two switch devices have their bodies tied to `vin`. The variant is a study only. An nfet body can leave vss only in an isolated pwell over a deep nwell, which the cell does not draw.

| Case | Peak Ron, bodies at the rails (ohm) | Peak Ron, bodies at vin (ohm) |
| --- | --- | --- |
| schematic, ss, 1.62 V, 0 C | 25348 | 2652 |

The bench `switch_cdac7` (benches/switch_cdac7.sp) makes the same measurements on the extracted tgate_cdac7, the plain switch at the width of the first sizing, 166.6 um in 17 fingers with its buffer scaled at a fanout of four.

| Corner | Peak Ron (ohm) | At vin (V) | ng fall (ps) | pg rise (ps) | Hold skew (ps) | ng rise (ps) | pg fall (ps) | Track skew (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v62 | 293 | 0.905 | 78 | 59 | 16.4 | 75 | 49 | 22.8 |
| ss_1v62 | 208 | 0.890 | 87 | 66 | 17.5 | 86 | 57 | 22.4 |
| ff_1v98 | 40.3 | 1.210 | 50 | 42 | 8.4 | 53 | 33 | 13.2 |

The bench `switch_lvt` (benches/switch_lvt.sp) makes the same measurements on the extracted tgate_lvt_w10, at every corner of the limits and at the crossings of signoff/crossings.toml. A negative hold skew means that ng crosses half supply before pg.

| Corner | Peak Ron (ohm) | At vin (V) | Ron at 0.1 V (ohm) | ng fall (ps) | pg rise (ps) | Hold skew (ps) | ng rise (ps) | pg fall (ps) | Track skew (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 799 | 1.140 | 78.0 | 54 | 38 | -8.1 | 51 | 31 | 24.2 |
| tt_1v62 | 1098 | 0.970 | 86.9 | 62 | 44 | +0.2 | 58 | 36 | 28.8 |
| tt_1v98 | 630 | 1.310 | 72.5 | 49 | 34 | -12.4 | 46 | 28 | 21.5 |
| ss_1v62 | 1343 | 0.965 | 116.3 | 71 | 51 | -3.2 | 69 | 44 | 30.6 |
| ss_1v98 | 788 | 1.305 | 96.0 | 57 | 40 | -12.5 | 55 | 34 | 24.2 |
| ff_1v62 | 853 | 1.000 | 71.4 | 57 | 40 | -1.9 | 52 | 33 | 26.2 |
| ff_1v98 | 510 | 1.345 | 60.4 | 46 | 31 | -14.2 | 42 | 26 | 19.7 |
| ss, 1.62 V, 0 C | 1826 | 0.900 | 89.1 | 66 | 47 | +13.6 | 63 | 37 | 38.2 |
| ff, 1.62 V, 85 C | 806 | 1.070 | 91.4 | 61 | 45 | -9.6 | 60 | 38 | 23.8 |
| sf, 1.62 V, 0 C | 1378 | 1.005 | 75.3 | 69 | 45 | +8.8 | 60 | 34 | 37.8 |
| sf, 1.62 V, 85 C | 1096 | 1.070 | 97.5 | 68 | 47 | -5.9 | 64 | 39 | 30.4 |
| fs, 1.62 V, 0 C | 1068 | 0.895 | 84.8 | 59 | 42 | -1.6 | 55 | 37 | 24.7 |
| fs, 1.62 V, 85 C | 975 | 0.960 | 109.4 | 66 | 48 | -9.9 | 65 | 44 | 23.1 |

The hold skew is under 15 ps and every gate edge under 75 ps at every corner and crossing, so the low-threshold gate meets DR11 and DR16, the slow and cold crossing included. Its peak on-resistance at ss, 1.62 V, 0 C is 1.83 kOhm, against 27 kOhm for the plain gate, and sf at 1.62 V and 0 C is the next slowest case at 1.38 kOhm. The pass gate was set equal to the first inverter by the skew: a narrower pass gate delays ng at ss_1v62 far more than at ff_1v98, because it passes the rising edge of t1 slowly at 1.62 V. The pg edges are faster than the ng edges although pg carries more gate area, since at vin = 0.9 V the long pfets hold channel charge over only part of the swing. The track skew of up to 38 ps is on the edge that opens the switch, where no charge is held.

The sizing takes the switch's resistance as that of tgate_w10 scaled inversely with width, which gives 5320 x 10 / 166.6 = 319 ohm at tt_1v62. The extracted tgate_cdac7 reads 293 ohm, 8% lower, so the scaling holds to within the sizing's margin.

## Hold droop

The bench `droop_lvt` (benches/droop_lvt.sp) holds the top plate of tgate_lvt_w10 on 2.5 pF, near the top plate of the block, and swings vin 1 ns after the hold, then reports how far the top plate moves in the following 35 ns, the length of seven 5 ns bit steps. It holds the top plate at one rail with vin at the other, and at half of vdd, as in a conversion, with vin at either rail. The bench `droop` does the first two cases on the plain tgate_w10.

| Case | Top at vdd, vin at 0 (mV) | Top at 0, vin at vdd (mV) | Top at vdd / 2, vin at 0 (mV) | Top at vdd / 2, vin at vdd (mV) | LSB (mV) |
| --- | --- | --- | --- | --- | --- |
| tgate_lvt_w10, ff, 1.62 V, 85 C | 29.8 | 40.7 | 0.04 | 23.7 | 12.7 |
| tgate_lvt_w10, ff, 1.98 V, 85 C | 33.9 | 48.3 | 0.06 | 27.4 | 15.5 |
| tgate_w10, ff, 1.62 V, 85 C | 2.9 | 3.1 | | | 12.7 |
| tgate_w10, ff, 1.98 V, 85 C | 5.7 | 6.3 | | | 15.5 |
| tgate_lvt_w10, ff_1v62 (0 C) | 1.5 | 1.6 | | | 12.7 |
| tgate_lvt_w10, tt | 0.5 | 0.6 | | | 14.1 |

The leak is the subthreshold current of the off pfet_01v8_lvt. With the top plate at half of vdd it is large only when vin is at vdd, where the pfet's source sits at vdd under a gate at vdd, and nearly nothing with vin at vss, where the nfet is off alone. The low-threshold gate leaks about ten times more than the plain gate. Scaled to the sized switch of 80.7 um on the block's top plate of 4.7 pF, a conversion of an input near vdd at ff, 1.98 V, 85 C would lose about 118 mV, 7.6 LSB, while the top plate hovers near half of vref. The benches of the block hold vin near the top plate, so none of them sees it. The specification now bounds it with the hold_droop row, which is listed in signoff/pending (cdac7:spec:hold_droop) until its bench exists.

## Sized switch on an ideal array

The bench `track_ideal` (benches/track_ideal.sp) runs the extracted cdac7_strip, the switch, buffer and drivers at the sized point (doc/sizing.md, an 80.7 um low-threshold switch), on an ideal array of the block's weights with Cu as a parameter and 10 % of 64 Cu on the top plate. The MSB driver holds its plate at vref while tracking. At seven inputs from 2 to 98 % of vdd it tracks for 10 ns from the far rail and again for long, opens the switch, and reports the larger of the held difference and |top - vin| at 10 ns, and the pedestal of the long run.

| Corner | Cu (fF) | Worst tracking error (LSB) | Worst pedestal (LSB) |
| --- | --- | --- | --- |
| ss, 1.62 V, 0 C | 74.9 (high passives) | 0.0004 | 0.086 |
| tt_1v62 | 65.0 | 0.0004 | 0.195 |

Both figures stay well under 0.5 LSB at the slow and cold crossing. The tracking error is far below the sizing's bound because the sizing takes the peak on-resistance over the whole step, while the large part of a step from the far rail passes at a much lower resistance. With Cu raised to 300 fF the same bench reads 3.8 LSB, which shows that the bench does see a slow switch.

## Findings

For the plain tgate_w10 the hold skew is under 20 ps at ss_1v62 and ff_1v98, as design review DR11 asks. Its ng edges are 103 to 118 ps at the 1.62 V corners, slower than the "about 100 ps" that DR11 gives. At the slow and cold crossing the hold skew is 36 ps. Both misses are recorded in the project's design review table. The plain tgate_cdac7 meets both figures at ss_1v62 and ff_1v98, with ng edges under 90 ps and a hold skew under 18 ps, because its first stages drive its final inverters at a fanout of four.

At ss, 1.62 V, 0 C the plain 10 um gate peaks at 27 kOhm, which is about 30 times the 900 ohm that the tracking budget allows on 2 pF. Tying the bodies to the input lowers the peak by a factor of 9.6, to 2.65 kOhm, which the low-threshold gate beats with its bodies at the rails (1.83 kOhm).

## Hand check

At tt_1v62 with `vin` = 0.1 V the pfet is off, and the nfet alone sets the resistance. The hand figure is R = Leff / (u0 Cox Weff (vgs - vth)) + rdsw / Weff. Its u0, vth0, k1 and rdsw are binned from the kit's model (nshort_model.32) at one 2.5 um by 0.15 um finger, with Leff = L - 2 lint and Weff = W - 2 wint. The other inputs are vgs = 1.52 V and the body effect of vsb = 0.1 V with a surface potential of 0.8 V. It gives 63.7 ohm, against 94.7 ohm simulated, a ratio of 1.49. The hand figure leaves out the diffusion resistance and the model's short-channel terms. tests/test_hand.py repeats this comparison on every test run and accepts a ratio from 1.15 to 1.95, a band narrower than a factor of 2, so a hand figure off by 2 in either direction fails.

The pull-down of the driver's output stage is compared the same way. For the 8 um nfet of bpdrv_large in four fingers at vgs = 1.8 V the hand figure is 62.8 ohm, against 97.5 ohm simulated by the bench `driver` at tt, a ratio of 1.55 inside the same band. The pull-up has no hand figure, because the first-order pfet figure from the binned vth0 and u0 reads 624 ohm against 209 ohm simulated, and a usable one needs the model's field-dependent mobility.

The pedestal of tgate_w10 (bench `hold`, 13 inputs from 2 to 98 % of vdd on 0.5 pF) is compared with a hand figure from the channel and overlap charge of the switch and its dummies (shimtile/hand.py). The top-plate error follows C dV/dt = i - g V over the two gate ramps, with the measured ng fall, pg rise and hold skew of the same run. Each main device gives half its channel charge and its overlap to the top plate while it conducts, each dummy takes its whole channel charge and both overlaps, and g is the conductance of the two devices still on. The dummies cancel about 93 % of the error of the bare switch, so the residual is sensitive to the skew. Each corner has its own band at the worst input, 0.45 to 0.85 at tt_1v62 and 0.6 to 1.1 at tt_1v98, each narrower than a factor of 2.

| Corner | Worst input | Simulated (mV) | Hand (mV) | Ratio |
| --- | --- | --- | --- | --- |
| tt_1v62 | 12 % | 0.925 | 1.517 | 0.61 |
| tt_1v98 | 2 % | 4.059 | 5.00 | 0.81 |

Near vdd the hand figure misses. At tt_1v62 and 98 % it gives -0.06 mV against +0.28 mV simulated, and at mid range about 0 against +0.5 mV. The extracted cell couples ng to top with 1.12 fF and pg to top with 1.30 fF, and that difference alone gives about +0.6 mV once the switch is off, while the schematic reads -0.04 mV at 50 %. The case stays in tests/test_hand.py as an expected failure.

## Commands

Every figure above was made from the project's root after `make`:

```
signoff sim signoff/cdac7.toml switch --corner tt_1v62
signoff sim signoff/cdac7.toml switch --corner ss_1v62
signoff sim signoff/cdac7.toml switch --corner ff_1v98
signoff sim signoff/cdac7.toml switch --corner ss_1v62 --at temp=0
signoff sim signoff/cdac7.toml switch_bodies --corner ss_1v62 --at temp=0 --schematic
signoff sim signoff/cdac7.toml switch_lvt --corner CORNER              (each corner of the limits)
signoff sim signoff/crossings.toml switch_lvt --corner CROSSING        (ss_1v62_0c, ff_1v62_85c, sf_1v62_0c, sf_1v62_85c, fs_1v62_0c, fs_1v62_85c; crossings.toml includes cdac7.toml)
signoff sim signoff/crossings.toml droop_lvt --corner ff_1v62_85c
signoff sim signoff/cdac7.toml droop_lvt --corner ff_1v98_85c
signoff sim signoff/crossings.toml droop --corner ff_1v62_85c
signoff sim signoff/cdac7.toml droop --corner ff_1v98_85c
signoff sim signoff/cdac7.toml droop_lvt --corner ff_1v62
signoff sim signoff/cdac7.toml droop_lvt --corner tt
signoff sim signoff/cdac7.toml track_ideal --corner ss_1v62_0c --at cu=74.888f
signoff sim signoff/cdac7.toml track_ideal --corner tt_1v62 --at cu=64.98f
signoff sim signoff/cdac7.toml track_ideal --corner ss_1v62_0c --at cu=300f
signoff sim signoff/cdac7.toml switch_cdac7 --corner tt_1v62
signoff sim signoff/cdac7.toml switch_cdac7 --corner ss_1v62
signoff sim signoff/cdac7.toml switch_cdac7 --corner ff_1v98
signoff sim signoff/cdac7.toml hold --corner tt_1v62
signoff sim signoff/cdac7.toml hold --corner tt_1v98
signoff sim signoff/cdac7.toml driver --corner tt
```

These benches are not specification rows, and `signoff run` does not run them. tests/test_hand.py runs switch, hold and driver again on every test run.
