# Thesis study

This file is written by benches/studies/thesis/study.py (`make study`). Edit the generator, not this file.

The behavioural model (shimtile/model.py) repeats sections 3.4 and 3.5 of "The implementation of a dual-mode DAC for an SAR ADC" for the four 6-bit arrays of its table 3.2, and adds the 7-bit array of cdac7. The numbers are compared with the thesis and gate nothing.

## Method

Every array converts with the scheme of cdac7, which is the method of section 4.2.2 of the thesis and not the plain SAR of chapter 3. The MSB is high while the top plate tracks the input, the threshold is vref / 2, and the output code is 2^n - 1 minus the final word. Transitions are found exactly by bisection on the input. DNL is taken over codes 1 to 2^n - 2 with LSB = (T(2^n - 1) - T1) / (2^n - 2), and INL against the line through the first and last transitions. The offset is T1 against its ideal place at 1 LSB, in ideal LSB.

The parasitic case gives each capacitor 20% of its value to vss at its upper plate. On the top plate that sums to 20% of every capacitor that reaches it. The middle node of each series chain and the LSB node behind the bridge carry 20% of the capacitors whose upper plate they are. The standard array has its 1 Cu termination, and the binarily split array has no termination, as in figure 3.15 of the thesis.

The mismatch case draws every unit capacitor as Cu (1 + sigma N(0, 1)) with sigma = 0.05, with no parasitic, on 200 samples with the fixed seeds 1 to 200. The table gives the mean over the samples of max |DNL| and max |INL|, and the worst sample in parentheses. The thesis shows one sample.

## 6-bit arrays

| Array | Offset (LSB) | Thesis | Max DNL (LSB) | Thesis | Max INL (LSB) | Thesis | Mismatch max DNL, mean (worst) | Thesis | Mismatch max INL, mean (worst) | Thesis |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| standard | 5.2 | 13.3 | 0.00 | 0.01 | 0.00 | 0.01 | 0.38 (1.10) | 0.65 | 0.29 (0.65) | 0.45 |
| LSB split | 5.4 | 14.1 | 0.09 | 0.2 | 0.09 | 0.02 | 0.55 (1.53) | 0.69 | 0.39 (0.86) | 0.45 |
| linearly split two bits | 6.5 | 17.5 | 0.55 | 0.89 | 0.53 | 0.18 | 0.75 (2.78) | 2.23 | 0.52 (1.45) | 0.97 |
| binarily split two bits | 5.2 | 12.7 | 0.40 | 0.52 | 0.38 | 0.18 | 0.76 (2.73) | 0.66 | 0.54 (1.49) | 0.45 |

The thesis reads its figures from a ramp whose input step is one sixth of an LSB, and allows INL against either the end points or a best-fit line. Read the same way, the 20% parasitic case gives:

| Array | Max DNL, ramp of 1/6 LSB (LSB) | Thesis | Max INL, best-fit line (LSB) | Thesis |
| --- | --- | --- | --- | --- |
| standard | 0.00 | 0.01 | 0.00 | 0.01 |
| LSB split | 0.21 | 0.2 | 0.05 | 0.02 |
| linearly split two bits | 0.66 | 0.89 | 0.28 | 0.18 |
| binarily split two bits | 0.39 | 0.52 | 0.20 | 0.18 |

## 7-bit array of cdac7

The array holds 32 to 1 Cu, a split LSB of two series units and a termination of two series units to vss. The parasitic case puts 20% of each unit on the top plate and 0.2 Cu on each split node. The MIM mismatch is the kit's, sw_mm_cmim / sqrt((w + dw)(l + dw)), read from the model files for square units of 1, 2 and 4 um.

| Array | Offset (LSB) | Max DNL (LSB) | Max INL (LSB) | Mismatch max DNL, mean (worst) | Mismatch max INL, mean (worst) | MSB pass share |
| --- | --- | --- | --- | --- | --- | --- |
| cdac7, sigma 0.05 | 10.8 | 0.09 | 0.09 | 0.749 (2.192) | 0.576 (1.243) | 0.50 |
| cdac7, 1 um unit, sigma 0.00409 | 10.8 | 0.09 | 0.09 | 0.063 (0.181) | 0.047 (0.100) | 1.00 |
| cdac7, 2 um unit, sigma 0.00219 | 10.8 | 0.09 | 0.09 | 0.034 (0.097) | 0.025 (0.054) | 1.00 |
| cdac7, 4 um unit, sigma 0.00113 | 10.8 | 0.09 | 0.09 | 0.017 (0.050) | 0.013 (0.028) | 1.00 |

![DNL and INL of the 7-bit array](linearity_7bit.png)

## Against the thesis

The results agree in kind. A parasitic on the top plate alone gives an offset and a gain error and leaves the standard array linear. Every modified array loses linearity to the parasitics of its extra nodes, and the linear split loses the most.

The offsets differ by a factor of 2.4 to 2.7. The thesis converts with the plain SAR of chapter 3, where the input and the DAC reach the comparator with different weights. Under the scheme of cdac7 the top plate samples the input with the MSB high, so only the steps shrink, by alpha = Ctot / (Ctot + Cp). The offset is then (2^(n-1) - 1)(1 - alpha), which is 5.2 LSB for the standard 6-bit array, and a unit test checks it against charge conservation.

The exact DNL with parasitics lies under the thesis's figure for every modified array, and the exact INL above it. Read the thesis's way, the LSB split gives 0.21 LSB of DNL against 0.20, because the ramp's step adds up to about 0.17 LSB to each reading. Against a best-fit line the INL falls to about half of the end-point figure, and the binarily split array then reads 0.20 LSB against the thesis's 0.18. The linearly split array still differs most, with 0.66 against 0.89 LSB of DNL and 0.28 against 0.18 LSB of INL. The thesis does not say where the parasitics of its four-unit chains sit, and the reason is not known.

The thesis finds that mismatch matters only for the linear split. Here the binarily split array is as bad as the linear one, with a mean of about 0.75 LSB. Its MSB group holds 8 units for 32 LSB, so each unit's error counts four times as much as in the standard array. The thesis shows one sample, and its 2.23 LSB for the linear split lies inside the spread of the 200 samples here, whose worst is 2.78 LSB.

At the kit's MIM mismatch even the 1 um unit keeps the worst sample's DNL far under 0.5 LSB, so matching does not set the unit size of cdac7.
