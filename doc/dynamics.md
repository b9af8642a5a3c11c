# Dynamics

The dynamic rows of cdac7 are judged on the extracted block, through its own switch, buffer and drivers, at every corner of the limits. Each bench is an ngspice deck or command in benches/ that drives the block's ports alone: `sample`, `vin` and d6 to d0, with vref tied to vdd. One LSB is vdd / 128 unless a row says otherwise.

| Bench | Row | What it does |
| --- | --- | --- |
| transitions | dnl_transitions | tracks vdd / 2, opens the switch and applies the words 0, 127, 31, 32, 63, 64, 95 and 96 for 6 ns each; each step at 31 to 32, 63 to 64 and 95 to 96 is divided by the mean step (word 127 minus word 0, over 127) of the same run |
| settling | settling | from vin = 0.62 vdd, where every word below keeps the top plate between 0.1 and 0.9 of vref, applies 63, 64, 63, 0, 64, 0, 64, 96, 64 and 32 for 25 ns each, and reads the top plate 5 ns after the steps 63 to 64, 64 to 63, 0 to 64, 64 to 0, 64 to 96 and 64 to 32 against its value 24.5 ns after them |
| tracking | tracking | at seven inputs from 2 to 98 % of vdd, tracks for 10 ns from the far rail and opens the switch, then does the same at a settled input; the figure is the larger of the held difference and |top - vin| at 10 ns (second review, case 2) |
| pedestal | pedestal | at eleven inputs from 2 to 98 % of vdd, held minus tracked top plate at a fall time of 20 ps on `sample`, and again at 1 ns; the figure is the worst of both, and edge_difference_lsb the largest difference between them (design review DR11) |
| energy | switch_energy, switch_energy_hand | at eight inputs, one conversion of the scheme from the start of one tracking phase to the next, with the trial words of the behavioural model; the charge drawn from vref times vref, and the hand count of design review DR12 from the drawn units at the corner's passives |

The words of transitions.sp and settling.sp are written by benches/words.py, whose command each deck names.

## Results

| Corner | dnl_transitions (LSB) | settling (LSB) | tracking (LSB) | pedestal (LSB) | edge difference (LSB) | energy (pJ) | hand (pJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.099 | 0.0001 | 0.0002 | 0.153 | 0.064 | 10.92 | 7.77 |
| tt_1v62 | 0.100 | 0.0000 | 0.0005 | 0.232 | 0.027 | 8.85 | 6.30 |
| tt_1v98 | 0.099 | 0.0000 | 0.0049 | 0.211 | 0.097 | 13.21 | 9.40 |
| ss_1v62 | 0.088 | 0.0001 | 0.0008 | 0.166 | 0.026 | 9.96 | 7.26 |
| ss_1v98 | 0.087 | 0.0001 | 0.0064 | 0.123 | 0.070 | 14.87 | 10.84 |
| ff_1v62 | 0.113 | 0.0000 | 0.0004 | 0.250 | 0.057 | 7.83 | 5.42 |
| ff_1v98 | 0.112 | 0.0001 | 0.0049 | 0.378 | 0.128 | 11.70 | 8.09 |

Every row holds at every corner. The crossings that CI keeps as corners of signoff/cdac7.toml, and those run once, are in doc/crossings.md. Every measured step at 31 to 32, 63 to 64 and 95 to 96 reads 9 to 11% below the mean step, because the mean step includes the end words 0 and 127, which take the top plate to 0.04 and 0.95 of vref, and the top plate's capacitance is not constant over that range. The cause was not analysed further. The drivers, sized for 0.25 ns (doc/sizing.md), settle every step to within 0.0001 LSB in 5 ns.

The pedestal is set by the dummies. With half-size dummies on both devices, as in tgate_lvt_w10, the block missed the row at tt_1v98 (0.61 LSB) and ff_1v98 (0.83 LSB), both at vin = 2% of vdd with the 1 ns edge. The pedestal was positive over the whole range and largest near vss, where the nfet and its dummy set it, so the nfet dummy took back more charge than the switch left on the top plate. The sizing's figure for that switch, the product of pedestal and time constant of tgate_lvt_w10 on 0.5 pF over the block's time constant, was at most 0.30 LSB, so that scaling reads low by up to 2.8 times. The strip now draws the nfet dummy at 0.35 of the switch width and keeps the pfet dummy at 0.5. Of the shares tried on the block at ff_1v98, tt_1v98 and ss_1v62, 0.4 / 0.5 left 0.52 LSB at ff_1v98, 0.35 / 0.6 drove ss_1v62 to -0.50 LSB near vdd, 0.4 / 0.55 left 0.51 LSB at ff_1v98, and 0.35 / 0.5 gave 0.38, 0.21 and 0.17 LSB. The trial shares were run on copies of the project with the two shares changed in shimtile/cells/strip.py and cells/cdac7_strip_spice.py, by `signoff sim signoff/cdac7.toml pedestal --corner CORNER`. The buffer keeps the balance of equal half-size dummies, with which it was measured.

The 1 ns edge on `sample` still raises the pedestal by 0.128 LSB at ff_1v98, above the 0.1 LSB of DR11, and by at most 0.097 LSB at the other corners. The slow edge reaches the pass-gate path to ng and the inverter path to pg differently, and the miss is open.

The energy reads 1.37 to 1.45 times the hand count at every corner, against the 15% that DR12 expects at tt. The hand count takes only the charge into the plates on vref. The bench also draws the charge of the drivers' own output nodes, the plates' parasitic capacitance to the substrate and the wiring, and the current that flows through each output stage while it switches; these parts were not separated, and the miss is open.

## Hand checks

The drivers' share of the tracking time constant (design review DR3) is measured by the bench `tracking_tau` (benches/tracking_tau.sp), which steps vin by 10 mV at vdd / 2 into the block and into carray7_cdac7 with cdac7_strip beside it, whose bottom plates are held by ideal sources. At tt_1v62 the block tracks with 0.443 ns and the ideal-source copy with 0.270 ns, so the drivers add 0.173 ns. By hand each plate held through its driver adds R C times its share C / Ctotal of the top plate, with R from the output stages' widths and the resistance per um of bpdrv_large at tt_1v62 (cells/sizing_measured.json) and C from the drawn units with 10% of 64 Cu on the top plate, which gives 0.153 ns. The two agree within 13%, and tests/test_dynamics.py holds them within 20%.

The pedestal of the block with half-size dummies was compared with the channel-charge figure of shimtile/hand.py for the low-threshold gate at the drawn width, with the gate edges of tgate_lvt_w10 and a top plate of 4.70 pF. At tt_1v62 the worst input, 10% of vdd, read 0.221 LSB against 0.121 LSB by hand, a ratio of 1.82, and at tt_1v98 the ratio was 2.1 (0.505 against 0.241 LSB at 2%). The hand figure leaves out the wiring that couples ng and pg to the top plate. With the smaller nfet dummy the worst input at tt_1v62 moves to 90% of vdd, where the block reads -0.216 LSB against -0.168 LSB by hand, a ratio of 1.28, and tests/test_hand.py holds that comparison, sign and size, within 0.5 to 2.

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
build/venv/bin/python -m pytest -q tests/test_dynamics.py tests/test_hand.py tests/test_settling_case.py
```

The per-corner figures are in build/signoff/cdac7/spec/BENCH/CORNER/ after a run. The hand figure at tt_1v98 was computed with hand.pedestal from the switch_lvt edges of that corner.
