# Dynamics

The dynamic rows of cdac7 are judged on the extracted block, through its own switch, buffer and drivers, at every corner of the limits. Each bench is an ngspice deck or command in benches/ that drives the block's ports alone: `sample`, `vin` and d6 to d0, with vref tied to vdd and vin from an ideal source. One LSB is vdd / 128 unless a row says otherwise.

| Bench | Row | What it does |
| --- | --- | --- |
| transitions | dnl_transitions | tracks vdd / 2, opens the switch and applies the words 0, 127, 31, 32, 63, 64, 95 and 96 for 6 ns each; each step at 31 to 32, 63 to 64 and 95 to 96 is divided by the mean step (word 127 minus word 0, over 127) of the same run; span_lsb is word 127 minus word 0, and a span under 63.5 LSB, which a plate that does not hold its charge gives, makes dnl_lsb read 127 minus the span |
| settling | settling | from vin = 0.62 vdd, where every word below keeps the top plate between 0.1 and 0.9 of vref, applies 63, 64, 63, 0, 64, 0, 64, 96, 64 and 32 for 25 ns each, and reads the top plate 5 ns after the steps 63 to 64, 64 to 63, 0 to 64, 64 to 0, 64 to 96 and 64 to 32 against its value 24.5 ns after them; the plate is also read before each 64 and 32 LSB step (step_X_lsb), and a step that moves it by less than half its size reads its shortfall as the settling error |
| tracking | tracking | at seven inputs from 2 to 98 % of vdd and at the corner's peak-resistance input, found by a ramp of vin in the same deck, tracks for 10 ns from the far rail and opens the switch, then does the same at a settled input; the figure is the larger of the held difference and |top - vin| at 10 ns (second review, case 2); the plate must have left the far rail by half the distance 0.99 ns into the step, and must not follow a 0.1 vdd move of vin after the long run's hold by more than half of it (track_move_lsb_at_P), or the point reads the shortfall or the movement |
| pedestal | pedestal | at eleven inputs from 2 to 98 % of vdd, held minus tracked top plate at a fall time of 20 ps on `sample`, and again at 1 ns; after each hold vin moves by 0.1 vdd toward mid-range and the plate's movement 0.8 ns later (pedestal_move_lsb_at_P) is added to that edge's step; the figure is the worst sum, and edge_difference_lsb the largest difference between the two steps (design review DR11) |
| hold_droop | hold_droop | tracks vdd / 2 with the tracking word, which stays on through the run, opens the switch on a 20 ps edge, moves vin in 100 ps to vdd (and in a second run to vss) 1 ns later, and reads the plate 0.6 ns and 35 ns after the move began; the step is the change from the held value to the first reading, the drift the rest, and droop_lsb the larger total of the two runs; a plate held more than 2 LSB from vdd / 2 reads that offset instead |
| energy | switch_energy, switch_energy_hand | at eight inputs, one conversion of the scheme from the start of one tracking phase to the next, with the trial words of the behavioural model, a rejected bit returning to vss in the step that tries the next bit; the charge drawn from vref times vref, and the hand count of design review DR12 in the same order from the drawn units at the corner's passives |

The words of transitions.sp and settling.sp are written by benches/words.py, whose command each deck names.

## Results

| Corner | dnl_transitions (LSB) | settling (LSB) | tracking (LSB) | pedestal (LSB) | edge difference (LSB) | energy (pJ) | hand (pJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.103 | 0.0000 | 0.0004 | 0.197 | 0.056 | 11.09 | 9.04 |
| tt_1v62 | 0.103 | 0.0000 | 0.0066 | 0.262 | 0.023 | 8.99 | 7.32 |
| tt_1v98 | 0.102 | 0.0000 | 0.0002 | 0.181 | 0.083 | 13.42 | 10.94 |
| ss_1v62 | 0.091 | 0.0000 | 0.0661 | 0.198 | 0.021 | 10.11 | 8.44 |
| ss_1v98 | 0.090 | 0.0001 | 0.0017 | 0.164 | 0.059 | 15.10 | 12.61 |
| ff_1v62 | 0.117 | 0.0000 | 0.0005 | 0.290 | 0.047 | 7.95 | 6.31 |
| ff_1v98 | 0.116 | 0.0000 | 0.0021 | 0.300 | 0.097 | 11.88 | 9.42 |

The figures come from a whole `signoff run signoff/cdac7.toml` of the block with the 0.5 um switch (doc/switch.md, "The block's switch"). Every row in the table holds at every corner. The tracking bench reads each corner's peak-resistance input as well as its seven fixed inputs, and its worst figure over all corners is 0.223 LSB at ss_1v62_0c, at 59% of vdd. There the same bench with the input every 2% of vdd (`signoff sim signoff/cdac7.toml tracking --corner ss_1v62_0c --at dense=1`) reads 0.2227 LSB at 60% of vdd against 0.2234 LSB at 59% in the CI form (both from the runs of tests/test_dynamics.py), and tests/test_dynamics.py holds the two within 0.05 LSB (design review DR18). The pedestal figure includes the plate's movement when vin moves by 0.1 vdd after the hold, about 0.04 LSB at every corner, which is the feedthrough of the open switch and its wiring. The crossings that CI keeps as corners of signoff/cdac7.toml, and those run once, are in doc/crossings.md. Every measured step at 31 to 32, 63 to 64 and 95 to 96 reads 9 to 11% below the mean step, because the mean step includes the end words 0 and 127, which take the top plate to 0.04 and 0.95 of vref, and the top plate's capacitance is not constant over that range. The drivers, sized for 0.25 ns (doc/sizing.md), settle every step to within 0.0001 LSB in 5 ns.

The pedestal is set by the dummies. With the shares that the switch study chose on ideal gate ramps (0.43 and 0.44 of the switch width) the block missed the row at ff_1v98 (0.643 LSB), ff_1v98_85c (0.630 LSB) and fs_1v98_85c (0.528 LSB), each near vdd with the 1 ns edge. The shares were set again on the extracted block with benches/studies/switch/dummies.py, and the block draws 0.35 and 0.50, whose worst pedestal over the corners is 0.302 LSB at ss_1v62_0c. The buffer stays sized on the study's shares, with which those runs were made.

The 1 ns edge on `sample` raises the pedestal by 0.097 LSB at ff_1v98 and by 0.1002 LSB at the CI corner sf_1v98_0c, just above the 0.1 LSB of DR11. The slow edge reaches the pass-gate path to ng and the inverter path to pg differently, and the miss at sf_1v98_0c is open.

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

The table was made on the block of Release 2 (the 0.35 um switch and 5.55 um units, 10.919 pJ at tt). On the present block the energy at tt is 11.089 pJ against a hand count of 9.043 pJ, and its parts were not tabulated again; tests/test_energy.py runs them on it. The difference on the block of Release 2 is 2.033 pJ. The coupling between plates is its largest part, because in nearly every step of the bench's order one plate falls while another rises, which charges the capacitance between them through 2 vref. Counted by hand on every capacitor of the extracted array, the energy is 10.58 pJ, and the bench reads 3.2% above that. The drivers add 0.20 pJ, almost all of it their own capacitance, since the loaded output stages switch with little current through both devices. On the stand-in block with a 100 uA path through bit 0's rails (tests/cases/energy_crowbar_stub.spice), the crowbar figure agrees with that current over the time d0 is high within 1%.

The rest, 0.142 pJ, was not separated. The hand count steps from one settled state to the next, while in the block the plates leave and take their rails through the drivers as the top plate moves, and a plate that is still on vref while the top plate moves draws or returns charge that the count does not hold. For this reason the stand-in blocks of the tests take each plate off its rail before it takes the other, and close the sampling switch last. The order of the edges in the block was not measured.

tests/test_energy.py runs the bench and the parts at tt through signoff sim, in about a minute each. It holds the energy between 1.0 and 1.6 times the hand count, every part above zero and the rest within 10% of the difference, and keeps DR12's 15% as an expected failure.

## Hold droop

The hold_droop row bounds the top plate's change while the converter decides and vin keeps moving. The bench (benches/hold_droop.sp) was run at every corner of signoff/cdac7.toml with `signoff sim signoff/cdac7.toml hold_droop --corner CORNER`. All figures are in LSB, and the run to vss gives the step and drift with a minus sign.

| Corner | droop_lsb | step to vdd | drift to vdd | step to vss | drift to vss |
| --- | --- | --- | --- | --- | --- |
| tt | 0.179 | 0.178 | 0.001 | -0.175 | -0.000 |
| tt_1v62 | 0.180 | 0.179 | 0.001 | -0.175 | -0.000 |
| tt_1v98 | 0.178 | 0.177 | 0.001 | -0.175 | -0.000 |
| ss_1v62 | 0.161 | 0.157 | 0.004 | -0.152 | -0.000 |
| ss_1v98 | 0.160 | 0.156 | 0.004 | -0.152 | -0.001 |
| ff_1v62 | 0.205 | 0.204 | 0.002 | -0.199 | -0.000 |
| ff_1v98 | 0.204 | 0.202 | 0.002 | -0.199 | -0.000 |
| ss_1v62_0c | 0.159 | 0.160 | -0.000 | -0.158 | 0.000 |
| ff_1v98_85c | 0.534 | 0.203 | 0.331 | -0.189 | -0.020 |
| fs_1v98_85c | 1.070 | 0.185 | 0.885 | -0.172 | -0.001 |
| ff_1v98_highpass | 0.158 | 0.156 | 0.001 | -0.154 | -0.000 |
| sf_1v98_0c | 0.180 | 0.180 | -0.000 | -0.178 | 0.000 |
| sf_1v98_85c | 0.179 | 0.178 | 0.001 | -0.169 | -0.008 |
| fs_1v98_0c | 0.187 | 0.177 | 0.010 | -0.176 | 0.000 |

The row misses at two corners and is listed in signoff/pending (cdac7:spec:hold_droop). The step is the feedthrough of the wiring: the extraction holds 13.33 fF between vin and top, mostly in the comb of the switch's drains, and 13.33 fF times vdd / 2 over the top plate's 4,188 fF at ff_1v98 gives 0.204 LSB by hand against 0.202 LSB simulated. The drift is the subthreshold current of the off pfet_01v8_lvt when vin is at vdd: one 9.845 um finger of 0.5 um with gate and source at vdd and drain at vdd / 2 draws 0.275 uA at fs_1v98_85c, and seven fingers over the 34.4 ns after the step on 4,800 fF give 0.891 LSB by hand against 0.885 simulated. tests/test_hold_droop.py holds the step within 0.8 to 1.25 and the drift within 0.7 to 1.2 of their hand figures. The switch's length and the reasons it stops at 0.5 um are in doc/switch.md ("The block's switch"). With the 0.35 um switch of Release 2 the same bench read 9.49 LSB at fs_1v98_85c and 5.27 at ff_1v98_85c.

## Hand checks

The drivers' share of the tracking time constant (design review DR3) is measured by the bench `tracking_tau` (benches/tracking_tau.sp), which steps vin by 10 mV at vdd / 2 into the block and into carray7_cdac7 with cdac7_strip beside it, whose bottom plates are held by ideal sources. At tt_1v62 the block with the 0.5 um switch tracks with 0.536 ns and the ideal-source copy with 0.363 ns, so the drivers add 0.173 ns (run of tests/test_dynamics.py). By hand each plate held through its driver adds R C times its share C / Ctotal of the top plate, with R from the output stages' widths and the resistance per um of bpdrv_large at tt_1v62 (cells/sizing_measured.json), C from the drawn units, and Ctotal the extracted top plate of tt_1v62 in the switch study's settings (4.697 pF at 5.55 um units) scaled to the drawn 5.6 um unit, which gives 0.149 ns. The two agree within 16%, and tests/test_dynamics.py holds them within 20%.

The pedestal of the block with half-size dummies was compared with the channel-charge figure of shimtile/hand.py for the low-threshold gate at the drawn width, with the gate edges of tgate_lvt_w10 and a top plate of 4.70 pF. At tt_1v62 the worst input, 10% of vdd, read 0.221 LSB against 0.121 LSB by hand, a ratio of 1.82, and at tt_1v98 the ratio was 2.1 (0.505 against 0.241 LSB at 2%). The hand figure leaves out the wiring that couples ng and pg to the top plate. With the smaller nfet dummy the worst input at tt_1v62 moves to 90% of vdd, where the block reads -0.216 LSB against -0.168 LSB by hand, a ratio of 1.28, and tests/test_hand.py holds that comparison, sign and size, within 0.95 to 1.7.

Design review DR5 expects a block whose drivers are all a quarter of their width to pass 63 to 64 and fail the figure. tests/test_settling_case.py builds that block from tests/cases/quarter_drivers.json in a copy of the project and runs the settling bench at ss_1v62. It fails the figure, but 63 to 64 reads 3.25 LSB and fails as well: at a quarter width the smaller drivers stop at the least finger of 0.42 um, so their time constants are no longer equal and the MSB and bits 5 to 0 no longer cancel. That half of the case is kept as an expected failure. The half-scale residual of DR5 was not compared with 64 exp(-5 ns / tau), because at the drawn sizes it is below the bench's resolution (under 0.0001 LSB) and at a quarter width the drivers are not of one time constant.

## Planted fault

The fault halved_gate (tests/faults/halved_gate.patch) halves the switch and its dummies in the drawn point of cells/sizing.json and in the committed schematic together, keeping the finger count and the buffer's final inverters, so the copy stays clean in DRC and LVS. The switch is sized to track within half of the row at ss, 1.62 V, 0 C, where it is slowest (0.223 LSB), so half of it cannot: spec:tracking reads about 2 LSB at ss_1v62_0c on the copy and catches the fault.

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
