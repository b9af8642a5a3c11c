# Linearity

The linearity rows of cdac7 (dnl, inl and msb_dnl_yield) are judged from the bit weights of the extracted block. The bench `linearity` (benches/linearity.py, a command that signoff runs on the extracted netlist at every corner and on 40 fixed-seed mismatch samples at the typical corner) writes an ngspice deck with one 20 ns segment for each bit. In each segment the block tracks a known input for 10 ns with the MSB on vref, the switch opens, and the bit is stepped on its own through the block's own driver while the top plate floats. The step of the top plate over vref is the bit's gain. shimtile/model.py then runs the SAR loop of the scheme on the seven gains, finds the transitions T1 to T127 with the scheme's code mapping, and gives the largest |DNL| over codes 1 to 126 with LSB = (T127 - T1) / 126, the largest |INL| against the line through T1 and T127, and msb_pass from the worse of codes 63 and 64 (design review DR6).

The top plate carries the junctions of the switch and its dummies, whose capacitance depends on the top-plate voltage. Each step is therefore centred on half of vref, where the comparator decides. Bits 0 to 5 rise from an input half their ideal weight below it, and the MSB, which is on vref while tracking, falls from an input a quarter of vref above it. The MSB step still sweeps half of vref, so some of the nonlinearity stays in the MSB's gain. On the schematic, which has no wiring, the bench reads 0.24 LSB of DNL at tt.

## Results

| Corner | dnl_lsb | inl_lsb | msb_pass |
| --- | --- | --- | --- |
| tt | 0.103 | 0.101 | 1 |
| tt_1v62 | 0.074 | 0.086 | 1 |
| tt_1v98 | 0.097 | 0.101 | 1 |
| ss_1v62 | 0.062 | 0.064 | 1 |
| ss_1v98 | 0.077 | 0.085 | 1 |
| ff_1v62 | 0.101 | 0.109 | 1 |
| ff_1v98 | 0.082 | 0.093 | 1 |

Over the 40 mismatch samples at tt, every sample passes the MSB figure (msb_dnl_yield = 1, against at least 0.9), the DNL lies between 0.075 and 0.122 LSB and the INL stays under 0.111 LSB. A 5.55 um unit lies far above the matching bound of the sizing (doc/sizing.md). The crossings that CI keeps as corners are in doc/crossings.md.

## Weights against the array and the drawn capacitance

The gains of the typical corner, with the strip's nfet dummy at 0.35 of the switch, are compared with the bench `array_cdac7` (benches/array_cdac7.sp), which steps each bottom plate of the extracted carray7_cdac7 by an ideal source with the top plate floating, as doc/array.md describes for carray7_4p3, and with the drawn capacitance Ca (W + dw)^2 of the units, Cu = 64.98 fF at W = 5.55 um. Each weight is scaled so that the seven bits add up to 63.5 units.

| Bit | Block, through the drivers | Array, ideal sources | Drawn |
| --- | --- | --- | --- |
| 0 | 0.5016 | 0.5029 | 0.5 |
| 1 | 1.0043 | 1.0069 | 1 |
| 2 | 2.0179 | 2.0232 | 2 |
| 3 | 3.9881 | 3.9979 | 4 |
| 4 | 7.9849 | 8.0016 | 8 |
| 5 | 15.9775 | 15.9867 | 16 |
| 6 | 32.0258 | 31.9807 | 32 |

The block and the bare array agree within 0.2% on every bit from 1 to 6 and within 0.3% on bit 2, whose plates share column 0 with the termination's middle node. The MSB of the block reads 0.14% more than that of the array, the part of the junction nonlinearity that the centred step leaves. The array's own capacitances give 0.092 LSB of DNL and 0.070 LSB of INL in the same model, against 0.103 and 0.101 LSB for the block at tt. The seven gains of the block add up to 0.915, so the top plate carries about 396 fF besides the bits, 9.5% of 64 Cu, close to the 10% that the sizing allows for it. The array's bits reach 3.7% above their drawn capacitance, through the coupling of each unit's met4 cover to its own met3 rim.

## Planted fault

The fault dropped_msb_unit (tests/faults/dropped_msb_unit.patch) turns one bit-6 unit into a fill dummy in the array generator and in the array schematics together, so the copy stays clean in DRC and LVS (design review DR7). With 31 units, codes 64 and 65 are missing, and spec:dnl reads 1 LSB at every corner.

## Commands

Every figure above was made from the project's root after `make`:

```
signoff run signoff/cdac7.toml                      (the dnl, inl and msb_dnl_yield rows, and the faults)
signoff sim signoff/cdac7.toml array_cdac7 --corner tt
signoff sim signoff/cdac7.toml linearity --corner tt --schematic --samples 0
```

The per-corner gains are in build/signoff/cdac7/spec/linearity/CORNER/weights.txt after a run. The comparison of the block's and the array's weights, and the array's DNL, were computed with shimtile/model.py from those gains and the array bench's capacitances.
