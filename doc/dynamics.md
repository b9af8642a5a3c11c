# Dynamics

The dynamic rows of cdac7 are judged on the extracted block, through its own switch, buffer and drivers, at every corner of the limits. Each bench is an ngspice deck or command in benches/ that drives the block's ports alone: `sample`, `vin` and d6 to d0, with vref tied to vdd. One LSB is vdd / 128 unless a row says otherwise.

| Bench | Row | What it does |
| --- | --- | --- |
| transitions | dnl_transitions | tracks vdd / 2, opens the switch and applies the words 0, 127, 31, 32, 63, 64, 95 and 96 for 6 ns each; each step at 31 to 32, 63 to 64 and 95 to 96 is divided by the mean step (word 127 minus word 0, over 127) of the same run; span_lsb is word 127 minus word 0, and a span under 63.5 LSB, which a plate that does not hold its charge gives, makes dnl_lsb read 127 minus the span |
| settling | settling | from vin = 0.62 vdd, where every word below keeps the top plate between 0.1 and 0.9 of vref, applies 63, 64, 63, 0, 64, 0, 64, 96, 64 and 32 for 25 ns each, and reads the top plate 5 ns after the steps 63 to 64, 64 to 63, 0 to 64, 64 to 0, 64 to 96 and 64 to 32 against its value 24.5 ns after them; the plate is also read before each 64 and 32 LSB step (step_X_lsb), and a step that moves it by less than half its size reads its shortfall as the settling error |
| tracking | tracking | at seven inputs from 2 to 98 % of vdd, tracks for 10 ns from the far rail and opens the switch, then does the same at a settled input; the figure is the larger of the held difference and |top - vin| at 10 ns (second review, case 2); the plate must have left the far rail by half the distance 0.99 ns into the step, and must not follow a 0.1 vdd move of vin after the long run's hold by more than half of it (track_move_lsb_at_P), or the point reads the shortfall or the movement |
| pedestal | pedestal | at eleven inputs from 2 to 98 % of vdd, held minus tracked top plate at a fall time of 20 ps on `sample`, and again at 1 ns; after each hold vin moves by 0.1 vdd toward mid-range and the plate's movement 0.8 ns later (pedestal_move_lsb_at_P) is added to that edge's step; the figure is the worst sum, and edge_difference_lsb the largest difference between the two steps (design review DR11) |
| hold_droop | hold_droop | tracks vdd / 2 with the tracking word, which stays on through the run, opens the switch on a 20 ps edge, moves vin in 100 ps to vdd (and in a second run to vss) 1 ns later, and reads the plate 0.6 ns and 35 ns after the move began; the step is the change from the held value to the first reading, the drift the rest, and droop_lsb the larger total of the two runs; a plate held more than 2 LSB from vdd / 2 reads that offset instead |
| energy | switch_energy, switch_energy_hand | at eight inputs, one conversion of the scheme from the start of one tracking phase to the next, with the trial words of the behavioural model, a rejected bit returning to vss in the step that tries the next bit; the charge drawn from vref times vref, and the hand count of design review DR12 in the same order from the drawn units at the corner's passives |

The words of transitions.sp and settling.sp are written by benches/words.py, whose command each deck names.

## Results

| Corner | dnl_transitions (LSB) | settling (LSB) | tracking (LSB) | pedestal (LSB) | edge difference (LSB) | energy (pJ) | hand (pJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.099 | 0.0000 | 0.0002 | 0.236 | 0.064 | 10.92 | 8.89 |
| tt_1v62 | 0.100 | 0.0000 | 0.0005 | 0.315 | 0.027 | 8.85 | 7.20 |
| tt_1v98 | 0.099 | 0.0000 | 0.0049 | 0.297 | 0.097 | 13.21 | 10.75 |
| ss_1v62 | 0.088 | 0.0001 | 0.0008 | 0.239 | 0.026 | 9.96 | 8.30 |
| ss_1v98 | 0.087 | 0.0000 | 0.0011 | 0.197 | 0.070 | 14.87 | 12.39 |
| ff_1v62 | 0.113 | 0.0000 | 0.0004 | 0.345 | 0.057 | 7.83 | 6.19 |
| ff_1v98 | 0.113 | 0.0001 | 0.0026 | 0.473 | 0.128 | 11.70 | 9.25 |

The figures come from a whole `signoff run signoff/cdac7.toml`. Every row in the table holds at every corner. The pedestal figure includes the plate's movement when vin moves by 0.1 vdd after the hold, 0.07 to 0.10 LSB at every corner, which is the feedthrough of the open switch and its wiring. It raised the worst pedestal at ff_1v98 from 0.378 to 0.473 LSB, while every held step stayed the same to five digits. The crossings that CI keeps as corners of signoff/cdac7.toml, and those run once, are in doc/crossings.md. Every measured step at 31 to 32, 63 to 64 and 95 to 96 reads 9 to 11% below the mean step, because the mean step includes the end words 0 and 127, which take the top plate to 0.04 and 0.95 of vref, and the top plate's capacitance is not constant over that range. The cause was not analysed further. The drivers, sized for 0.25 ns (doc/sizing.md), settle every step to within 0.0001 LSB in 5 ns.

The pedestal is set by the dummies. With half-size dummies on both devices, as in tgate_lvt_w10, the block missed the row at tt_1v98 (0.61 LSB) and ff_1v98 (0.83 LSB), both at vin = 2% of vdd with the 1 ns edge. The pedestal was positive over the whole range and largest near vss, where the nfet and its dummy set it, so the nfet dummy took back more charge than the switch left on the top plate. The sizing's figure for that switch, the product of pedestal and time constant of tgate_lvt_w10 on 0.5 pF over the block's time constant, was at most 0.30 LSB, so that scaling reads low by up to 2.8 times. The strip now draws the nfet dummy at 0.35 of the switch width and keeps the pfet dummy at 0.5. Of the shares tried on the block at ff_1v98, tt_1v98 and ss_1v62, 0.4 / 0.5 left 0.52 LSB at ff_1v98, 0.35 / 0.6 drove ss_1v62 to -0.50 LSB near vdd, 0.4 / 0.55 left 0.51 LSB at ff_1v98, and 0.35 / 0.5 gave 0.38, 0.21 and 0.17 LSB. The trial shares were run on copies of the project with the two shares changed in shimtile/cells/strip.py and cells/cdac7_strip_spice.py, by `signoff sim signoff/cdac7.toml pedestal --corner CORNER`. The buffer keeps the balance of equal half-size dummies, with which it was measured.

The 1 ns edge on `sample` still raises the pedestal by 0.128 LSB at ff_1v98, above the 0.1 LSB of DR11, and by at most 0.097 LSB at the other corners. The slow edge reaches the pass-gate path to ng and the inverter path to pg differently, and the miss is open.

The energy reads 1.20 to 1.26 times the hand count at every corner, against the 15% that DR12 expects at tt, and that miss is open. Its parts are given under Energy.

## Energy

The hand count is vref times the charge into the plates on vref, counted step by step from the drawn units by shimtile/sizing.py (`hand_energy` with `joined`) in the order in which the bench applies the words. The bench tries the next bit in the same step in which a rejected bit returns to vss, so the plate that rises starts from a top plate still held above the threshold by the rejected bit. Over the bench's eight inputs this order gives 42.21 Cu vref^2. The sizing gives the return a step of its own (Sizing, Hand energy), which gives 36.92 Cu vref^2 on the same inputs, so the bench's order costs 1.143 times as much. tests/test_energy.py checks both orders on a two-bit array worked by hand, and runs the bench on a stand-in block of ideal switches and 50 fF units (tests/cases/energy_stub.spice), where each input reads its hand count within 1%.

The hand count takes its passive corner from SIGNOFF_CAP. signoff sets it to typ at a corner that names no cap corner (tt) and to the corner's cap corner otherwise (high at ss_1v62). The bench reads typ as the kit's nominal parameters, requires the deck's header to include the cap parameters of the same corner, and fails when SIGNOFF_CAP is unset, unknown or at odds with the header.

The measure and the vector of each window are named after it, so a measure that fails leaves no figure from the window before. ngspice integrates a window that runs past the end of the transient only up to the end, and reads 0 for one that starts after it, without reporting a failed measure. The bench therefore also fails when the transient stops before the last window ends or when a window draws no charge.

### Parts of the difference

`benches/energy.py parts` splits the difference between the energy and the hand count into parts and prints a figure for each. The parts of the array are counted by hand on the capacitors of the extracted netlist, for the same words, each group being added to the MIM units in turn. The capacitance of each plate to vss, vdd and vref is counted as its value times vref^2 for each rising edge of its plate. The parts of the drivers are measured on the extracted block with a zero-volt source in the vref rail and in the vss rail of each output stage. The crowbar current is the lesser of the two rail currents of each stage, integrated over each window. The drivers' own capacitance is the energy of a copy of the block without any capacitor between a plate and the array or a supply, less the crowbar current of that copy. The table was made by `signoff sim tests/cases/energy_parts.toml energy_parts --corner tt`, whose energy_pj equals that of the bench.

| Part | Figure | Capacitance (fF) | Energy at tt (pJ) | Share of the difference |
| --- | --- | --- | --- | --- |
| drawn units (the hand count) | hand_pj | | 8.886 | |
| plates to vss, vdd and vref | plate_supply_pj | 171.6 | 0.442 | 22% |
| plates to the top plate and the middle nodes, beyond the units | plate_top_pj | 203.7 | 0.441 | 22% |
| plate to plate | plate_plate_pj | 113.8 | 0.781 | 38% |
| top plate and middle nodes to other nets | top_other_pj | 97.9 | 0.028 | 1% |
| drivers' own capacitance | driver_own_pj | | 0.187 | 9% |
| crowbar current of the output stages | crowbar_pj | | 0.013 | 1% |
| not separated | rest_pj | | 0.142 | 7% |
| measured | energy_pj | | 10.919 | |

The difference is 2.033 pJ. The coupling between plates is its largest part, because in nearly every step of the bench's order one plate falls while another rises, which charges the capacitance between them through 2 vref. Counted by hand on every capacitor of the extracted array, the energy is 10.58 pJ, and the bench reads 3.2% above that. The drivers add 0.20 pJ, almost all of it their own capacitance, since the loaded output stages switch with little current through both devices. On the stand-in block with a 100 uA path through bit 0's rails (tests/cases/energy_crowbar_stub.spice), the crowbar figure agrees with that current over the time d0 is high within 1%.

The rest, 0.142 pJ, was not separated. The hand count steps from one settled state to the next, while in the block the plates leave and take their rails through the drivers as the top plate moves, and a plate that is still on vref while the top plate moves draws or returns charge that the count does not hold. For this reason the stand-in blocks of the tests take each plate off its rail before it takes the other, and close the sampling switch last. The order of the edges in the block was not measured.

tests/test_energy.py runs the bench and the parts at tt through signoff sim, in about a minute each. It holds the energy between 1.0 and 1.6 times the hand count, every part above zero and the rest within 10% of the difference, and keeps DR12's 15% as an expected failure.

## Hold droop

The hold_droop row bounds the top plate's change while the converter decides and vin keeps moving. The bench (benches/hold_droop.sp) was run at every corner of signoff/cdac7.toml with `signoff sim signoff/cdac7.toml hold_droop --corner CORNER`. All figures are in LSB, and the run to vss gives the step and drift with a minus sign.

| Corner | droop_lsb | step to vdd | drift to vdd | step to vss | drift to vss |
| --- | --- | --- | --- | --- | --- |
| tt | 0.441 | 0.418 | 0.023 | -0.414 | -0.000 |
| tt_1v62 | 0.442 | 0.419 | 0.024 | -0.414 | 0.000 |
| tt_1v98 | 0.440 | 0.417 | 0.023 | -0.414 | -0.000 |
| ss_1v62 | 0.422 | 0.368 | 0.054 | -0.362 | -0.001 |
| ss_1v98 | 0.419 | 0.368 | 0.051 | -0.363 | -0.001 |
| ff_1v62 | 0.558 | 0.478 | 0.080 | -0.472 | -0.000 |
| ff_1v98 | 0.555 | 0.477 | 0.078 | -0.472 | -0.000 |
| ss_1v62_0c | 0.372 | 0.372 | -0.000 | -0.370 | 0.001 |
| ff_1v98_85c | 5.268 | 0.553 | 4.715 | -0.462 | -0.023 |
| fs_1v98_85c | 9.490 | 0.580 | 8.909 | -0.410 | -0.001 |
| ff_1v98_highpass | 0.429 | 0.369 | 0.060 | -0.366 | -0.000 |
| sf_1v98_0c | 0.420 | 0.420 | -0.000 | -0.418 | 0.000 |
| sf_1v98_85c | 0.438 | 0.419 | 0.019 | -0.407 | -0.009 |
| fs_1v98_0c | 0.721 | 0.422 | 0.299 | -0.415 | 0.000 |

The row misses at five corners and is listed in signoff/pending (cdac7:spec:hold_droop). Two causes add. The step is the feedthrough of the wiring: the extraction holds one capacitor of 30.93 fF between vin and top, and 30.93 fF times vdd / 2 over the top plate's 4,119 fF at ff_1v98 gives 0.481 LSB by hand against 0.477 LSB simulated. The same run on the schematic (`--schematic`) reads a step of 0.013 LSB or less, so the devices' own overlap adds little. The drift is the subthreshold current of the off pfet_01v8_lvt when vin is at vdd: one 10.09 um finger of 0.35 um with gate and source at vdd and drain at vdd / 2 draws 2.53 uA at fs_1v98_85c, and eight fingers over the 34.4 ns after the step on 4,719 fF give 9.55 LSB by hand against 8.91 simulated. The current falls as the plate rises, so the simulation reads lower. tests/test_hold_droop.py holds the step within 0.8 to 1.25 and the drift within 0.7 to 1.2 of their hand figures.

## Hand checks

The drivers' share of the tracking time constant (design review DR3) is measured by the bench `tracking_tau` (benches/tracking_tau.sp), which steps vin by 10 mV at vdd / 2 into the block and into carray7_cdac7 with cdac7_strip beside it, whose bottom plates are held by ideal sources. At tt_1v62 the block tracks with 0.443 ns and the ideal-source copy with 0.270 ns, so the drivers add 0.173 ns. By hand each plate held through its driver adds R C times its share C / Ctotal of the top plate, with R from the output stages' widths and the resistance per um of bpdrv_large at tt_1v62 (cells/sizing_measured.json) and C from the drawn units with 10% of 64 Cu on the top plate, which gives 0.153 ns. The two agree within 13%, and tests/test_dynamics.py holds them within 20%.

The pedestal of the block with half-size dummies was compared with the channel-charge figure of shimtile/hand.py for the low-threshold gate at the drawn width, with the gate edges of tgate_lvt_w10 and a top plate of 4.70 pF. At tt_1v62 the worst input, 10% of vdd, read 0.221 LSB against 0.121 LSB by hand, a ratio of 1.82, and at tt_1v98 the ratio was 2.1 (0.505 against 0.241 LSB at 2%). The hand figure leaves out the wiring that couples ng and pg to the top plate. With the smaller nfet dummy the worst input at tt_1v62 moves to 90% of vdd, where the block reads -0.216 LSB against -0.168 LSB by hand, a ratio of 1.28, and tests/test_hand.py holds that comparison, sign and size, within 0.95 to 1.7.

Design review DR5 expects a block whose drivers are all a quarter of their width to pass 63 to 64 and fail the figure. tests/test_settling_case.py builds that block from tests/cases/quarter_drivers.json in a copy of the project and runs the settling bench at ss_1v62. It fails the figure, but 63 to 64 reads 3.25 LSB and fails as well: at a quarter width the smaller drivers stop at the least finger of 0.42 um, so their time constants are no longer equal and the MSB and bits 5 to 0 no longer cancel. That half of the case is kept as an expected failure. The half-scale residual of DR5 was not compared with 64 exp(-5 ns / tau), because at the drawn sizes it is below the bench's resolution (under 0.0001 LSB) and at a quarter width the drivers are not of one time constant.

## Planted fault

The fault halved_gate (tests/faults/halved_gate.patch) halves the switch and its dummies in the strip generator and in its schematic together, so the copy stays clean in DRC and LVS. spec:tracking reads 0.17 LSB at ss_1v62 on the copy, under the 0.5 LSB row, so the fault is not caught. The low-threshold gate was sized at ss, 1.62 V, 0 C, where it is slowest, and tracks with a wide margin at the 85 C of ss_1v62. The miss is listed in signoff/pending (cdac7:faults:halved_gate).

## Commands

Every figure above was made from the project's root after `make`:

```
signoff run signoff/cdac7.toml                                   (every row, at every corner, and the faults)
signoff sim signoff/cdac7.toml tracking_tau --corner tt_1v62
signoff sim signoff/cdac7.toml pedestal switch_lvt --corner tt_1v62
signoff sim signoff/cdac7.toml pedestal switch_lvt --corner tt_1v98
signoff sim signoff/cdac7.toml energy --corner CORNER           (energy and hand at each corner of the results table)
signoff sim tests/cases/energy_parts.toml energy_parts --corner tt   (the parts of the energy's difference)
build/venv/bin/python -m pytest -q tests/test_dynamics.py tests/test_hand.py tests/test_settling_case.py tests/test_energy.py
```

The per-corner figures are in build/signoff/cdac7/spec/BENCH/CORNER/ after a run. The hand figure at tt_1v98 was computed with hand.pedestal from the switch_lvt edges of that corner.
