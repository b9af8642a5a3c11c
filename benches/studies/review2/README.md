# Second review of the sampling switch

These studies check three cases raised in the second review of the cdac7 plan. `python3 run.py` runs every deck and prints the tables below, and `python3 run.py 1` (or 2, or 3) runs one case. PDK_ROOT must be set. Each ngspice run is single-threaded in batch mode, at most three run at once, and the outputs go to build/studies/review2 unless `--run-dir` says otherwise. The runner writes a setup.spice into each run folder with the `.lib` line, the temperature, the gate file and the parameters, and each deck includes it.

Models come from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt, ss, ff, sf and fs. Case 1 also repeats the on-resistance sweep with `libs.tech/ngspice/sky130.lib.spice` because the two libraries disagree. The 2 pF array, the input source, the gate drive with 100 ps edges and the precharge switch are ideal in every case, and case 2 is ideal throughout. Device junctions use ad = as = 0.29 W and pd = ps = 2 (W + 0.29) for one finger.

| File | Content |
| --- | --- |
| ron.spice | dc sweep of vin with 1 mV across three gate variants at once |
| track.spice | precharge to a start level, 10 ns of tracking, then the opening edge |
| gate_plain.spice, gate_lvt.spice | switch with half-size dummies on top, bodies at the rails |
| bottom.spice | ideal switch, array and bottom-plate driver for case 2 |
| run.py | runner and tables |

## Case 1, tracking and pedestal at ss, 1.62 V, 0 C

The peak on-resistance at W = 10 um was found in 1 mV steps of vin. The width is the one that gives tau = 10 ns / ln 256 = 1.80 ns on 2 pF, so 902 Ohm, scaled inversely with W. The pfet_01v8_lvt bins start at L = 0.35 um, so the lvt gate uses nfet_01v8_lvt at L = 0.15 um and pfet_01v8_lvt at L = 0.35 um.

| Gate | Library | Corner | Peak kOhm | At vin V | W for tau um |
| --- | --- | --- | --- | --- | --- |
| plain, bodies at rails | combined | ss, 0 C | 24.85 | 0.905 | 276 |
| plain, bodies at input | combined | ss, 0 C | 2.54 | 0.958 | 28 |
| lvt, bodies at rails | combined | ss, 0 C | 1.58 | 0.918 | 17.5 |
| plain, bodies at rails | combined | tt, 27 C | 4.88 | 0.903 | 54 |
| plain, bodies at rails | ngspice | ss, 0 C | 45.21 | 0.918 | 501 |
| plain, bodies at input | ngspice | ss, 0 C | 3.27 | 0.961 | 36 |
| lvt, bodies at rails | ngspice | ss, 0 C | 1.56 | 0.923 | 17.3 |
| plain, bodies at rails | ngspice | tt, 27 C | 5.47 | 0.898 | 61 |

The plan's table (5.5, 45 and 3.3 kOhm) matches the libs.tech/ngspice library. The combined library gives a plain-gate peak at ss that is about half as large. The transients below use the combined library at ss, 1.62 V and 0 C. Tracking is |top - vin| 10 ns after the gate starts to turn on, from the far rail at vin = 0.9 V. The pedestal is the held level minus the tracked level, with the top plate precharged to vin.

| Gate | W um | From 0 V, LSB | From 1.62 V, LSB | Pedestal at 0.2 V | At 0.9 V | At 1.4 V |
| --- | --- | --- | --- | --- | --- | --- |
| plain | 140 | 0.580 | 0.957 | +0.444 | -0.001 | -0.060 |
| plain | 170 | 0.381 | 0.635 | +0.580 | -0.001 | -0.082 |
| plain | 200 | 0.258 | 0.433 | +0.717 | -0.001 | -0.106 |
| plain | 276 | 0.107 | 0.180 | +1.051 | -0.000 | -0.172 |
| lvt | 18 | 0.037 | 0.106 | +0.016 | -0.000 | -0.009 |

The case holds for the plain gate with its bodies at the rails. Tracking needs about 190 um and the pedestal at vin = 0.2 V allows about 150 um, so no width meets both. The body-at-input fallback needs 28 um with the combined library and 36 um with the ngspice library, the source of the plan's 37 um. Its body-switching pedestal was not simulated here. The lvt gate at 18 um meets both limits with wide margin. No bootstrapped gate was tried.

The nfet_01v8 body cannot leave vss without a deep nwell. The Magic technology file extracts any pwell outside dnwell (64/18) as the global substrate, and the kit's only isolated-pwell device, sky130_fd_pr__res_iso_pw, is listed as a pwell resistor in deep nwell.

## Case 2, charge missing on the bottom plates

Rs = Rd = 500 Ohm and C = 2 pF give 1.0 ns each. The top plate starts at 0 V with vin = 1.62 V, a 128 LSB step. The held error is read 19.9 ns after the switch opens, when the bottom plate is back at 0 V.

| Tracking ns | vin - top at opening, LSB | Bottom plate at opening, LSB | Held error, LSB |
| --- | --- | --- | --- |
| 10 | 0.431 | 0.431 | 0.860 |
| 100 | 0.000 | 0.000 | 0.000 |

The case holds. The tracking check reads half the error, and the held sample is wrong by the full 0.86 LSB. The 10 ps opening ramp accounts for the 0.002 LSB gap to 128 exp(-5).

## Case 3, skewed corners

The plain gate is W = 40 um with bodies at the rails. The top plate is precharged to vin, tracks for 10 ns and is then opened. The pedestal is in LSB of vdd/128.

| Corner | Temp C | vdd V | At 0.2 V | At 0.9 V | At 1.4 V |
| --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.62 | +0.067 | -0.001 | -0.012 |
| tt | 27 | 1.98 | +0.133 | +0.001 | -0.006 |
| ss | 85 | 1.62 | +0.054 | -0.001 | -0.014 |
| ss | 85 | 1.98 | +0.105 | -0.000 | -0.007 |
| ff | 0 | 1.62 | +0.100 | -0.001 | -0.013 |
| ff | 0 | 1.98 | +0.189 | +0.002 | -0.007 |
| sf | 85 | 1.62 | +0.074 | -0.000 | -0.013 |
| sf | 85 | 1.98 | +0.129 | +0.002 | -0.006 |
| sf | 0 | 1.62 | +0.081 | -0.000 | -0.006 |
| sf | 0 | 1.98 | +0.154 | +0.003 | -0.003 |
| fs | 85 | 1.62 | +0.054 | -0.002 | -0.023 |
| fs | 85 | 1.98 | +0.109 | -0.002 | -0.013 |
| fs | 0 | 1.62 | +0.058 | -0.002 | -0.014 |
| fs | 0 | 1.98 | +0.129 | -0.001 | -0.008 |

The plan leaves sf and fs out, but at this width they do not change the result. At vin = 0.2 V the skewed corners fall inside the span of ss and ff. At 1.4 V fs at 85 C reaches -0.023 LSB against -0.014 LSB for ss, which is still far under 0.5 LSB. The worst pedestal of all is +0.189 LSB at ff, 1.98 V, 0 C.
