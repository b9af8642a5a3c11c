# Design review table

The findings DR1 to DR12 come from the design review of the cdac7 plan, and the cases of the second review from the review that followed it. Each row names the test or signoff item that covers the finding. A row that says "not covered yet" names the part that will cover it, and that part is listed in signoff/pending.

Built so far: the unit capacitor, the guard rings, the drawn nfet_01v8 and pfet_01v8, the sampling switch (tgate) and the bottom-plate driver (bpdrv), with nine cells clean in signoff's drc, lvs and pex, the switch bench described in the sampling switch document (doc/switch.md), the behavioural model with its thesis study (doc/thesis_study.md), and the sizing code (doc/sizing.md).

## Findings of the design review

| Finding | Subject | Covered by |
| --- | --- | --- |
| DR1 | the worst CI corner for the switch is tt_1v62, and ss at 0 C is worse still | partly: the sizing code (shimtile/sizing.py) reads the peak on-resistance of the extracted tgate_w10 at every CI corner and finds tt_1v62 the worst (5.3 kOhm, against 3.7 kOhm at ss_1v62 and 27 kOhm at ss, 1.62 V, 0 C), and tests/test_sizing.py picks the worst of unequal resistances in both orders. Not covered yet: the tracking bench at tt_1v62 and ss_1v62 on the block (cdac7:spec:tracking), the halved-gate fault (fault:halved_gate) and the crossing run on the block (crossings:ss_1v62_0c) |
| DR2 | tracking and pedestal conflict by a product that width cannot change | partly: the sizing prints the product of pedestal and time constant of the extracted switch at every CI corner and at the crossings ss, 1.62 V, 0 C and ff at 85 C, with its reserve against 0.5 LSB times the switch's share of the budget, and tests/test_sizing.py flags a product just past 11.4 mV ns and passes one just under. Not covered yet: tracking and pedestal on the block at every CI corner (cdac7:spec:tracking, cdac7:spec:pedestal) |
| DR3 | the drivers are in series with the array during tracking | partly: the sizing budgets the switch and driver time constants together against 1.80 ns and gives the drivers more of it where the switch would cost more area. Not covered yet: the tracking bench with ideal sources and with the drivers (bench:tracking) |
| DR4 | each driver drives its whole bit | partly: the sizing sizes each driver on its whole bit capacitance with a bottom-plate allowance and one time constant for every bit, from the measured output resistance of bpdrv_large. Not covered yet: settling at ss_1v62 in both directions (cdac7:spec:settling) |
| DR5 | the 63 to 64 step hides slow drivers | not covered yet: settle_error_lsb over six steps and a quarter-width driver case (bench:settling) |
| DR6 | end codes and the top-plate parasitic break a naive DNL | partly: the behavioural model takes transitions from the scheme's own code mapping, DNL over codes 1 to 126 with LSB = (T127 - T1) / 126, INL against the line through T1 and T127, and the MSB figure from the worse of codes 63 and 64. tests/test_model.py holds the cases of the finding: ideal weights, alpha = 0.9 and 0.8, an MSB error of 0.50 LSB that passes and of 0.51 LSB that fails on code 64 and not 63, the dropped unit (-1 on codes 64 and 65), unequal errors in both orders, and garbled weight lists. Not covered yet: the transitions bench, which divides by the mean step of its own run (bench:transitions) |
| DR7 | faults that change a device count or size fail LVS first | not covered yet: the dropped-unit and halved-gate patches, which edit generator and schematic together (fault:dropped_msb_unit, fault:halved_gate) |
| DR8 | a swap of two mirrored units changes nothing | not covered yet: the swap of units at non-mirrored sites and its layoutcheck case (fault:swapped_units, part:layoutcheck) |
| DR9 | shared met3 plates break the point symmetry | not covered yet: one uniform pitch in the placer and a compressed-pair case in layoutcheck (part:placer, part:layoutcheck) |
| DR10 | the area row sets the unit size, and met3 straps would double the block | partly: tech.py carries capm.11 at Magic's 1.34 um and capm.2b at 1.2 um, and the sizing sweep draws the array at one pitch of W + 1.48 um over one drawn strip of switch and drivers, resized at every point. The least block that meets 0.40 in the sweep has a 5.5 um unit, not the 3.75 um of the finding, because the drawn strip of switch and drivers is wider and taller than the finding assumed (doc/sizing.md). Not covered yet: cap_area_ratio on the built GDS (cdac7:spec:cap_area) |
| DR11 | the pedestal depends on the edge at the sample port | partly: the tgate buffers sample and drives both gates and both dummies from equal final stages, and the switch bench measures a hold skew of 10.6 ps at ss_1v62 and 4.8 ps at ff_1v98 on tgate_w10, and on the sized tgate_cdac7 16.7 and 8.7 ps with ng edges of 87 and 50 ps, within both targets. Still open: on tgate_w10 the ng edge is 118 ps at ss_1v62, and the hold skew is 36 ps at ss, 1.62 V, 0 C; tgate_cdac7 is not run at that crossing. Not covered yet: the pedestal bench at fall times of 20 ps and 1 ns (bench:pedestal) |
| DR12 | the energy figure and its hand figure can differ by 2 | partly: the sizing's hand count is tested on a two-bit array worked by hand, and over 16 inputs on cdac7 it gives 36.86 Cu vref^2 with the return to the tracking state, beside the 36.8 of the finding. Not covered yet: energy_pj against hand_pj (bench:energy) |

## Cases of the second review

The second review read the plan and raised three cases. Each was run as a short study on ideal arrays with the kit's models (benches/studies/review2, `python3 benches/studies/review2/run.py`), and each held for the plan.

| Case | Subject | Result | Status |
| --- | --- | --- | --- |
| 1 | neither planned switch meets tracking and pedestal at ss, 1.62 V, 0 C | Holds. With the bodies at the rails, tracking needs about 190 um on 2 pF and the pedestal at vin = 0.2 V allows about 150 um. Tying the bodies to vin needs an isolated pwell over a deep nwell under the nfet, which the plan does not draw. An lvt gate (nfet_01v8_lvt at 0.15 um, pfet_01v8_lvt at 0.35 um) of 18 um met both rows with margin in the study. The sizing's product of pedestal and time constant at the same crossing, from the drawn tgate_w10 with its own buffer on 0.5 pF, is 7.26 of 8.18 mV ns, which would leave a width that meets both. The two disagree in gate drive and load, and the case stays open until the block runs at the crossing. | still open, listed as crossings:ss_1v62_0c; the switch of the block is chosen by the sizing code (part:sizing) |
| 2 | the tracking figure misses the charge still missing on the bottom plates | Holds. With 1 ns in the switch and 1 ns in the driver, top minus vin reads 0.43 LSB at 10 ns while the held sample is 0.86 LSB wrong. The tracking bench must open the switch after 10 ns and after long tracking at the same input, and report the larger of the held difference and top minus vin. | not built yet, the rule stands in bench:tracking |
| 3 | sf and fs are never simulated | Holds for the plan, which names only tt, ss and ff. For the plain 40 um gate on an ideal array the skewed corners stay inside the span of ss and ff, with every pedestal under 0.19 LSB. Settling and tracking at sf and fs need the block. | not built yet, listed as crossings:sf_fs |
