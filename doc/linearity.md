# Linearity

In the converter every decision is made with the top plate at the comparator's threshold, vdd / 2. The held charge of the plate is compared with the charge that the plate would hold at the threshold with the trial word on the bottom plates. The bit weights are therefore the charges that the bits move at the threshold, and the plate's charge against voltage enters only through the sampled charge, as an error referred to the input. The linearity rows of cdac7 (dnl, inl and msb_dnl_yield) are judged from both parts, measured on the extracted block at each corner.

## Bench

The bench `linearity` (benches/linearity.py) is a command that signoff runs on the extracted netlist at every corner and on 40 fixed-seed mismatch samples at the typical corner. It writes two ngspice decks that drive the block through its own ports, switch, buffer and drivers, with vref on vdd.

| Deck | What it does |
| --- | --- |
| linearity_charge | The testbench holds the top plate with an ideal source while `sample` is low. At vdd / 2 bits 0 to 5 rise in turn and the MSB falls, each through its own driver, and the charge into the source over 4.5 ns after each edge is that bit's charge. The source then leaves the threshold over 5 ns and steps the plate through 0, 2, 5, 10 to 95 in steps of 5, 98 and 100% of vdd, 3 ns at each level, which gives the plate's charge against voltage with the switch open. |
| linearity_held | At 2, 5, 10 to 95 in steps of 5, and 98% of vdd, the block tracks the input for 6 ns with the MSB on vref, `sample` falls in 20 ps, and the plate is read 2.9 ns later. The pedestal is the held minus the tracked voltage. |

vin follows the holding source in the charge deck, so the open switch carries no leakage. This leaves out the switch's own capacitance from top to vin, which is linear and changes only the gain. The weight of a bit is its charge over C vref, where C is the plate's capacitance between 45 and 55% of vdd. The MSB's charge is taken with the sign of its fall reversed, and a bit whose charge has the wrong sign fails the bench, because the model takes no weight at or below zero.

Each held voltage is converted to charge through the plate's curve, linear between its levels, and the held-charge table lists that charge against the input, as a fraction of C vref counted from the charge at the threshold. shimtile/model.py runs the SAR loop of the scheme on the seven weights, finds the transitions T1 to T127 with the scheme's code mapping, and maps each one back to the input through the table (HeldCharge), linear between its rows. The largest |DNL| over codes 1 to 126 with LSB = (T127 - T1) / 126, the largest |INL| against the line through T1 and T127, and msb_pass from the worse of codes 63 and 64 (design review DR6) are taken from those input transitions.

| Figure | Meaning |
| --- | --- |
| dnl_lsb, inl_lsb, msb_pass | the figures of the dnl, inl and msb_dnl_yield rows |
| weight_b0 to weight_b6 | charge of each bit at the threshold over C vref |
| top_capacitance_ff | C |
| pedestal_lsb_at_P | held minus tracked plate at P% of vdd, in vdd / 128 |
| held_error_lsb_at_P | held charge as an input level, less the input, in vdd / 128 |
| dnl_weights_lsb, inl_weights_lsb | the weights alone, as if the plate were linear and had no pedestal |
| inl_pedestal_lsb | the weights and the pedestal on a linear plate |
| inl_plate_lsb | the weights and the plate's curve without the pedestal |

The weights and the table are kept in weights.txt and held.txt in the run's folder. A measure that fails, a figure that is not printed, a plate that does not track its input within 0.5 LSB, a plate charge that does not rise with voltage, and a table that does not reach T1 or T127 each stop the bench with a non-zero exit. ngspice's integ clips a window that runs past the end of the transient without a message, so the charge deck first finds the plate voltage at the end of its last window, which fails loudly.

The bench takes 16 s at tt on one thread, almost all of it in ngspice (109 ns and 189 ns of transient at a 10 ps step), against 7 s for the former bench on the same machine. The budget is 20 s for each corner and each sample.

## Results

The tables of this page were made on the block of Release 2, with the 0.35 um switch and 5.55 um units. The block with the 0.5 um switch (doc/switch.md, "The block's switch") reads an inl of 0.97 LSB at tt and 0.66 to 1.26 LSB over the corners in its whole `signoff run signoff/cdac7.toml`, and its dnl and msb_pass rows hold; its parts were not separated again.

| Corner | Kept | dnl_lsb | inl_lsb | msb_pass | inl, weights alone | inl, pedestal alone | inl, plate alone |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | CI | 0.101 | 0.796 | 1 | 0.070 | 0.181 | 0.661 |
| tt_1v62 | CI | 0.099 | 0.680 | 1 | 0.070 | 0.060 | 0.672 |
| tt_1v98 | CI | 0.102 | 0.871 | 1 | 0.069 | 0.267 | 0.660 |
| ss_1v62 | CI | 0.087 | 0.605 | 1 | 0.061 | 0.078 | 0.572 |
| ss_1v98 | CI | 0.089 | 0.715 | 1 | 0.061 | 0.196 | 0.564 |
| ff_1v62 | CI | 0.113 | 0.802 | 1 | 0.080 | 0.103 | 0.755 |
| ff_1v98 | CI | 0.116 | 1.062 | 1 | 0.081 | 0.421 | 0.735 |
| ss_1v62_0c | CI | 0.088 | 0.503 | 1 | 0.062 | 0.159 | 0.603 |
| ff_1v98_85c | CI | 0.115 | 0.869 | 1 | 0.081 | 0.362 | 0.623 |
| fs_1v98_85c | CI | 0.098 | 0.637 | 1 | 0.070 | 0.277 | 0.474 |
| ff_1v98_highpass | CI | 0.089 | 0.820 | 1 | 0.062 | 0.323 | 0.570 |
| sf_1v98_0c | CI | 0.105 | 1.018 | 1 | 0.069 | 0.294 | 0.768 |
| sf_1v98_85c | CI | 0.103 | 0.954 | 1 | 0.069 | 0.283 | 0.716 |
| fs_1v98_0c | CI | 0.099 | 0.756 | 1 | 0.069 | 0.271 | 0.566 |
| ff_1v62_85c | once | 0.113 | 0.769 | 1 | 0.080 | 0.211 | 0.631 |
| ss_1v62_lowpass | once | 0.113 | 0.783 | 1 | 0.080 | 0.106 | 0.739 |
| sf_1v62_0c | once | 0.102 | 0.673 | 1 | 0.070 | 0.151 | 0.732 |
| sf_1v62_85c | once | 0.102 | 0.801 | 1 | 0.070 | 0.135 | 0.713 |
| fs_1v62_0c | once | 0.096 | 0.597 | 1 | 0.070 | 0.088 | 0.579 |
| fs_1v62_85c | once | 0.097 | 0.575 | 1 | 0.070 | 0.166 | 0.475 |

The dnl row holds at every corner, between 0.087 and 0.116 LSB. The inl row misses at every corner, from 0.503 LSB at ss_1v62_0c to 1.062 LSB at ff_1v98. The plate's curve alone gives 0.47 to 0.77 LSB and the pedestal alone 0.06 to 0.42 LSB. The two add where they bow the same way and partly cancel at ss_1v62_0c. The misses are open. Over the 40 mismatch samples at tt every sample passes the MSB figure (msb_dnl_yield = 1, against at least 0.9), the DNL lies between 0.091 and 0.122 LSB and the INL between 0.769 and 0.828 LSB.

## The plate's charge against voltage

With the switch open, the plate's capacitance at tt is 4,596 to 4,607 fF from 0 to 0.45 V, rises between 0.5 and 0.9 V, and stays between 4,708 and 4,720 fF above 0.95 V (from the charge curve of the tt run). At sf_1v62_0c the rise lies between 0.6 and 1.0 V, from 4,586 to 4,700 fF. The sampled charge therefore bends with the input by 2.4% of the plate, which alone bows the transfer by 0.661 LSB at tt (inl_plate_lsb). The rise is the channel of the pfet dummy, whose gate is low while the switch is open and whose source and drain are on the plate. In a copy of the tt run's netlist with the gates of the pfet dummy's four fingers moved from ng to vdd, the charge deck reads 4,572 to 4,607 fF over the whole range. On the schematic at tt the bench reads dnl_lsb 0.023 and inl_lsb 0.740, with 0.694 LSB from the plate alone, so the bow comes from the devices and not from the wiring.

## Comparisons

The dnl figure was compared with the transitions bench (doc/dynamics.md) at tt and sf_1v62_0c, where the former bench read 0.103 and 0.255 LSB. Steps of the transitions bench from word W to W + 1 belong to the code 127 - W of the converter.

| Corner | Figure | transitions | linearity, weights alone | linearity |
| --- | --- | --- | --- | --- |
| tt | words 95 to 96, code 32 | -0.099 | -0.092 | -0.075 |
| tt | words 63 to 64, code 64 | -0.083 | -0.074 | -0.082 |
| tt | words 31 to 32, code 96 | -0.078 | -0.092 | -0.101 |
| tt | largest \|DNL\| | 0.099 | 0.092 | 0.101 |
| sf_1v62_0c | words 95 to 96, code 32 | -0.103 | -0.092 | -0.079 |
| sf_1v62_0c | words 63 to 64, code 64 | -0.072 | -0.074 | -0.076 |
| sf_1v62_0c | words 31 to 32, code 96 | -0.080 | -0.092 | -0.102 |
| sf_1v62_0c | largest \|DNL\| | 0.103 | 0.092 | 0.102 |

The largest figures agree within 0.002 LSB at both corners. Both benches see the same charge step at the threshold (-0.092 LSB at codes 32 and 96), each divided by the plate's capacitance where it is read. The transitions bench reads words 95 to 96 with the plate at 0.73 vdd, and the converter meets code 96 at an input of 0.73 vdd, so the two read -0.099 and -0.101 LSB there. At 0.26 vdd the plate's capacitance is lower, and both read less (-0.078 and -0.075 LSB).

The code edges of the model were checked at transistor level at 15 codes (`benches/linearity.py edges`). For each code the block tracks an input 0.5 LSB below and above the edge that the model predicts, opens the switch, applies the word 128 - code, which is the trial word that decides that edge, and the plate is read after 4.8 ns. The edge is where the plate crosses vdd / 2 between the two inputs.

| Code | INL, tt, edges | INL, tt, model | INL, sf_1v62_0c, edges | INL, sf_1v62_0c, model |
| --- | --- | --- | --- | --- |
| 16 | 0.311 | 0.308 | 0.140 | 0.139 |
| 32 | 0.619 | 0.617 | 0.318 | 0.317 |
| 48 | 0.795 | 0.791 | 0.513 | 0.512 |
| 64 | 0.740 | 0.743 | 0.672 | 0.673 |
| 80 | 0.574 | 0.578 | 0.567 | 0.553 |
| 96 | 0.416 | 0.420 | 0.355 | 0.355 |
| 112 | 0.216 | 0.217 | 0.159 | 0.161 |

The INL agrees within 0.004 LSB at tt and 0.014 LSB at sf_1v62_0c, and the DNL at codes 1, 32, 63, 64, 96 and 126 within 0.003 LSB at both. The edges lie 0.39 to 0.40 vdd / 128 above the model's at T1 and 0.38 to 0.39 vdd / 128 below them at T127 (edge_shift_lsb_at_1 and _at_127), a gain of 0.6%. This is taken to be the switch's capacitance between top and vin, 28 fF at that share of C, which the charge curve leaves out. It was not measured apart.

A hand sum at code 64 at tt gives the same figure. The weights alone give +0.040 LSB of INL there. The held error is +1.003, -0.152 and +0.006 vdd / 128 at the inputs that land on T1, T64 and T127 (0.036, 0.501 and 0.956 vdd, interpolated in the held_error figures), so at T64 it lies 0.651 vdd / 128 below the line through its ends. The converter's LSB is 0.926 vdd / 128, so that is 0.703 LSB, and the sum is 0.743 LSB, as the bench reads.

The former bench measured the MSB's gain over a swing of 0.46 vdd of the floating plate, so the plate's curve entered the MSB alone, as +0.103 LSB at code 64 at tt and -0.255 LSB at sf_1v62_0c. The charge weights read -0.074 LSB at code 64 at both corners.

Design review DR25 expects the pedestal alone to bow the transfer by 0.38 to 0.44 LSB at ff_1v98. The bench reads a pedestal of +0.236, -0.129 and +0.259 LSB at 2, 50 and 98% of vdd there, and inl_pedestal_lsb 0.421.

## Weights against the array and the drawn capacitance

The weights of the typical corner are compared with the bench `array_cdac7` (benches/array_cdac7.sp), which steps each bottom plate of the extracted carray7_cdac7 by an ideal source with the top plate floating, as doc/array.md describes for carray7_4p3, and with the drawn capacitance Ca (W + dw)^2 of the units, Cu = 64.98 fF at W = 5.55 um. Each weight is scaled so that the seven bits add up to 63.5 units.

| Bit | Block, through the drivers | Array, ideal sources | Drawn |
| --- | --- | --- | --- |
| 0 | 0.5030 | 0.5029 | 0.5 |
| 1 | 1.0069 | 1.0069 | 1 |
| 2 | 2.0232 | 2.0232 | 2 |
| 3 | 3.9979 | 3.9979 | 4 |
| 4 | 8.0013 | 8.0016 | 8 |
| 5 | 15.9862 | 15.9867 | 16 |
| 6 | 31.9815 | 31.9807 | 32 |

The block and the bare array agree within 0.015% on every bit, and the weights alone give the array's own 0.092 LSB of DNL and 0.070 LSB of INL. Bit 2 reads 1.2% above bits 3 to 6 because its plates share column 0 with the termination's middle node (doc/array.md). The seven weights add up to 0.919, so the plate carries 381 fF besides the bits at the threshold (C = 4,704 fF at tt). The array's bits reach 3.7% above their drawn capacitance, through the coupling of each unit's met4 cover to its own met3 rim.

## Planted fault

The fault dropped_msb_unit (tests/faults/dropped_msb_unit.patch) turns one bit-6 unit into a fill dummy in the array generator and in the array schematics together, so the copy stays clean in DRC and LVS (design review DR7). With 31 units, codes 64 and 65 are missing. spec:dnl read 1 LSB at every corner with the former bench. The fault was not run with the charge bench. The model gives 1 LSB for those weights (tests/test_linearity.py).

## Commands

Every figure above was made from the project's root after `make`:

```
signoff sim signoff/cdac7.toml linearity --corner tt                                    (tt and the 40 samples)
signoff sim signoff/crossings.toml linearity --corner CORNER --samples 0 -j 1           (every other corner)
signoff sim signoff/cdac7.toml transitions --corner tt
signoff sim signoff/crossings.toml transitions --corner sf_1v62_0c
signoff sim signoff/cdac7.toml linearity --corner tt --schematic --samples 0 -j 1
signoff sim signoff/cdac7.toml array_cdac7 --corner tt -j 1
SIGNOFF_DIR=DIR SIGNOFF_HEADER=RUN/header.spice SIGNOFF_NETLIST=RUN/cells.spice build/venv/bin/python benches/linearity.py edges
```

RUN is the folder of the linearity run at the corner (build/signoff/cdac7/spec/linearity/CORNER by default) and DIR an empty folder. The figures of the former bench at tt and sf_1v62_0c were made with the same linearity commands before the change. The plate's capacitance is taken from the charge levels that the tt and sf_1v62_0c runs print in RUN/linearity_charge.log, and the hand sum from the held_error figures of the tt run with shimtile/model.py. The copy without the pfet dummy's channel was run through charge_deck of benches/linearity.py alone.
