# Crossings

The corners of the specification are the CI corners of signoff/cdac7.limits.toml. Its range (0 to 85 C, 1.62 to 1.98 V, every process and passive corner) also holds crossings that no CI corner takes: ss at 0 C, ff at 85 C, the slow and fast passives against the opposite transistors, and the skewed processes sf and fs. Each bench of the block was run once at each of these crossings, in its CI form, on the extracted block.

Three crossings are corners of the locked specification itself: ss at 1.62 V and 0 C, which binds tracking, and ff and fs at 1.98 V and 85 C, which bind the hold droop. The other crossings at which the block once missed a row are corners of signoff/cdac7.toml, so every row of the specification is judged there on every CI run. The rest are corners of signoff/crossings.toml, which includes the project's configuration and is read only by `signoff sim`. `signoff sim --at` sets only the supply, the temperature and parameters, so the skewed processes and the swapped passives are given as corners of their own. The passives follow the process of each corner as in the limits: high with ss, low with ff, typical with sf and fs, except for the two corners with swapped passives.

## Results

The block was measured with the switch drawn on it (Sampling switch, The block's switch). Its pfet_01v8_lvt is 0.5 um long, the switch is 68.915 um wide in 7 fingers of 9.845 um, the nfet and pfet dummies are 0.35 and 0.50 of the switch width in 4 fingers, and the drains are on the comb wiring. The unit is 5.6 um and the block 9,438 um2. The Kept column gives the file in which the crossing is a corner: the locked limits, signoff/cdac7.toml (CI) or signoff/crossings.toml alone (once). The figures of the limits and CI crossings come from one whole `signoff run signoff/cdac7.toml`, and those of the once crossings from one `signoff sim` of each bench at each crossing (see Commands). The linearity bench folds the held charge into the code edges (Linearity, Bench), and the pedestal includes the plate's movement after the hold (Dynamics). The edge difference is the pedestal bench's edge_difference_lsb, which no row reads, and the hand column is the energy bench's own count in its order of steps.

| Crossing | Kept | dnl (LSB) | inl (LSB) | dnl_transitions (LSB) | settling (LSB) | tracking (LSB) | pedestal (LSB) | edge difference (LSB) | hold_droop (LSB) | energy (pJ) | hand (pJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss, 1.62 V, 0 C | limits | 0.092 | 0.657 | 0.092 | 0.0000 | 0.2234 | 0.302 | 0.025 | 0.159 | 10.10 | 8.44 |
| ff, 1.62 V, 85 C | once | 0.116 | 0.992 | 0.115 | 0.0002 | 0.0002 | 0.255 | 0.062 | 0.559 | 8.03 | 6.31 |
| ff, 1.98 V, 85 C | limits | 0.116 | 1.075 | 0.114 | 0.0001 | 0.0003 | 0.218 | 0.094 | 0.534 | 12.07 | 9.42 |
| ss, 1.62 V, 85 C, low passives | once | 0.117 | 0.971 | 0.118 | 0.0000 | 0.0111 | 0.257 | 0.028 | 0.208 | 7.98 | 6.31 |
| ff, 1.98 V, 0 C, high passives | CI | 0.091 | 0.971 | 0.089 | 0.0000 | 0.0013 | 0.220 | 0.072 | 0.158 | 15.07 | 12.61 |
| sf, 1.62 V, 0 C | once | 0.106 | 0.824 | 0.106 | 0.0000 | 0.0324 | 0.271 | 0.037 | 0.182 | 8.97 | 7.32 |
| sf, 1.62 V, 85 C | once | 0.105 | 0.953 | 0.105 | 0.0001 | 0.0100 | 0.217 | 0.060 | 0.181 | 8.98 | 7.32 |
| sf, 1.98 V, 0 C | CI | 0.108 | 1.145 | 0.105 | 0.0000 | 0.0015 | 0.267 | 0.100 | 0.180 | 13.40 | 10.94 |
| sf, 1.98 V, 85 C | CI | 0.105 | 1.096 | 0.104 | 0.0000 | 0.0012 | 0.197 | 0.081 | 0.179 | 13.42 | 10.94 |
| fs, 1.62 V, 0 C | once | 0.100 | 0.797 | 0.101 | 0.0000 | 0.0036 | 0.290 | 0.037 | 0.188 | 8.99 | 7.32 |
| fs, 1.62 V, 85 C | once | 0.099 | 0.762 | 0.099 | 0.0005 | 0.0034 | 0.220 | 0.038 | 1.143 | 9.02 | 7.32 |
| fs, 1.98 V, 0 C | CI | 0.101 | 0.935 | 0.100 | 0.0000 | 0.0003 | 0.186 | 0.060 | 0.187 | 13.42 | 10.94 |
| fs, 1.98 V, 85 C | limits | 0.099 | 0.811 | 0.098 | 0.0001 | 0.0008 | 0.198 | 0.072 | 1.070 | 13.48 | 10.94 |

Every row in the table is bounded at 0.5 LSB. dnl, dnl_transitions, settling, tracking and pedestal hold at every crossing, and two rows miss. The pedestal is worst at ss, 1.62 V, 0 C (0.302 LSB, also the worst of the CI corners) and reads 0.290 LSB or less at the once crossings.

| Row | Crossings that miss | signoff/pending |
| --- | --- | --- |
| inl | every crossing, from 0.657 LSB at ss, 1.62 V, 0 C to 1.145 LSB at sf, 1.98 V, 0 C | cdac7:spec:inl |
| hold_droop | ff and fs at 85 C at both supplies, from 0.534 LSB at ff, 1.98 V to 1.143 LSB at fs, 1.62 V | cdac7:spec:hold_droop |

The hold droop splits into the step and the drift of the bench (Dynamics, Hold droop). The step is the plate's change up to 0.6 ns after vin begins to move and the drift the rest up to 35 ns, and the run to vss gives both with a minus sign. All figures are in LSB.

| Crossing | hold_droop | Step to vdd | Drift to vdd | Step to vss | Drift to vss |
| --- | --- | --- | --- | --- | --- |
| ss, 1.62 V, 0 C | 0.159 | 0.160 | -0.000 | -0.158 | 0.000 |
| ff, 1.62 V, 85 C | 0.559 | 0.203 | 0.356 | -0.188 | -0.016 |
| ff, 1.98 V, 85 C | 0.534 | 0.203 | 0.331 | -0.189 | -0.020 |
| ss, 1.62 V, 85 C, low passives | 0.208 | 0.203 | 0.006 | -0.197 | -0.001 |
| ff, 1.98 V, 0 C, high passives | 0.158 | 0.156 | 0.001 | -0.154 | -0.000 |
| sf, 1.62 V, 0 C | 0.182 | 0.183 | -0.000 | -0.179 | 0.000 |
| sf, 1.62 V, 85 C | 0.181 | 0.179 | 0.001 | -0.169 | -0.007 |
| sf, 1.98 V, 0 C | 0.180 | 0.180 | -0.000 | -0.178 | 0.000 |
| sf, 1.98 V, 85 C | 0.179 | 0.178 | 0.001 | -0.169 | -0.008 |
| fs, 1.62 V, 0 C | 0.188 | 0.177 | 0.011 | -0.176 | 0.000 |
| fs, 1.62 V, 85 C | 1.143 | 0.186 | 0.957 | -0.171 | -0.001 |
| fs, 1.98 V, 0 C | 0.187 | 0.177 | 0.010 | -0.176 | 0.000 |
| fs, 1.98 V, 85 C | 1.070 | 0.185 | 0.885 | -0.172 | -0.001 |

msb_dnl_yield is run at the typical corner only, as the specification asks, and the layout rows do not depend on the corner.

## What was mended

The switch was resized for the hold droop. The earlier switch, a pfet_01v8_lvt of 0.35 um and 80.72 um in 8 fingers, read 9.49 LSB at fs, 1.98 V, 85 C, 5.27 LSB at ff, 1.98 V, 85 C and 0.72 LSB at fs, 1.98 V, 0 C on the hold_droop bench (Dynamics, Hold droop), and at 85 C nearly all of it was the leak of the off pfet while vin sat at vdd. The 0.5 um pfet reads 1.070, 0.534 and 0.187 LSB at the same crossings, so fs at 1.98 V and 0 C now meets the row. The comb wiring of the drains lowers the step that feeds through from vin to the plate at once, from 0.37 to 0.58 LSB over the corners of signoff/cdac7.toml with the earlier switch to between 0.154 and 0.203 LSB at every crossing above. The switch study gave 1.046 LSB for its point of the same length and finger at fs, 1.98 V, 85 C (Sizing, Sampling switch), against 1.070 LSB on the block.

The switch's dummies were re-balanced on the extracted block. With the study's shares of 0.43 and 0.44 the block read a pedestal of 0.643 LSB at the CI corner ff_1v98, 0.630 LSB at ff, 1.98 V, 85 C and 0.528 LSB at fs, 1.98 V, 85 C, against 0.16 to 0.19 LSB in the study, whose gates are ideal ramps without skew. The shares were set again with benches/studies/switch/dummies.py, which builds, extracts and runs the pedestal bench for each pair of shares, and the block is drawn with 0.35 and 0.50 (Sampling switch, The block's switch). The same three corners now read 0.300, 0.218 and 0.198 LSB.

## What stays open

The hold droop still misses at the four crossings with ff or fs at 85 C. The step stays at 0.203 LSB or less there, and the rest is the drift with vin at vdd, up to 0.957 LSB at fs, 1.62 V, 85 C, while the drift with vin at vss stays at 0.020 LSB or less. The miss is listed in signoff/pending as cdac7:spec:hold_droop. No study point with a pfet shorter than 1 um meets the row (Sizing, Sampling switch).

inl misses at every crossing, as at every corner. The linearity bench reads 0.675 to 0.952 LSB of it from the plate's charge against voltage alone (inl_plate_lsb) and 0.075 to 0.285 LSB from the pedestal alone (inl_pedestal_lsb) over these crossings (Linearity, The plate's charge against voltage). It is listed in signoff/pending as cdac7:spec:inl.

The 1 ns edge on `sample` moves the pedestal by more than the 0.1 LSB of design review DR11 at sf, 1.98 V, 0 C (0.1002 LSB). It reads 0.094 LSB at ff, 1.98 V, 85 C and 0.097 LSB at the CI corner ff_1v98. No row reads this difference. It is open in the design review table.

## Commands

From the project's root after `make`:

```
signoff run signoff/cdac7.toml                                   (the limits and CI crossings, every row)
signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/signoff/crossing_BENCH_CROSSING
```

The second command made the figures of the once crossings. BENCH is each of linearity, transitions, settling, tracking, pedestal, energy and hold_droop, and CROSSING each of ff_1v62_85c, ss_1v62_lowpass, sf_1v62_0c, sf_1v62_85c, fs_1v62_0c and fs_1v62_85c, which is 42 runs. Each figure is read from the run's log under spec/BENCH/CROSSING in its folder (run.log, or command.log for linearity and energy). The figures of the limits and CI crossings are read from build/signoff/cdac7/spec/values.csv of the whole run and from the same logs there, which also hold the hold droop's parts, the edge difference and the parts of inl. The 42 runs were pinned to two cores, two at a time with one thread each, and took 7.9 minutes in all, from 7 s for a hold_droop or transitions run to 56 s for the longest energy run. The figures of the earlier switch are those of Dynamics, Hold droop, and those of the study's dummy shares are from Sampling switch, The block's switch.
