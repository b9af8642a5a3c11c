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

## Length, finger width and width

The pfet length, the finger width and the width of the switch are chosen together against the tracking, pedestal and hold_droop rows (design review DR18 and DR19). A longer pfet leaks less onto the held plate, but it needs more width to track, and more width couples more of the input's move onto the plate. The study in benches/studies/switch/ sizes the switch on the kit's models outside the block and writes its table, with the command that ran it, to benches/studies/switch/result.json.

### Study deck

Each finger of the switch is its own instance of sky130_fd_pr__nfet_01v8_lvt (0.15 um) or sky130_fd_pr__pfet_01v8_lvt, as Magic extracts the drawn switch, with no nf= and no m=, and with the junctions of an inner finger (ad = 0.14 w, pd = w + 0.28 um). Each dummy has half as many fingers as the switch and the length of its own device, as the strip draws it. The finger count is the width over the nominal finger, rounded, so a drawn finger can differ from the nominal one by a few percent. Everything else in the deck is ideal.

| Element | Model in the study |
| --- | --- |
| gate drive | complementary linear ramps of 90 ps on ng and pg (72 ps from 10 to 90 %) without skew, near the slowest gate edge of the switch_lvt bench |
| vin | ideal source |
| top plate | the block's own at each corner, top_capacitance_ff of the linearity bench, from 4.12 pF at the ff corners to 5.35 pF at ss_1v98, and 5.30 pF at ss_1v62_0c |
| bottom-plate drivers | 90 % of the plate behind a series resistance that adds 0.193 ns to the tracking time constant |
| wiring | a capacitor between vin and top of the coupling per um times the switch width |
| models | the include lines of signoff's run.sp for each corner, with its temperature and vdd |

The drivers' share is the 0.173 ns that the bench tracking_tau measured at tt_1v62 (Dynamics, Hand checks), scaled by the pull-up resistance of bpdrv_large from tt_1v62 to ss_1v62_0c (238.5 to 265.7 ohm, bench driver), and one resistance serves every corner. The plate figures of the linearity bench already hold the drawn switch and its dummies, which the deck adds again, so the study's plate is larger than the block's by a few percent, which was not measured. Every width per pF below is per pF of the 5.30 pF plate of ss_1v62_0c.

| Figure | Corners | How it is read |
| --- | --- | --- |
| tracking | ss_1v62_0c | at every 2 % of vdd from 2 to 98 %, 10 ns from the far rail and then the hold, the larger of abs(top - vin) at 10 ns and the held difference against a run that starts settled, as the tracking bench reads it |
| width | ss_1v62_0c | the least width whose tracking is within 0.25 LSB, bisected to 1 % of width on the inputs within 10 points of the worst input of a full sweep, with each width that the bisection ends on swept in full again |
| pedestal | the 14 corners of signoff/cdac7.toml | at the pedestal bench's eleven inputs, held minus tracked plate plus the plate's movement 0.8 ns after vin moves by 0.1 vdd toward mid-range |
| dummy shares | the same | the nfet and pfet shares, each from 0.30 to 0.60 in steps of 0.01, with the least worst pedestal, from a fit linear in each share through three simulated pairs (0.35 / 0.5, 0.55 / 0.5 and 0.35 / 0.3), after which the pedestal is simulated again at the shares chosen |
| feedthrough | ff_1v98_85c, fs_1v98_85c | the plate is held at vdd / 2 and vin moves to either rail in 100 ps, 1 ns after the hold, as in the hold_droop row, and the feedthrough is the plate's step 0.5 ns after the move ends |
| drift | the same | the plate's change over the following 34.4 ns |
| hold droop | the same | the plate's change from before the move to 35 ns after it |
| peak Ron input | ss_1v62_0c, and every corner at the chosen point | dc sweep of vin in 5 mV steps with top held 1 mV below vin |
| gate area | | width times length of the switch's nfet and pfet and of both dummies |

The fit of the dummies predicts the simulated worst pedestal within 0.016 LSB at every point. The feedthrough of the 0.35 um points holds part of their drift, because their plate moves by about 0.1 LSB in the 0.6 ns before it is read.

Two figures tie the deck to other measurements. The drawn switch, 80.72 um in eight fingers of 10.09 um with dummies of 0.35 and 0.5, reads 0.013 LSB at 70 % of vdd with a 0.5 um pfet and 0.138 LSB with 0.7 um, where a trial copy of the block with the same lengths read 0.012 and 0.123 LSB on the tracking bench at ss_1v62_0c. At ff_1v98_85c the 0.5 um switch in 10 um fingers drifts 0.318 LSB, which is 8.7 nA per um over 34.4 ns on 4.12 pF, against 9.3 nA per um measured with 0.99 V across a single finger (Design review of the cdac7 plan, DR19).

| pfet L (um) | Drawn switch at 70 % (LSB) | Worst (LSB) | Worst input (% of vdd) |
| --- | --- | --- | --- |
| 0.35 | 0.0003 | 0.0074 | 58 |
| 0.5 | 0.0131 | 0.1224 | 60 |
| 0.7 | 0.1376 | 0.5010 | 60 |
| 1.0 | 0.6911 | 1.2506 | 62 |

The worst input lies between 58 and 62 % of vdd, where the on-resistance peaks and the tracking bench has no input of its own (DR18). There the drawn switch with a 0.7 um pfet reads 0.50 LSB, 3.6 times its figure at 70 %.

### Coupling of the source and drain wiring

The drawn strip couples vin to top with 30.9 fF (extracted cdac7_strip), 0.38 fF per um of switch. Nearly all of it lies inside the device rows, between the li1 and met1 strips of neighbouring source and drain columns and from the met2 drain plate to the met1 source strips under it. benches/studies/switch/coupling.py draws one row of each device, 80.72 um in 8 fingers, with the project's device generator, and extracts it with Magic and the kit's technology file, once as drawn and once with the drains on met2. In that trial layout each drain column keeps its li1 strip and its contacts, has met1 only in a landing pad every 1 or 2 um, and carries a met2 strip, and the met2 strips join in a bar above the gates. vin then runs on met1 and top on met2, and no drain plate covers the sources.

| Device | L (um) | As drawn (fF per um) | Drains on met2, pads every 1 um (fF per um) | Drains on met2, pads every 2 um (fF per um) |
| --- | --- | --- | --- | --- |
| nfet_01v8_lvt | 0.15 | 0.210 | 0.143 | 0.130 |
| pfet_01v8_lvt | 0.35 | 0.162 | 0.096 | 0.087 |
| pfet_01v8_lvt | 0.5 | 0.143 | 0.076 | 0.068 |
| pfet_01v8_lvt | 0.7 | 0.127 | 0.059 | 0.052 |
| pfet_01v8_lvt | 1.0 | 0.114 | 0.044 | 0.039 |

The drawn rows add up to 30.0 fF at 0.35 um, so the straps outside them add 0.93 fF, or 0.012 fF per um. With the straps, the trial layout with a pad every 1 um couples 0.251, 0.231, 0.214 and 0.199 fF per um with a pfet of 0.35, 0.5, 0.7 and 1.0 um, and the study runs these as the coupling named trial. The li1 between pads adds about 0.6 ohm to each drain column by hand (12.8 ohm per square), which the study leaves out. The trial rows were extracted only. They were not checked for DRC or LVS and are not drawn in the strip.

### Results

Widths are for the 5.30 pF plate of ss_1v62_0c. Pedestal, feedthrough and hold droop are given with the drawn coupling (0.38 fF per um) and with the trial one, and the drift differs between the two by less than 0.02 LSB. A point meets when its tracking is within 0.25 LSB and its pedestal and hold droop within 0.5 LSB, and the last column names the couplings at which it does.

| L (um) | Finger (um) | Width (um) | Width per pF (um) | Peak Ron input (% of vdd) | Tracking (LSB) | Pedestal, drawn / trial (LSB) | Dummies n / p | Drift (LSB) | Feedthrough, drawn / trial (LSB) | Hold droop, drawn / trial (LSB) | Gate area (um2) | Meets |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.35 | 2.5 | 46.74 in 19 | 8.82 | 56 | 0.246 at 58 % | 0.136 / 0.118 at ff_1v98_85c | 0.45 / 0.46 | 8.012 at fs_1v98_85c | 0.379 / 0.301 | 8.391 / 8.329 at fs_1v98_85c | 34.1 | no |
| 0.35 | 5 | 42.80 in 9 | 8.08 | 56 | 0.243 at 58 % | 0.126 / 0.110 at ff_1v98_85c | 0.44 / 0.46 | 5.227 at fs_1v98_85c | 0.310 / 0.238 | 5.537 / 5.475 at fs_1v98_85c | 31.1 | no |
| 0.35 | 10 | 40.44 in 4 | 7.63 | 57 | 0.242 at 60 % | 0.112 / 0.097 at ff_1v98 | 0.45 / 0.46 | 4.493 at fs_1v98_85c | 0.286 / 0.217 | 4.778 / 4.718 at fs_1v98_85c | 29.5 | no |
| 0.35 | 20 | 40.04 in 2 | 7.56 | 57 | 0.244 at 60 % | 0.111 / 0.096 at ff_1v98 | 0.45 / 0.46 | 4.414 at fs_1v98_85c | 0.282 / 0.215 | 4.696 / 4.637 at fs_1v98_85c | 29.2 | no |
| 0.5 | 2.5 | 77.66 in 31 | 14.66 | 56 | 0.248 at 58 % | 0.245 / 0.212 at ff_1v98 | 0.44 / 0.45 | 1.872 at fs_1v98_85c | 0.427 / 0.261 | 2.263 / 2.123 at fs_1v98_85c | 73.1 | no |
| 0.5 | 5 | 71.89 in 14 | 13.57 | 57 | 0.246 at 60 % | 0.224 / 0.193 at ff_1v98_85c | 0.43 / 0.45 | 1.126 at fs_1v98_85c | 0.398 / 0.243 | 1.487 / 1.354 at fs_1v98_85c | 67.5 | no |
| 0.5 | 10 | 67.69 in 7 | 12.78 | 57 | 0.250 at 60 % | 0.192 / 0.162 at ff_1v98_85c | 0.43 / 0.44 | 0.835 at fs_1v98_85c | 0.375 / 0.229 | 1.172 / 1.046 at fs_1v98_85c | 63.3 | no |
| 0.5 | 20 | 67.05 in 3 | 12.65 | 57 | 0.249 at 60 % | 0.190 / 0.162 at ff_1v98_85c, fs_1v98_85c | 0.43 / 0.44 | 0.813 at fs_1v98_85c | 0.372 / 0.227 | 1.147 / 1.022 at fs_1v98_85c | 62.7 | no |
| 0.7 | 2.5 | 115.46 in 46 | 21.79 | 57 | 0.245 at 60 % | 0.395 / 0.342 at ff_1v98 | 0.44 / 0.45 | 0.765 at fs_1v98_85c | 0.585 / 0.325 | 1.280 / 1.054 at fs_1v98_85c | 142.2 | no |
| 0.7 | 5 | 104.58 in 21 | 19.74 | 58 | 0.250 at 60 % | 0.344 / 0.303 at fs_1v98_85c | 0.42 / 0.45 | 0.468 at fs_1v98_85c | 0.543 / 0.304 | 0.948 / 0.739 at fs_1v98_85c | 128.4 | no |
| 0.7 | 10 | 100.30 in 10 | 18.93 | 58 | 0.249 at 60 % | 0.310 / 0.263 at ff_1v98 | 0.43 / 0.45 | 0.339 at fs_1v98_85c | 0.525 / 0.294 | 0.802 / 0.600 at fs_1v98_85c | 123.3 | no |
| 0.7 | 20 | 99.20 in 5 | 18.72 | 58 | 0.250 at 60 % | 0.308 / 0.262 at ff_1v98 | 0.43 / 0.45 | 0.333 at fs_1v98_85c | 0.520 / 0.292 | 0.791 / 0.591 at fs_1v98_85c | 122.0 | no |
| 1 | 2.5 | 167.50 in 67 | 31.61 | 58 | 0.247 at 60 % | 0.613 / 0.552 at fs_1v98_85c | 0.44 / 0.46 | 0.393 at fs_1v98_85c | 0.769 / 0.394 | 1.059 / 0.727 at fs_1v98_85c | 280.7 | no |
| 1 | 5 | 145.29 in 29 | 27.42 | 59 | 0.248 at 60 % | 0.530 / 0.474 at fs_1v98_85c | 0.43 / 0.46 | 0.239 at fs_1v98_85c | 0.695 / 0.360 | 0.848 / 0.551 at fs_1v98_85c | 243.3 | no |
| 1 | 10 | 141.33 in 14 | 26.67 | 59 | 0.249 at 62 % | 0.482 / 0.426 at fs_1v98_85c | 0.43 / 0.46 | 0.173 at fs_1v98_85c | 0.682 / 0.354 | 0.774 / 0.483 at fs_1v98_85c | 236.6 | trial |
| 1 | 20 | 140.25 in 7 | 26.47 | 59 | 0.248 at 62 % | 0.475 / 0.419 at fs_1v98_85c | 0.43 / 0.46 | 0.171 at fs_1v98_85c | 0.677 / 0.352 | 0.768 / 0.480 at fs_1v98_85c | 234.8 | trial |

With the drawn wiring no point meets all three rows. At 0.35 um the drift alone is 4.4 to 8.0 LSB, and at 0.5 um 0.8 to 1.9 LSB. At 0.7 and 1.0 um the feedthrough alone, 0.52 to 0.77 LSB at ff_1v98_85c, is over the row, because those lengths need 19 to 32 um per pF to track. The drift is largest at fs_1v98_85c at every point, 1.7 to 3.0 times that at ff_1v98_85c, and it is largest with vin at vdd, where the off pfet has its gate at its source. Narrow fingers lose on every figure. At 2.5 um a point needs 15 to 19 % more width than at 10 um and drifts 1.8 to 2.3 times as much, while 20 um fingers gain about 1 % of width over 10 um fingers.

With the trial wiring the 1.0 um pfet in 10 and 20 um fingers meets all three rows, and 0.7 um misses the hold droop by 0.09 LSB or more. Of the two, 1.0 um in 20 um fingers has the least gate area, 234.8 um2 against 236.6 um2, and it is the study's chosen point. Its margins are thin, 0.020 LSB of hold droop and 0.081 LSB of pedestal, both at fs_1v98_85c.

| Chosen point | Value |
| --- | --- |
| pfet length | 1.0 um |
| switch | 140.25 um in 7 fingers of 20.035 um, 26.47 um per pF |
| dummy shares, nfet / pfet | 0.43 / 0.46 |
| tracking at ss_1v62_0c | 0.248 LSB at 62 % of vdd |
| pedestal, trial coupling | 0.419 LSB at fs_1v98_85c |
| hold droop, trial coupling | 0.480 LSB at fs_1v98_85c, of which 0.171 LSB drift |
| halved gate, 70.12 um in the same 7 fingers | 1.732 LSB at 64 % of vdd, over the 0.5 LSB row |

The least worst pedestal falls at nfet shares of 0.42 to 0.45 and pfet shares of 0.44 to 0.46 at every point. At the drawn shares of 0.35 and 0.5 the worst pedestal grows with the pfet length, from 0.25 LSB at 0.35 um in 10 um fingers to 1.19 LSB at the chosen point, so the dummies must be redrawn with the length.

The peak on-resistance of the chosen switch lies at these inputs, which the CI form of the tracking bench would add to its fixed points for this switch:

| Corner | Peak Ron (ohm) | At vin (V) | At vin (% of vdd) |
| --- | --- | --- | --- |
| tt | 148 | 1.190 | 66 |
| tt_1v62 | 216 | 1.025 | 63 |
| tt_1v98 | 113 | 1.365 | 69 |
| ss_1v62 | 252 | 1.025 | 63 |
| ss_1v98 | 139 | 1.365 | 69 |
| ff_1v62 | 167 | 1.055 | 65 |
| ff_1v98 | 90 | 1.400 | 71 |
| ss_1v62_0c | 396 | 0.955 | 59 |
| ff_1v98_85c | 99 | 1.465 | 74 |
| fs_1v98_85c | 108 | 1.355 | 68 |
| ff_1v98_highpass | 90 | 1.400 | 71 |
| sf_1v98_0c | 128 | 1.400 | 71 |
| sf_1v98_85c | 129 | 1.470 | 74 |
| fs_1v98_0c | 101 | 1.290 | 65 |

The study leaves out the buffer. At the chosen point the ng line carries 85.5 um2 of gate (the nfets and the pfet dummy) and the pg line 149.3 um2 (the pfets and the nfet dummy), against 26.2 and 32.5 um2 at the drawn switch, so the final stages must be redrawn to keep the gate edges near 72 ps and the hold skew small (DR11, DR16). The block was not run at any point of the study, and the trial wiring stands only as extracted rows.

### Commands of the study

Every figure of this section, other than those of the trial copy of the block, was made from the project's root with these commands, the models and plate figures coming from the last `signoff run signoff/cdac7.toml`:

```
taskset -c 2-7 build/venv/bin/python benches/studies/switch/run.py --couplings drawn=0.38 trial=0.35:0.251,0.5:0.231,0.7:0.214,1:0.199
taskset -c 2-7 build/venv/bin/python benches/studies/switch/coupling.py
signoff sim signoff/cdac7.toml driver --corner ss_1v62_0c
build/venv/bin/python -m pytest -q tests/test_switch_study.py
```

The study made 630 ngspice runs, 1,533 s of ngspice time and 780 s of wall time with two runs at once. `--lengths 0.35 0.5 0.7 --fingers 2.5 5 10` runs the nine points of the issue alone. The decks and logs are kept in build/studies/switch. tests/test_switch_study.py checks the study's bisection, picks and netlist writer, the coupling script's reading of an extracted row and its trial row, and runs two small tracking decks.

## The block's switch

The sizing (doc/sizing.md) takes every point of the study, scales its width per pF to the plate of each unit size, and draws the strip and the array at each. No point meets tracking, pedestal, hold droop and cap_area together, so the block is drawn at the point of least hold droop whose block is no more than a tenth larger than the 9,311 um2 that Release 2 signed off. That is a pfet of 0.5 um in 10 um fingers at a 5.6 um unit: 68.915 um in 7 fingers, drains on the comb wiring, and a block of 9,438 um2 with a cap_area of 0.4021. The buffer's final ng nfet is 0.6831 times the switch width, the ratio of tgate_lvt's 0.6 to the gate area that ng drives per um, and the pg path is 1.5257 times the ng path.

### Dummies on the block

With the study's dummy shares (0.43 and 0.44) the extracted block read a pedestal of 0.643 LSB at ff_1v98, 0.630 at ff_1v98_85c and 0.528 at fs_1v98_85c, against 0.16 to 0.19 LSB in the study, whose gates are ideal ramps without skew. The shares were set again on the block with benches/studies/switch/dummies.py, which builds, extracts and runs the pedestal bench on a copy of the project for each pair of shares (3 dummy fingers, 5.55 um unit, buffer sized on the study's shares). The table gives the worst pedestal of six corners (ff_1v98, ff_1v98_85c, fs_1v98_85c, ss_1v62, tt_1v98, ss_1v62_0c) from benches/studies/switch/dummies.json.

| nfet / pfet share | 0.30 | 0.33 | 0.35 | 0.37 | 0.40 | 0.43 |
| --- | --- | --- | --- | --- | --- | --- |
| 0.50 | | 0.319 | 0.312 | 0.367 | | |
| 0.52 | 0.370 | | 0.331 | | 0.444 | 0.525 |
| 0.54 | | 0.415 | 0.400 | 0.384 | | |
| 0.58 | | | 0.535 | | 0.497 | |

The block is drawn with 0.35 and 0.50, in 4 dummy fingers so that no dummy finger is taller than the switch's. The whole run of the drawn block reads a worst pedestal of 0.302 LSB at ss_1v62_0c.

### Figures of the drawn block

From `signoff run signoff/cdac7.toml` on the drawn block:

| Row | Worst | At | Limit |
| --- | --- | --- | --- |
| tracking | 0.223 LSB at 59 % of vdd | ss_1v62_0c | 0.5 LSB |
| pedestal | 0.302 LSB | ss_1v62_0c | 0.5 LSB |
| hold_droop | 1.070 LSB (0.185 step, 0.885 drift) | fs_1v98_85c | 0.5 LSB |
| hold_droop | 0.534 LSB (0.203 step, 0.331 drift) | ff_1v98_85c | 0.5 LSB |
| inl | 1.259 LSB | ff_1v98 | 0.5 LSB |

The hold droop is 0.21 LSB or less at the other twelve corners. The extracted strip holds 13.32 fF between vin and top, 0.193 fF per um of switch, against 30.9 fF on the plate wiring of Release 2, so the step that feeds through is 0.15 to 0.21 LSB at every corner. The halved gate (the planted fault halved_gate) reads 2.0 LSB of tracking at ss_1v62_0c and is caught.

### Hold droop out of reach

Three attempts were made on the hold droop, and none meets it together with the other rows.

| Attempt | Hold droop | Why it stops |
| --- | --- | --- |
| pfet of 0.5 um in 10 um fingers, drawn and extracted | 1.070 LSB at fs_1v98_85c | the drift of the off pfet with vin at vdd, 0.885 LSB, is over the row by itself |
| pfet of 0.7 um in 20 um fingers, 153.9 um at a 6.95 um unit, from the study and the sizing sweep | 0.591 LSB at fs_1v98_85c in the study | still over the row, and the block grows to 14,396 um2 with nearly twice the pfet dummy's gate area per pF of plate (5.9 against 3.2 um2 per pF), on which the inl row already misses |
| pfet of 1.0 um in 10 or 20 um fingers, from the study and the sizing sweep | 0.480 LSB at fs_1v98_85c in the study | the switch needs 26.5 um per pF, its strip grows with the square of the unit side, and the sweep's highest cap_area is 0.3255 against 0.40 |

The drift is the subthreshold current of the off pfet_01v8_lvt, whose gate sits at its source when vin is at vdd, and it falls with length only as fast as the width needed to track grows. A longer pfet alone cannot meet both rows in a block whose switch stands in one row beside the array. The rebuilt block, with the drivers under the array, frees the strip's area for the switch, and the row stays in signoff/pending (cdac7:spec:hold_droop) with its best drawn figure until then.

### Commands of the block's switch

```
build/venv/bin/python -m shimtile.sizing measure
build/venv/bin/python -m shimtile.sizing
taskset -c 2-7 build/venv/bin/python benches/studies/switch/dummies.py --shares 0.35:0.52 0.40:0.52 0.35:0.58 0.40:0.58 0.43:0.52 0.30:0.52 --corners ff_1v98 ff_1v98_85c fs_1v98_85c ss_1v62 tt_1v98 ss_1v62_0c --jobs 6
taskset -c 2-7 build/venv/bin/python benches/studies/switch/dummies.py --shares 0.35:0.50 0.35:0.54 0.37:0.50 0.33:0.54 0.37:0.54 0.33:0.50 --corners ff_1v98 ff_1v98_85c fs_1v98_85c ss_1v62 tt_1v98 ss_1v62_0c --jobs 6
signoff run signoff/cdac7.toml
```
