# Capacitor array

carray7 is the capacitor array of cdac7: 121 unit MIM capacitors (sky130_fd_pr__cap_mim_m3_1) on an 11 x 11 grid of sites, a 9 x 9 core inside a ring of dummy units, all inside a p+ guard ring tied to vss. The core holds the 67 functional units and 14 fill dummies. Every dummy has both plates on vss. The array is built at two unit sizes, carray7_4p3 (W = 4.3 um) and carray7_2p5 (W = 2.5 um), each listed in signoff/cdac7.toml and clean in signoff's drc, lvs and pex.

| Port | Description |
| --- | --- |
| top | top node, on the capm plate of every functional unit and the met4 mesh over them |
| b6 to b1 | bottom plates of bits 6 to 1, one met2 port each on the bottom edge |
| b0 | driven plate of the split LSB |
| vss | dummies, the termination and the guard ring |

## Placement

The placement comes from shimtile/place.py and is the same on every run. Site (0, 0) is the centre and holds bit 1. Every other group sits in point-symmetric pairs, (i, j) and (-i, -j), so every group's centroid lies on the centre. The MSB takes every site with i + j even off column 0 as a checkerboard, and bits 5 to 3 share the remaining core sites. Column 0 holds the series units: the split LSB (b0) beside bit 1 keeps its middle node short, and the termination (t) reaches vss through the fill dummy (f) below it. The ring dummies are marked r. The top row of the table is the top of the layout.

```
 r  r  r  r  r  r  r  r  r  r  r
 r  f  f b6 b5  f b5 b6  f  f  r
 r  f b6 b5 b6  t b6 b5 b6  f  r
 r b6 b4 b6 b4 b2 b4 b6 b4 b6  r
 r b5 b6 b3 b6 b0 b6 b3 b6 b5  r
 r b6 b5 b6 b5 b1 b5 b6 b5 b6  r
 r b5 b6 b3 b6 b0 b6 b3 b6 b5  r
 r b6 b4 b6 b4 b2 b4 b6 b4 b6  r
 r  f b6 b5 b6  t b6 b5 b6  f  r
 r  f  f b6 b5  f b5 b6  f  f  r
 r  r  r  r  r  r  r  r  r  r  r
```

## Drawing and routing

Every site has one pitch, W + 1.48 um across (the 1.2 um plate gap that capm.2b and Magic's capm.11 set, and two capm.3 rims) and W + 1.745 um up, because each met3 plate is widened on its lower side to land a via2 outside its capm (capm.8). The plate drops by that via2 to a met2 track under its own column. The tracks run under the plates, cross the gaps between rows at right angles, and reach one met1 bus per bit under the bottom ring row, from which each bit leaves by one met2 port in a column gap. There are no met3 straps between plates. Off column 0 a column carries at most three bit tracks, and column 0 carries four. carray7_cdac7 places its ports in the gaps right of columns 0 to 4 instead, two to a gap right of columns 1 and 4, so that they stand over the drivers of cdac7_strip in the block.

The top node is the capm plate of each unit, joined by a via3 array to a met4 cover, and the covers are joined into a mesh by arms drawn alike at every site, dummies included. The split LSB is drawn as top, capm of the upper unit, its plate (mid), a short met4 path in the gap beside bit 1 into the capm of the lower unit, and that unit's plate on b0. The termination is top, the upper unit's plate (mid_t) on one met2 track, and the lower unit's capm on vss.

| Cell | Pitch x / y (um) | Bounding box (um) | cap_area_ratio | centroid_error_um | dummy_ring | guard_ring |
| --- | --- | --- | --- | --- | --- | --- |
| carray7_4p3 | 5.78 / 6.045 | 63.73 x 66.645 | 0.5268 | 0 | 1 | 1 |
| carray7_2p5 | 3.98 / 4.245 | 43.93 x 46.88 | 0.3672 | 0 | 1 | 1 |

The layout figures are read by shimtile/layoutcheck.py from each GDS's own connectivity. A unit belongs to a group by the nets of its two plates: bit k has its capm plate on top and its met3 plate on bk, a dummy has both on vss, the split LSB is the pair in series from b0 to top and the termination the pair from vss to top. The split LSB and the termination form one group, as the specification defines the centroid, and each one's own centroid is printed as an information line. When a bit has no units, a group holds other than its own count (2^(k-1) units for bit k, 2 for the split LSB and for the termination), or a unit belongs to no group, as happens when a label is missing, the centroid figure reads inf and a line names the group, while the other figures are still printed. The project's rows in signoff/cdac7.toml (benches layout_array and layout_array_2p5) hold the centroid to 5 nm and the dummy and guard rings to 1. The area ratio of carray7_4p3 equals the hand count of 121 x 4.3^2 um2 over the drawn box, which tests/test_array.py checks. The planted faults swapped_units (a bit-2 unit at (0, 2) traded with an MSB unit at (1, 3)) and deleted_guard_ring are caught by those rows. The swap reads 4.182 um, which is the hand figure (q - p) / 2, half a pitch in x and in y, sqrt(2.89^2 + 3.0225^2) um.

The sizing's floor plan (doc/sizing.md) still assumes a pitch of W + 1.48 um in both directions, while the drawn array is W + 1.745 um up and adds the bit buses below the bottom ring row.

## Weights after extraction

The bench `array` (benches/array.sp) runs on the extracted carray7_4p3 with the top plate floating. It first drives 1 pC into the top plate with every bottom plate held at 0 V and reads the total top-plate capacitance from the step. It then steps each bottom plate by 1 V on its own and reads each bit's capacitance to the top plate as its share of that total. The rest of the total is the top plate's capacitance to vss. The drawn capacitance of a bit is Ca (W + dw)^2 times its unit count, with Ca and dw from the kit's typical MIM parameters, so Cu = 39.61 fF. The split LSB counts as half a unit.

| Bit | Units | Drawn (fF) | Extracted (fF) | Coupling beyond its units (fF) | Extracted / drawn |
| --- | --- | --- | --- | --- | --- |
| 6 | 32 | 1267.4 | 1317.0 | 49.64 | 1.0392 |
| 5 | 16 | 633.7 | 658.3 | 24.64 | 1.0389 |
| 4 | 8 | 316.8 | 329.6 | 12.78 | 1.0403 |
| 3 | 4 | 158.4 | 164.7 | 6.23 | 1.0393 |
| 2 | 2 | 79.2 | 83.7 | 4.50 | 1.0568 |
| 1 | 1 | 39.6 | 41.5 | 1.92 | 1.0484 |
| 0 | 0.5 | 19.8 | 20.8 | 0.96 | 1.0485 |

Every bit reads 3.9 to 5.7% above its drawn capacitance. Bits 6 to 3 agree with each other within 0.2%, because the met4 cover of every unit couples alike to the unit's own met3 rim and only scales the weights (design review DR13). Bit 2 reads 1.7% more than the MSB. Its plates share column 0 with the termination's middle node, and the extracted netlist couples mid_t to b2 by about 2.5 fF. Bits 1 and 0 read about 1% more, and the split LSB's middle-node path runs in the gap beside bit 1, where bit 1's cover has no arm. The total top-plate capacitance is 2655.1 fF and its capacitance to vss is 39.6 fF, 1.56% of 64 Cu, of which the termination is 19.8 fF drawn. tests/test_array.py runs the bench on every test run and holds each bit within 1.0 to 1.1 times its drawn capacitance. The band catches a factor of 2, not one missing MSB unit (3% of the bit), which the linearity rows of the block are for.

## Array on unit cells with their own inverters

carray7d is the same placement drawn on one unit cell at every site, a MIM unit over its own inverter between vref and vss (shimtile/cells/unitinv.py), so that no bottom-plate wire leaves the array and every bit is driven by as many equal inverters as it has units. It is built at 3.5 and 4.3 um (carray7d_3p5, carray7d_4p3), and the unit cell alone at the same sizes (unitinv_3p5, unitinv_4p3). All four are listed in signoff/cdac7.toml and are clean in signoff's drc, lvs and pex.

| Port | Description |
| --- | --- |
| top | top node, on the capm plate of every functional unit and the met4 mesh over them |
| d6 to d0 | bit controls, 1 puts the bit's plates at vref |
| vref | the unit inverters' supply and their nwell |
| vdd | the bit buffers' supply |
| vss | the unit inverters' sources, the dummies and the guard ring |

The unit cell has the site's pitch (4.98 x 5.245 um at 3.5 um, 5.78 x 6.045 um at 4.3 um). Its nfet_01v8 (0.42 / 0.15 um) and pfet_01v8 (0.84 / 0.15 um) are single fingers on one vertical poly gate, drawn under the met3 plate and clear of the gaps, over which the top mesh runs. The drains are joined on li1, and the output rises on met1, via1, a met2 pad and a via2 that lands on the plate's widened lower edge outside capm. The vss and vref rails lie on the site's lower and upper edges with a p+ and an n+ tap under each, and the rows alternate, so every vref rail and its nwell serve two rows and every vss rail two more. The devices, wells and metal below the plate are the same at every site. Only the gate strap (to a control line, or tied to vref) and the output's via2 differ.

| Units | Inverter input | Inverter output | Plates |
| --- | --- | --- | --- |
| bits 6 to 1 | control line ck | on the plate | capm on top |
| split LSB, lower | c0 | on the plate | capm on the middle node mid |
| split LSB, upper | tied to vref | open | capm on top, met3 on mid |
| termination, lower | tied to vref | on the plate, at vss | capm on the middle node mid_t |
| termination, upper | tied to vref | open | capm on top, met3 on mid_t |
| fill and ring dummies | tied to vref | on the plate, at vss | both plates tied to vss |

Each row carries one met2 control line for each bit that has units in it, at most four, under the plates and clear of the band under the met4 arms that cross the gaps at the plate's middle height. A line enters from its bit's met3 trunk left of the array and ends at the gate of the bit's last unit in that row. The trunks run down across the guard ring to a channel of met2 rows, and from there to a buffer for each bit in bit order below the array (one inverter on vdd, d = 1 pulling the line low). Each buffer is sized for a fan-out of 4 on its bit's inverter gates, with its lines counted as gate width at 0.025 um per um (about 0.04 fF per um of line against 1.7 fF per um of gate). The MSB's buffer is 4.46 / 8.92 um in four fingers at 4.3 um. The split LSB's middle node is a met4 path left of column 0 that lands on the upper unit's plate, and the termination's a met4 path right of column 0 from the upper unit's tab, so bit 1 between them reaches the mesh through the upper split unit's tab.

| Cell | Bounding box (um) | cap_area_ratio | centroid_error_um | dummy_ring | guard_ring |
| --- | --- | --- | --- | --- | --- |
| carray7d_3p5 | 61.9 x 75.205 | 0.3184 | 0 | 1 | 1 |
| carray7d_4p3 | 70.7 x 83.855 | 0.3774 | 0 | 1 | 1 |

The bounding box holds the buffers and the channel below the ring, 15.1 um of the height at 4.3 um and 15.25 um at 3.5 um. The units of a bit share no plate metal, so shimtile/layoutcheck.py groups a unit by the net at its inverter's gate: capm on top and the gate on ck is bit k, and a unit whose gate net carries no label joins no group, which makes the centroid figure inf. The rows carray7d_4p3_centroid and carray7d_3p5_centroid (benches layout_carray7d_4p3 and layout_carray7d_3p5) hold the centroid to 5 nm. The planted fault swapped_controls trades the control connections of the bit-2 unit at (0, 2) and the MSB unit at (1, 3), so the lines follow and the copy stays clean in LVS, and the layout check reads 4.182 um for bit 2, the hand figure (q - p) / 2.

The bench `array_d` (benches/array_d.sp) runs on the extracted carray7d_4p3 at tt with the top plate floating, puts 0.5 pC onto it to read its total capacitance (2658.4 fF), and then raises the bit controls one after another from the MSB, each step moving its bit's plates from vss to vref through the buffer and the unit inverters. Each bit's weight is its share of the top plate's step, read as a capacitance. The coupling beyond its units is the extracted capacitance between the bit's control line and top, and the hand figure is the area and edges of the line where no plate shields it, times Magic's met4-to-met2 coefficients (20.33 aF/um2 of overlap, 46.38 and 22.33 aF/um of edge), with the fringe of each edge spread over the 2.29 um from met2 to met4 as 2 / pi times the angle it subtends.

| Bit | Drawn (fF) | Weight (fF) | Weight / drawn | Line to top, extracted (aF) | Hand (aF) |
| --- | --- | --- | --- | --- | --- |
| 6 | 1267.4 | 1315.6 | 1.0380 | 460.0 | 360.8 |
| 5 | 633.7 | 657.25 | 1.0372 | 433.9 | 335.6 |
| 4 | 316.8 | 328.97 | 1.0383 | 178.6 | 138.5 |
| 3 | 158.4 | 164.29 | 1.0371 | 127.3 | 103.9 |
| 2 | 79.2 | 82.413 | 1.0404 | 82.7 | 75.9 |
| 1 | 39.6 | 41.218 | 1.0407 | 39.2 | 37.2 |
| 0 | 19.8 | 20.174 | 1.0189 | 32.6 | 34.7 |

Every bit from 6 to 1 reads 3.7 to 4.1% above its drawn capacitance, so the bits agree with each other within 0.4%, against 1.8% on carray7_4p3. The split LSB reads 0.489 of bit 1. The lines couple 0.03 to 0.46 fF to top, which grows with the rows a line runs in (the MSB's line runs in 9 rows and bit 5's in 7), and is under 0.04% of every bit's weight. At 3.5 um the lines read 34 to 497 aF extracted. Extracted over hand reads 0.94 to 1.29 at 4.3 um and 0.89 to 1.20 at 3.5 um, and tests/test_carray7d.py holds every line at both sizes within 0.8 to 1.45 of its hand figure.

The same run reads each step's delay from its control edge to 10% of the top plate's move, and its rise from 10 to 90%. Every unit's plate is driven by its own inverter of one size, but on a floating top plate each plate's load is its unit in series with the rest of the top plate, so an MSB unit sees about half a unit and a bit-1 unit nearly a whole one, and the rise grows from the MSB down. The schematic (`--schematic`) gives the second figure, without the wiring's capacitance.

| Bit | Delay, extracted (ps) | Rise, extracted (ps) | Rise, schematic (ps) | Extracted / schematic |
| --- | --- | --- | --- | --- |
| 6 | 153 | 324 | 247 | 1.31 |
| 5 | 173 | 378 | 302 | 1.25 |
| 4 | 175 | 416 | 333 | 1.25 |
| 3 | 227 | 449 | 349 | 1.29 |
| 2 | 260 | 476 | 356 | 1.34 |
| 1 | 220 | 466 | 358 | 1.30 |
| 0 | 190 | 173 | 59 | 2.92 |

The split LSB's plate sees half a unit, so its own rise is short, and in the extraction its step follows the fall of its control line, whose trunk and channel row load a buffer of least size. Every step is complete within about 0.7 ns of its edge, against the 5 ns of a bit step.

With a sizing point, `carray7d.draw(layout, w, name, switch=point)` also draws the sampling switch and its buffer at the left end of the buffers' row and runs top to the switch's pfet dummy over the dummy ring on met5, so the cell has the ports of cdac7. Drawn once at 4.3 um with the switch of cells/sizing.json, it was clean in signoff's drc and lvs under a scratch configuration (7,457 um2). It is not a signoff cell yet. With the switch scaled to each plate at the study's width per pF, the row of switch and buffers drawn by the cmos generator stands 29 to 36 um tall (9 um without the switch), and the whole cell reads cap_area 0.27 at 4.3 um and reaches 0.40 only near 6.5 um (12,409 um2), In 2.5 um fingers the same row at 4.3 um (a 39.6 um switch, the study's 14.65 um per pF at 0.5 um in 2.5 um fingers) is 12.3 um tall but 89.0 um wide, against the array's 70.7 um, and the switch grows with the plate, as the square of the unit, where the array grows with the unit, so the rebuilt block needs an edge folded along more than one side or a switch under the array.

## Commands

Every figure above was made from the project's root after `make`:

```
signoff sim signoff/cdac7.toml array --corner tt
build/venv/bin/python -m shimtile.layoutcheck build/gds/carray7_4p3.gds
build/venv/bin/python -m shimtile.layoutcheck build/gds/carray7_2p5.gds
build/venv/bin/python -c "from shimtile import place; print(place.table(place.placement()))"
signoff sim signoff/cdac7.toml array_d --corner tt
signoff sim signoff/cdac7.toml array_d --corner tt --schematic
build/venv/bin/python -m shimtile.layoutcheck build/gds/carray7d_4p3.gds
build/venv/bin/python -m shimtile.layoutcheck build/gds/carray7d_3p5.gds
build/venv/bin/python -m pytest -q tests/test_carray7d.py -k coupling
```

The pitches and boxes are those of the GDS that `make gds` writes, and the extracted capacitances those of build/extracted after `make`. The benches `array` and `array_d` are not specification rows, and `signoff run` does not run them.
