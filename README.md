# Shimtile

Shimtile is a Python layout library for the SkyWater SKY130 process (sky130A). It draws the matched structures of SAR converters with klayout.db: unit MIM capacitors, common-centroid capacitor arrays with dummies, transmission gates, bottom-plate switch inverters and guard rings. The library is proved on cdac7, a 7-bit charge-redistribution capacitor DAC with its sampling switch, described in the Shimtile architecture and specified by signoff/cdac7.limits.toml.

Every layout is drawn by the project's own generators on the 5 nm grid. No kit PCell or kit cell is read or copied. Each signed-off cell has a schematic in cells/, written apart from the layout.

## Cells

| Cell | Content | Ports |
| --- | --- | --- |
| unitcap_1x1 | one sky130_fd_pr__cap_mim_m3_1, 1 x 1 um, the least plate that capm.1 allows | top, bot |
| unitcap_3p75x3p75 | the same unit at 3.75 x 3.75 um, near the size that the area row is expected to set | top, bot |
| unitcap_4x4 | the same unit at 4 x 4 um | top, bot |
| ringcap_4x4 | a 4 x 4 um unit inside a p+ substrate ring | top, bot, vss |
| wellcap_4x4 | a 4 x 4 um unit over an nwell with its n+ ring, inside a p+ substrate ring | top, bot, vdd, vss |
| tgate_w10 | sampling switch of 10 um nfet and pfet with half-size dummies and its sample buffer | vin, top, sample, vdd, vss |
| tgate_w40 | the same switch at 40 um | vin, top, sample, vdd, vss |
| tgate_lvt_w10 | the sampling switch of 10 um nfet_01v8_lvt and pfet_01v8_lvt (0.35 um long), with half-size dummies and its sample buffer | vin, top, sample, vdd, vss |
| tgate_lvt_w40 | the same low-threshold switch at 40 um | vin, top, sample, vdd, vss |
| tgate_lvt_l0p5_w10, tgate_lvt_l0p7_w10 | the low-threshold switch of 10 um in 2.5 um fingers with its pfet and pfet dummy 0.5 or 0.7 um long, the buffer's pg path scaled to the longer gate | vin, top, sample, vdd, vss |
| tgate_lvt_l0p5_w10_comb | the 0.5 um switch with its drains on a met3 comb at the gate end and vin on met1 at the source end, which halves the extracted coupling from vin to top | vin, top, sample, vdd, vss |
| bpdrv_small | bottom-plate driver, two inverters of least size, the second on vref | d, out, vref, vdd, vss |
| bpdrv_large | bottom-plate driver with an 8 / 16 um output stage of four fingers | d, out, vref, vdd, vss |
| unitcap_cdac7 | the unit at the size that the sizing chose (doc/sizing.md) | top, bot |
| tgate_cdac7 | the plain switch at the width of the first sizing, 166.6 um, kept as a library cell | vin, top, sample, vdd, vss |
| bpdrv_cdac7_b0, bpdrv_cdac7_b6 | the drivers of the split LSB and of the MSB of the first sizing, kept as library cells | d, out, vref, vdd, vss |
| cdac7_strip | the low-threshold switch at the length, finger, width and dummy shares that the sizing takes from the switch study (a 0.5 um pfet, 68.915 um in 7 fingers, dummies of 0.35 and 0.50 of its width, re-balanced on the block, drains on the comb wiring), its buffer scaled to the gate load, and the seven drivers in one pair of rows and rings, switch at the vin end and drivers in bit order from bit 0 | vin, top, sample, d0 to d6, b0 to b6, vref, vdd, vss |
| carray7_4p3 | the 7-bit common-centroid array of 4.3 um units, 9 x 9 core in a ring of dummies, inside a p+ guard ring (doc/array.md) | top, b6 to b0, vss |
| carray7_2p5 | the same array of 2.5 um units | top, b6 to b0, vss |
| carray7_cdac7 | the same array at the unit size that the sizing chose, its ports in the gaps right of columns 0 to 4 so that they stand over the strip's drivers | top, b6 to b0, vss |
| unitinv_3p5, unitinv_4p3 | one array site: a 3.5 or 4.3 um MIM unit over its own inverter of nfet_01v8 and pfet_01v8 between vref and vss, whose output is the unit's met3 plate, with its vss and vref rails, taps and nwell on the site's edges (doc/array.md) | top, in, out, vref, vss |
| carray7d_3p5, carray7d_4p3 | the 7-bit array on those unit cells, the control lines under the plates, a buffer for each bit below it in bit order, inside a p+ guard ring (doc/array.md) | top, d6 to d0, vref, vdd, vss |
| cdac7 | the block: carray7_cdac7 above cdac7_strip, placed by shimtile/floorplan.py with the wiring channel between them, inside one p+ ring tied to vss | vin, top, sample, d6 to d0, vref, vdd, vss |

The top plate (capm, through a via3 array to met4) is the `top` port and the met3 bottom plate is `bot`. The p+ ring is tied to vss and the n+ ring to vdd, both on met1. In the transistor cells every pfet sits in an nwell inside an n+ ring, and the whole cell inside a p+ ring. `sample` = 1 tracks vin onto top, and `d` = 1 puts the driver's output at vref. The rows are specified with vin driven through 50 ohm with 5 pF to vss at the pin. Without that capacitor, a resistive source of 20 ohm or more fails the pedestal row with vin near vss. The switch is characterised in doc/switch.md. The cells unitcap_cdac7, carray7_cdac7 and cdac7_strip are drawn from cells/sizing.json, which `make sizing` writes. The schematics of carray7_cdac7 and cdac7_strip are written from the same file by cells/carray7_spice.py and cells/cdac7_strip_spice.py, which `make sizing` runs last, and that of unitcap_cdac7 follows it by hand, so LVS fails when the sizing moves and a schematic does not.

The sampling gate of cdac7 is built from the low-threshold forms of the 1.8 V devices, nfet_01v8_lvt and pfet_01v8_lvt, because a gate of nfet_01v8 and pfet_01v8 cannot meet tracking and pedestal together at ss, 1.62 V, 0 C, which the specification's range includes. Every other device stays nfet_01v8 or pfet_01v8. In cdac7_strip the driver outputs are named b0 to b6 after the bottom plates they drive.

In cdac7 each bit leaves the array by its met2 port, drops to a channel track of its own (b0 lowest, at the met3 pitch), runs along it on met3 and goes down its driver's met3 strap, so no bit wire crosses another. The top node leaves a cover of column -4 by via4, because the vss dummies close a met4 ring around the top mesh. It crosses the dummy ring on met5, runs down the left margin and along the channel on met4, and drops on met3 onto the drain plate of the switch's pfet dummy, which is the plate on top that lies farthest from the drivers. In the channel the top wire keeps at least 12 um from every bit wire. b0 to b6 are labelled in the top cell for the layout check.

## Use on a fresh machine

The machine must have python3 with venv, make, Magic, Netgen, ngspice, the sky130A kit under `PDK_ROOT`, and `signoff`. The Python packages (klayout, numpy, pytest) are installed from the package registry into build/venv by the first `make`. Two commands do the work:

| Command | What it does |
| --- | --- |
| `make` | builds every GDS into build/gds and every extracted netlist into build/extracted |
| `make test` | runs the unit tests and `signoff run signoff/cdac7.toml` |

`make test` fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR. `make study` rewrites the thesis study and its plot from the behavioural model, with matplotlib from the registry, in about two minutes. `make sizing` runs the driver bench with `signoff sim`, reads the switch study's result (benches/studies/switch/result.json) and rewrites cells/sizing.json, doc/sizing.md and the sized schematics, in about ten minutes, most of it drawing the strip at every point of the area sweep. The locked specification names three crossings of its range as corners (ss at 1.62 V and 0 C, ff and fs at 1.98 V and 85 C), signoff/cdac7.toml adds four more at which the block once missed a row, and signoff/crossings.toml holds the others for runs with `signoff sim` outside CI (doc/crossings.md). CI runs `bash .ci/run`, which installs the Debian packages it needs, checks for the tools above, prints signoff/pending, and calls both commands.

## Sign-off

`signoff` is a required tool and is installed with the machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every specification row not met yet and every part of the architecture not built yet. Rows keyed part:, bench: and fault: name the cells, benches and planted faults of the architecture that are not built yet, each in plain words, and a unit test (shimtile/pending.py) checks them against what is built. A reason starts with `tool:` only where signoff itself is wrong or cannot serve the design, and no row does so now.

The specification signoff/cdac7.limits.toml is a copy of the locked file and must not be edited. It is refreshed from the lock, from the project's root, with

```
rsync -rl --exclude pending ../shared/lock/ .
```

## Layout

| Path | Content |
| --- | --- |
| shimtile/tech.py | sky130A layers and the drawing rules that the generators use, under the kit's rule names |
| shimtile/draw.py | boxes, rings, cut arrays, labels and pins on the grid |
| shimtile/kit.py | MIM constants and transistor model bins read from the kit's model files |
| shimtile/devices.py | nfet_01v8, pfet_01v8 and their low-threshold forms drawn from diffusion up |
| shimtile/cells/ | generators of the primitive cells: unitcap, unitinv (a MIM unit over its own inverter), guardring, tgate, bpdrv, cmos (columns of devices with their rings and wiring), and site (the geometry of one array site) |
| shimtile/blocks/ | generators of the assembled structures, above placement, routing and the floor plan: carray7 (the arrays), carray7d (the array on unit cells with their own inverters, and its bit buffers), strip (the edge of switch and drivers) and cdac7 (the block); imports run one way, from the primitive cells through place, route and floorplan to the blocks |
| shimtile/place.py | common-centroid placer of the array |
| shimtile/route.py | grid router of the arrays: plates, bit tracks and top-plate mesh, and for carray7d the control lines and trunks |
| shimtile/layoutcheck.py | area ratio, centroid error, dummy ring and guard ring of a GDS, from its own connectivity (`python -m shimtile.layoutcheck GDS`) |
| shimtile/hand.py | hand figures that simulated figures are compared with |
| shimtile/model.py | behavioural model of the DAC in its SAR loop: bit gains, transitions, DNL, INL and the MSB figure |
| shimtile/sizing.py | unit, switch and driver sizing from the kit, the limits, the switch study and the driver bench, and the hand energy count |
| shimtile/floorplan.py | the arrangement of cdac7: the array above the strip, a wiring channel and one guard ring, which the sizing and the block share |
| shimtile/pending.py | the check of the project's rows in signoff/pending |
| shimtile/build.py | the list of signoff cells and the GDS writer |
| cells/ | schematics, one SPICE subcircuit for each cell; the array schematics are written by cells/carray7_spice.py and cells/carray7d_spice.py from the unit counts, the strip's by cells/cdac7_strip_spice.py from the sizing, and those of the low-threshold switches by cells/tgate_lvt_spice.py |
| benches/ | ngspice benches run by signoff, the commands linearity.py (bit charges and held charge of the extracted block, folded into the behavioural model's code edges) and energy.py (one conversion against the hand count), words.py that writes the word sequences of transitions.sp and settling.sp, and studies/ with their own runners |
| signoff/ | cdac7.toml, crossings.toml (crossing corners for signoff sim), the locked limits of cdac7 and of the next release, sar8 (a copy, not read yet), and the pending list |
| tests/ | pytest cases, tests/cases (the project's own test inputs) and tests/faults (planted faults that signoff applies to a copy) |
| doc/ | design review table (design_review.rst), sampling switch, capacitor array, linearity, dynamics and crossings of the block, thesis study with its DNL and INL plot, sizing |

A generator stops with an error that names the broken rule, and writes no GDS, when it is given a size below a rule, off the grid, negative or not a number. For a transistor that covers a finger under 0.42 um, a length under 0.15 um (0.35 um for pfet_01v8_lvt) and a finger count under 1.
