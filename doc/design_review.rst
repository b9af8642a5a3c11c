Design review table
===================

The findings DR1 to DR22 come from the design review of the cdac7 plan, from its review of the changed plan and from its review of the plan for Release 2's closure and Release 3. The cases of the second review come from the review that followed the first. Each row names the test or signoff item that covers the finding. A row that says "not covered yet" names the part or row of signoff/pending, or the work, that will cover it.

Built so far: the unit capacitor, the guard rings, the drawn nfet_01v8 and pfet_01v8 and their low-threshold forms, the sampling switch (tgate, plain and low-threshold), the bottom-plate driver (bpdrv), the strip of switch and drivers (cdac7_strip), the common-centroid placer, the grid router and the capacitor array carray7 at two unit sizes with its layout check (doc/array.md), the unit cell with its own inverter (unitinv) and the array drawn on it (carray7d) at 3.5 and 4.3 um, the block cdac7, with 27 cells clean in signoff's drc, lvs and pex, the linearity bench (doc/linearity.md), the dynamic benches (doc/dynamics.md), the switch bench described in the sampling switch document (doc/switch.md), the behavioural model with its thesis study (doc/thesis_study.md), and the sizing code (doc/sizing.md).

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Finding
     - Subject
     - Covered by
   * - DR1
     - the worst CI corner for the switch is tt_1v62, and ss at 0 C is worse still
     - Partly. For the plain tgate_w10 the switch bench finds tt_1v62 the slowest CI corner (5.3 kOhm, against 3.7 kOhm at ss_1v62 and 27 kOhm at ss, 1.62 V, 0 C, doc/switch.md). The block's switch is now the low-threshold gate with a 0.5 um pfet, sized from the switch study's tracking decks at ss, 1.62 V, 0 C, a corner of the locked specification (shimtile/sizing.py, doc/switch.md). Every pick of a largest or least figure in the sizing goes through one function, which tests/test_sizing.py holds on unequal figures in both orders and on a missing or garbled figure. In the last whole signoff run the tracking row reads from 0.0002 LSB to 0.223 LSB over the 14 corners, the worst at ss_1v62_0c (doc/dynamics.md). The planted fault halved_gate reads 1.98 LSB there and is caught by spec:tracking (signoff run --only faults).
   * - DR2
     - tracking and pedestal conflict by a product that width cannot change
     - Partly. The sizing judges every corner at the drawn switch width with its own time constant, from its own on-resistance and passives, and prints the pedestal in LSB and the product's reserve at every CI corner and at the crossings. tests/test_sizing.py holds a product just past the limit, a pedestal just past 0.5 LSB at its own corner, and two corners in which the fast one binds, in both orders. With the plain gate no width tracked at tt_1v62 and held the pedestal at tt_1v98 and ff_1v98. With the low-threshold gate the sized switch holds at most 0.30 LSB, at ff_1v98 (doc/sizing.md). On the block tracking holds at every corner. With half-size dummies the pedestal missed at tt_1v98 (0.61 LSB) and ff_1v98 (0.83 LSB), so the sizing's scaling of the product from tgate_lvt_w10 reads low. The strip now draws the nfet dummy at 0.35 of the switch, and the pedestal holds at every corner and crossing (doc/dynamics.md, doc/crossings.md).
   * - DR3
     - the drivers are in series with the array during tracking
     - Partly. The sizing budgets the switch and driver time constants together against 1.80 ns and gives the drivers more of it where the switch would cost more area. The bench tracking_tau measures the drivers' share of tracking at tt_1v62 as 0.173 ns against 0.149 ns by hand, and tests/test_dynamics.py holds the two within 20% (doc/dynamics.md).
   * - DR4
     - each driver drives its whole bit
     - Partly. The sizing sizes each driver on its whole bit capacitance with a bottom-plate allowance and one time constant for every bit, from the measured output resistance of bpdrv_large, whose pull-down tests/test_hand.py compares with a hand figure. The settling bench holds 0 to 64 and 64 to 0 within 0.0001 LSB at ss_1v62 (doc/dynamics.md). The hand time constant of each driver is not compared with a simulated one.
   * - DR5
     - the 63 to 64 step hides slow drivers
     - Partly. settle_error_lsb is the worst of the six steps through the block's drivers, under 0.0001 LSB at every corner. tests/test_settling_case.py runs the block with every driver at a quarter of its width: it fails the figure, but 63 to 64 fails too (3.25 LSB), because the quartered drivers stop at the least finger and are no longer of one time constant; that half stays an expected failure. The half-scale residual is not compared with 64 exp(-5 ns / tau) (doc/dynamics.md).
   * - DR6
     - end codes and the top-plate parasitic break a naive DNL
     - Partly. The behavioural model takes transitions from the scheme's own code mapping, DNL over codes 1 to 126 with LSB = (T127 - T1) / 126, INL against the line through T1 and T127, and the MSB figure from the worse of codes 63 and 64. tests/test_model.py holds the cases of the finding: ideal weights, alpha = 0.9 and 0.8, an MSB error of 0.50 LSB that passes and of 0.51 LSB that fails on code 64 and not 63, the dropped unit (-1 on codes 64 and 65), unequal errors in both orders, and garbled weight lists. tests/test_model.py also holds an INL bow of +0.1 LSB at codes 10 to 12 and -0.1 LSB at codes 100 to 102 (0.3 LSB, both signs), one of 0.17 LSB (0.51, which fails), and the MSB figure at exactly 0.5 LSB. The linearity bench measures each bit's weight as charge with the top plate held at vdd / 2, folds the block's held charge against the input into each code edge (design review DR25), and reads at most 0.116 LSB of DNL at every corner, while INL misses at every corner (0.50 to 1.06 LSB, cdac7:spec:inl), mostly through the top plate's charge against voltage. Code edges found at transistor level agree with the model within 0.014 LSB, and 40 mismatch samples all pass the MSB figure (doc/linearity.md). The transitions bench divides each step by the mean step of its own run and reads at most 0.112 LSB (doc/dynamics.md).
   * - DR7
     - faults that change a device count or size fail LVS first
     - Partly. The patches dropped_msb_unit and halved_gate edit the generators and the schematics together. The dropped_msb_unit copy stays clean in DRC and LVS, and spec:dnl catches it at 1 LSB with the charge method (doc/linearity.md). The halved_gate patch halves the switch and its dummies in the drawn point of cells/sizing.json and in the committed schematic, keeping the finger count and raising the buffer's driver ratio so that the final inverters keep their size; the copy stays clean in DRC and LVS, and spec:tracking catches it at 1.98 LSB at ss_1v62_0c (signoff run --only faults).
   * - DR8
     - a swap of two mirrored units changes nothing
     - Covered on the array. tests/test_layoutcheck.py swaps a bit-2 unit at p with a bit-6 unit at q, q not -p, and reads the hand figure (q - p) / 2. The planted fault swapped_units (tests/faults/swapped_units.patch) does the same on carray7 after the placer's checks, and spec:carray7_4p3_centroid catches it at 4.18 um. On the block spec:centroid reads 0 um. On carray7d, whose units share no plate metal, the layout check groups each unit by the net at its inverter's gate, tests/test_layoutcheck.py reads (q - p) / 2 for a swap of two units' control connections, and the planted fault swapped_controls (tests/faults/swapped_controls.patch) trades the control lines of the bit-2 unit at (0, 2) and the MSB unit at (1, 3), for spec:carray7d_4p3_centroid to catch at the hand figure of 4.18 um.
   * - DR9
     - shared met3 plates break the point symmetry
     - Covered on the array. Every site of carray7 has one pitch, and tests/test_layoutcheck.py reads about 0.32 um for one shared pair at W = 4 um. carray7_4p3 and carray7_2p5 read 0 um (spec:carray7_4p3_centroid, spec:carray7_2p5_centroid). On the block spec:centroid reads 0 um.
   * - DR10
     - the area row sets the unit size, and met3 straps would double the block
     - Partly. tech.py carries capm.11 at Magic's 1.34 um and capm.2b at 1.2 um. The arrays carray7_4p3 and carray7_2p5 have no met3 straps, and their area ratios equal the hand count (doc/array.md). The sizing sweep draws carray7 and the strip of switch and drivers at every unit size and every point of the switch study with their own generators, and places them as the block is placed (shimtile/floorplan.py). With the 0.5 um switch the least block that meets 0.40 has a 5.6 um unit and a ratio of 0.4021, and the 5.55 um unit reaches 0.3985 (doc/sizing.md). tests/test_sizing.py passes over a point at 0.399 in both orders. On the built block layoutcheck reads a cap_area_ratio of 0.4021, and the row cap_area holds.
   * - DR11
     - the pedestal depends on the edge at the sample port
     - Partly. The tgate buffers sample and drives both gates and both dummies from matched final stages, scaled to the gate load of the 0.5 um switch. The pedestal bench on the block at fall times of 20 ps and 1 ns differs by 0.097 LSB at ff_1v98, under the 0.1 LSB of the finding, and by 0.1002 LSB at sf_1v98_0c, just above it. tests/test_design_review.py holds ff_1v98 to 0.1 LSB and keeps sf_1v98_0c as a strict expected failure.
   * - DR12
     - the energy figure and its hand figure can differ by 2
     - Partly. The hand count is tested on a two-bit array worked by hand, in the sizing's order (a rejected bit returns to vss in a step of its own, 36.86 Cu vref^2 over 16 inputs on cdac7 with the return to the tracking state, beside the 36.8 of the finding) and in the energy bench's order (a rejected bit returns in the step that tries the next bit, 42.21 Cu vref^2 over the bench's 8 inputs). Counted in the bench's own order, the energy bench reads 1.20 to 1.26 times hand_pj at every corner, 1.226 at tt. tests/test_energy.py holds the tt ratio between 1.0 and 1.6, and the 15% of the finding is a strict expected failure. The gap is separated in doc/dynamics.md: the plates' parasitics to the rails, to the top plate and middle nodes, and to each other, the drivers' own capacitance and their crowbar current, with 7% of it not separated.
   * - DR13
     - bit wiring over a met3 top-node sheet breaks the MSB transition after extraction
     - The sheet is not drawn. The bench array on the extracted carray7_4p3 reads every bit 3.9 to 5.7% above its drawn capacitance, bits 6 to 3 within 0.2% of each other (doc/array.md), and tests/test_array.py holds each bit within 1.0 to 1.1 times its drawn capacitance. The block's own weights agree with those of the bare array within 0.3% on every bit, and the linearity rows hold at every corner (doc/linearity.md).
   * - DR14
     - series units on met3 islands cannot sit at mirror sites of each other
     - Withdrawn with the sheet. Every site has its own plate, and layoutcheck's centroid figure reads 0 um on both built arrays (spec:carray7_4p3_centroid, spec:carray7_2p5_centroid). On the block spec:centroid reads 0 um.
   * - DR15
     - the unit-size estimate of the sheet plan did not meet the area row
     - Partly. The sweep draws the array and the strip with the project's generators at every point, and tests/test_sizing.py compares the swept strip with the built cdac7_strip and the swept block with carray7_cdac7 and cdac7_strip placed, each within 1%. On the built block cap_area reads 0.4021, equal to the sweep's figure.
   * - DR16
     - the low-threshold pfet is 0.35 um long, so the gate loads of the buffer are unequal
     - Covered on the switch and on the block. The pg path's inverters are drawn at the ratio of the gate loads on pg and ng, 1.31 for tgate_lvt_w10 and 1.53 for the block's 0.5 um switch, and the switch_lvt bench on the extracted tgate_lvt_w10 reads a hold skew under 15 ps and gate edges under 75 ps at every corner and crossing (doc/switch.md). On the block the pedestal row holds at every corner, 0.302 LSB at worst at ss_1v62_0c.
   * - DR17
     - a schematic with the top plate on c1 fails LVS
     - Partly. Every unit cell's schematic puts the capm plate on c0, and signoff's lvs passes on unitcap_1x1, unitcap_3p75x3p75, unitcap_4x4, ringcap_4x4, wellcap_4x4 and unitcap_cdac7, and on the arrays carray7_4p3 and carray7_2p5, whose schematics put the capm plate on c0 for every unit, the series units included.
   * - DR18
     - the tracking bench's seven inputs can miss the worst input
     - Covered. The switch study sizes the width from tracking decks with inputs every 2% of vdd at ss, 1.62 V, 0 C (doc/switch.md), and the CI tracking bench adds each corner's peak-resistance input, found by a ramp in the same deck, to its fixed points. On the block with the 0.5 um switch the dense form (`--at dense=1`) reads 0.2227 LSB at 60% of vdd and the CI form 0.2234 LSB at 59% at ss_1v62_0c, and tests/test_dynamics.py holds the two within 0.05 LSB. The planted fault halved_gate halves the switch and its dummies and is caught by spec:tracking.
   * - DR19
     - the droop and the on-resistance depend on finger width
     - Partly. The switch study measures every length and finger width on single-finger devices as Magic extracts them, and its table judges every point against tracking, pedestal and droop (doc/switch.md). The hold_droop bench runs on the extracted block at every corner. With the 0.5 um pfet in 10 um fingers the row misses at fs_1v98_85c (1.07 LSB) and ff_1v98_85c (0.53 LSB) and is listed in signoff/pending (cdac7:spec:hold_droop), since the only study points that meet it, a 1.0 um pfet, hold cap_area to 0.33 at most. The inverter of each unit cell of carray7d (unitinv) is one single-finger nfet_01v8 and one single-finger pfet_01v8, and its schematic and the bit buffers' write one instance per finger with no nf=, so the extracted and the drawn devices bin alike.
   * - DR20
     - a Verilog-A model with one pedestal, one resistance and an event hold cannot match the block
     - Not covered yet (views:veriloga). A test that compiles the model and shows that it holds a sampled value, and a comparison of the model with the extracted block at every corner, will cover it when the model is written.
   * - DR21
     - a LEF that obstructs only drawn metal leaves the top node open to the next level's wiring
     - Not covered yet (views:lef). A test that the LEF's obstructions on met4 and met5 cover the array outline and the top wire, and signoff's lef check, will cover it when the LEF is written.
   * - DR22
     - the block size quoted for the new floor plan needs an edge 4.7 um tall
     - Not covered yet. The sizing sweep of the rebuilt block, which draws the unit cells with their inverters and the edge with the switch at every point, will cover it with its table in doc/sizing.md and with cap_area and the area figure on the built block.

Cases of the second review
--------------------------

The second review read the plan and raised three cases. Each was run as a short study on ideal arrays with the kit's models (benches/studies/review2, ``python3 benches/studies/review2/run.py``), and each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 24 50 20

   * - Case
     - Subject
     - Result
     - Status
   * - 1
     - neither planned switch meets tracking and pedestal at ss, 1.62 V, 0 C
     - Holds. With the bodies at the rails, tracking needs about 190 um on 2 pF and the pedestal at vin = 0.2 V allows about 150 um. Tying the bodies to vin needs an isolated pwell over a deep nwell under the nfet, which the plan does not draw. An lvt gate (nfet_01v8_lvt at 0.15 um, pfet_01v8_lvt at 0.35 um) of 18 um met both rows with margin in the study.
     - closed: the block uses the low-threshold gate, and ss, 1.62 V, 0 C is a corner of signoff/cdac7.toml, where every row holds (doc/crossings.md)
   * - 2
     - the tracking figure misses the charge still missing on the bottom plates
     - Holds. With 1 ns in the switch and 1 ns in the driver, top minus vin reads 0.43 LSB at 10 ns while the held sample is 0.86 LSB wrong. The tracking bench must open the switch after 10 ns and after long tracking at the same input, and report the larger of the held difference and top minus vin.
     - built: the tracking bench opens the switch after 10 ns and after long tracking, and reports the larger of the two differences (doc/dynamics.md)
   * - 3
     - sf and fs are never simulated
     - Holds for the plan, which names only tt, ss and ff. For the plain 40 um gate on an ideal array the skewed corners stay inside the span of ss and ff, with every pedestal under 0.19 LSB. Settling and tracking at sf and fs need the block.
     - closed: sf and fs at both supplies and both temperatures were run on the block, and the four at 1.98 V, where the pedestal missed before the nfet dummy was made smaller, are corners of signoff/cdac7.toml (doc/crossings.md)
