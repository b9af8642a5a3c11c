# Design review table

The findings DR1 to DR12 come from the design review of the cdac7 plan, and the cases of the second review from the review that followed it. Each row names the test or signoff item that covers the finding. A row that says "not covered yet" names the part that will cover it, and that part is listed in signoff/pending.

Built so far: the unit capacitor, the guard rings, the technology rules and the MIM constants read from the kit (tests/test_unitcap.py, tests/test_guardring.py, tests/test_draw.py, tests/test_kit.py), with four cells clean in signoff's drc, lvs and pex.

## Findings of the design review

| Finding | Subject | Covered by |
| --- | --- | --- |
| DR1 | the worst CI corner for the switch is tt_1v62, and ss at 0 C is worse still | not covered yet: the sizing tests with measured resistances (part:sizing), the tracking bench at tt_1v62 and ss_1v62 (cdac7:spec:tracking), the halved-gate fault (fault:halved_gate), and the slow and cold crossing (crossings:*) |
| DR2 | tracking and pedestal conflict by a product that width cannot change | not covered yet: the sizing test of the product against 11.4 mV ns (part:sizing), tracking and pedestal at every CI corner (cdac7:spec:tracking, cdac7:spec:pedestal) |
| DR3 | the drivers are in series with the array during tracking | not covered yet: the tracking bench with ideal sources and with the drivers (bench:tracking), and the joint budget in the sizing code (part:sizing) |
| DR4 | each driver drives its whole bit | not covered yet: settling at ss_1v62 in both directions (cdac7:spec:settling) and the hand tau of each driver (part:sizing) |
| DR5 | the 63 to 64 step hides slow drivers | not covered yet: settle_error_lsb over six steps and a quarter-width driver case (bench:settling) |
| DR6 | end codes and the top-plate parasitic break a naive DNL | not covered yet: the unit cases of the behavioural model (part:model) and the transitions bench (bench:transitions) |
| DR7 | faults that change a device count or size fail LVS first | not covered yet: the dropped-unit and halved-gate patches, which edit generator and schematic together (fault:dropped_msb_unit, fault:halved_gate) |
| DR8 | a swap of two mirrored units changes nothing | not covered yet: the swap of units at non-mirrored sites and its layoutcheck case (fault:swapped_units, part:layoutcheck) |
| DR9 | shared met3 plates break the point symmetry | not covered yet: one uniform pitch in the placer and a compressed-pair case in layoutcheck (part:placer, part:layoutcheck) |
| DR10 | the area row sets the unit size, and met3 straps would double the block | partly: tech.py carries capm.11 at Magic's 1.34 um and capm.2b at 1.2 um, which set the pitch. Not covered yet: the area sweep (part:sizing) and cap_area_ratio on the built GDS (cdac7:spec:cap_area) |
| DR11 | the pedestal depends on the edge at the sample port | not covered yet: the sample buffer in the tgate (part:tgate), its edge and skew figures (bench:switch), and the pedestal bench at two fall times (bench:pedestal) |
| DR12 | the energy figure and its hand figure can differ by 2 | not covered yet: the hand count on a two-bit array (part:sizing) and energy_pj against hand_pj (bench:energy) |
