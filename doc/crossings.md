# Crossings

The corners of the specification are the CI corners of signoff/cdac7.limits.toml. Its range (0 to 85 C, 1.62 to 1.98 V, every process and passive corner) also holds crossings that no CI corner takes: ss at 0 C, ff at 85 C, the slow and fast passives against the opposite transistors, and the skewed processes sf and fs. Each bench of the block was run once at each of these crossings, in its CI form, on the extracted block.

Three crossings are corners of the locked specification itself: ss at 1.62 V and 0 C, which binds tracking, and ff and fs at 1.98 V and 85 C, which bind the hold droop. The other crossings at which the block once missed a row are corners of signoff/cdac7.toml, so every row of the specification is judged there on every CI run. The others are corners of signoff/crossings.toml, which includes the project's configuration and is read only by `signoff sim`. `signoff sim --at` sets only the supply, the temperature and parameters, so the skewed processes and the swapped passives are given as corners of their own. The passives follow the process of each corner as in the limits: high with ss, low with ff, typical with sf and fs, except for the two corners with swapped passives.

## Results

The figures of the crossings in the limits and in signoff/cdac7.toml come from a whole `signoff run signoff/cdac7.toml`, and those of the others from one `signoff sim signoff/crossings.toml BENCH --corner CROSSING` each, all with the strip's nfet dummy at 0.35 of the switch, the linearity bench's charge method with the held charge folded in (doc/linearity.md), and the pedestal with the plate's movement after the hold (doc/dynamics.md). Every row holds at every crossing except inl, which misses at every corner and crossing (cdac7:spec:inl). The hand column is the energy bench's own count in its order of steps.

| Crossing | Kept | dnl (LSB) | inl (LSB) | dnl_transitions (LSB) | settling (LSB) | tracking (LSB) | pedestal (LSB) | edge difference (LSB) | energy (pJ) | hand (pJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss, 1.62 V, 0 C | limits | 0.088 | 0.503 | 0.089 | 0.0000 | 0.0003 | 0.356 | 0.033 | 9.95 | 8.30 |
| ff, 1.62 V, 85 C | once | 0.113 | 0.769 | 0.111 | 0.0026 | 0.0003 | 0.305 | 0.074 | 7.91 | 6.19 |
| ff, 1.98 V, 85 C | limits | 0.115 | 0.869 | 0.110 | 0.0005 | 0.0085 | 0.419 | 0.123 | 11.89 | 9.25 |
| ss, 1.62 V, 85 C, low passives | once | 0.113 | 0.783 | 0.114 | 0.0000 | 0.0003 | 0.309 | 0.034 | 7.85 | 6.19 |
| ff, 1.98 V, 0 C, high passives | CI | 0.089 | 0.820 | 0.087 | 0.0000 | 0.0041 | 0.350 | 0.096 | 14.84 | 12.39 |
| sf, 1.62 V, 0 C | once | 0.102 | 0.673 | 0.103 | 0.0000 | 0.0004 | 0.343 | 0.043 | 8.83 | 7.20 |
| sf, 1.62 V, 85 C | once | 0.102 | 0.801 | 0.101 | 0.0001 | 0.0002 | 0.260 | 0.070 | 8.85 | 7.20 |
| sf, 1.98 V, 0 C | CI | 0.105 | 1.018 | 0.102 | 0.0000 | 0.0003 | 0.396 | 0.122 | 13.19 | 10.75 |
| sf, 1.98 V, 85 C | CI | 0.103 | 0.954 | 0.100 | 0.0001 | 0.0003 | 0.317 | 0.099 | 13.22 | 10.75 |
| fs, 1.62 V, 0 C | once | 0.096 | 0.597 | 0.097 | 0.0000 | 0.0003 | 0.349 | 0.057 | 8.85 | 7.20 |
| fs, 1.62 V, 85 C | once | 0.097 | 0.575 | 0.094 | 0.0085 | 0.0004 | 0.272 | 0.045 | 8.88 | 7.20 |
| fs, 1.98 V, 0 C | CI | 0.099 | 0.756 | 0.096 | 0.0000 | 0.0003 | 0.240 | 0.072 | 13.21 | 10.75 |
| fs, 1.98 V, 85 C | limits | 0.098 | 0.637 | 0.094 | 0.0017 | 0.0015 | 0.336 | 0.091 | 13.28 | 10.75 |

msb_dnl_yield is run at the typical corner only, as the specification asks, and the layout rows do not depend on the corner. hold_droop has no bench yet (cdac7:spec:hold_droop).

## What was mended

With half-size dummies the pedestal missed at six of the crossings, all at 1.98 V: 0.71 LSB at ff, 85 C, 0.63 LSB at ff with high passives, 0.72 and 0.65 LSB at sf at 0 C and 85 C, and 0.53 and 0.51 LSB at fs at 0 C and 85 C, each at the lowest input. The cause is the one found at the CI corners tt_1v98 and ff_1v98 (doc/dynamics.md): the pedestal is positive over the whole range, so the nfet dummy takes back more channel charge than the switch leaves on the top plate, most at 1.98 V, where the channel holds the most charge. The strip now draws the nfet dummy at 0.35 of the switch width, and the largest held step over every corner and crossing is 0.38 LSB, at ff_1v98, or 0.47 LSB with the plate's movement after the hold that the pedestal figure now counts. No limit was eased and the switch width was kept.

## What stays open

The 1 ns edge on `sample` moves the pedestal by more than the 0.1 LSB of design review DR11 at ff_1v98 (0.128 LSB), at ff, 1.98 V, 85 C (0.123 LSB) and at sf, 1.98 V, 0 C (0.122 LSB). No row reads this difference. It is open in the design review table.

The off pfet_01v8_lvt of the switch leaks when its source and gate sit at vdd, most at ff and 85 C. No bench of the block sees it, because each holds vin near the top plate. Measured on tgate_lvt_w10 and scaled to the block, a conversion of an input near vdd at ff, 1.98 V, 85 C would lose about 7.6 LSB (doc/switch.md). The specification now holds a hold_droop row at every corner, so the finding is listed in signoff/pending as cdac7:spec:hold_droop until the hold_droop bench exists and the gate is mended.

## Commands

From the project's root after `make`:

```
signoff run signoff/cdac7.toml                                                   (the CI crossings, every row)
signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0           (the others)
```

BENCH is each of linearity, transitions, settling, tracking, pedestal and energy, and CROSSING each of ff_1v62_85c, ss_1v62_lowpass, sf_1v62_0c, sf_1v62_85c, fs_1v62_0c and fs_1v62_85c. The runs with half-size dummies were the same commands before the change. Each run took one folder and one thread.
