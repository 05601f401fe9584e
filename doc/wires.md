# Wire loads doubled

Written by tools/wires.py from two signoff runs' values.csv. Every wire load is 0.15 fF in the
first and 0.30 fF in the second. A margin is the distance to the nearer limit in the row's unit,
positive where the row is met.

- 0.15 fF: written by make signoff-table from signoff run signoff/gusedge.toml, started on commit e316dee, verdict SIGNOFF OPEN
- 0.30 fF: written by make signoff-table from signoff run signoff/gusedge.toml, started on commit ba35b18, verdict SIGNOFF OPEN

Other changes between the two runs: the logic bench's model parameters were measured again (they predated the ring's bank resistors), the spur bench's run without a duty stops at once, and its seeded part changed, which the signoff runs leave out; the crossover targets were lowered to 11.4 and 6.0 MHz (Design failures, Loop model), which moves every model row and the loop's codes; the settling run merges parallel copies of a device; the spur bench's search settles inside the closest sign change of the net charge; the first signoff run on the doubled loads, before the crossover change, was that of commit a3fa402 (SIGNOFF FAIL on the highest bandwidths at ss_hot, Design failures, Loop model)

| Row | Where | Limit | 0.15 fF | 0.30 fF | Margin at 0.15 fF | Margin at 0.30 fF | Move |
|---|---|---|---|---|---|---|---|
| band_margin | tt temp=-40 | ≥ 10 % | 40.17 | 38.88 | 30.17 | 28.88 | -1.29 |
| band_margin | tt temp=25 | ≥ 10 % | 38.58 | 35.87 | 28.58 | 25.87 | -2.71 |
| band_margin | tt temp=125 | ≥ 10 % | 33.85 | 32.02 | 23.85 | 22.02 | -1.83 |
| band_margin | ss_hot temp=-40 | ≥ 10 % | 35.48 | 31.77 | 25.48 | 21.77 | -3.71 |
| band_margin | ss_hot temp=25 | ≥ 10 % | 31.39 | 27.42 | 21.39 | 17.42 | -3.97 |
| band_margin | ss_hot temp=125 | ≥ 10 % | 29.41 | 28.17 | 19.41 | 18.17 | -1.24 |
| band_margin | ff_cold temp=-40 | ≥ 10 % | 34.41 | 34.58 | 24.41 | 24.58 | +0.17 |
| band_margin | ff_cold temp=25 | ≥ 10 % | 32.72 | 32.94 | 22.72 | 22.94 | +0.22 |
| band_margin | ff_cold temp=125 | ≥ 10 % | 21.62 | 21.91 | 11.62 | 11.91 | +0.29 |
| supply_sensitivity | tt temp=-40 | ≥ 0 and ≤ 0.3 %/% | 0.0462 | 0.0475 | 0.0462 | 0.0475 | +0.0013 |
| supply_sensitivity | tt temp=25 | ≥ 0 and ≤ 0.3 %/% | 0.0023 | 0.0048 | 0.0023 | 0.0048 | +0.0025 |
| supply_sensitivity | tt temp=125 | ≥ 0 and ≤ 0.3 %/% | 0.0638 | 0.0678 | 0.0638 | 0.0678 | +0.004 |
| supply_sensitivity | ss_hot temp=-40 | ≥ 0 and ≤ 0.3 %/% | 0.1219 | 0.1327 | 0.1219 | 0.1327 | +0.0108 |
| supply_sensitivity | ss_hot temp=25 | ≥ 0 and ≤ 0.3 %/% | 0.08 | 0.087 | 0.08 | 0.087 | +0.007 |
| supply_sensitivity | ss_hot temp=125 | ≥ 0 and ≤ 0.3 %/% | 0.007 | 0.0085 | 0.007 | 0.0085 | +0.0015 |
| supply_sensitivity | ff_cold temp=-40 | ≥ 0 and ≤ 0.3 %/% | 0.018 | 0.0175 | 0.018 | 0.0175 | -0.0005 |
| supply_sensitivity | ff_cold temp=25 | ≥ 0 and ≤ 0.3 %/% | 0.0042 | 0.0063 | 0.0042 | 0.0063 | +0.0021 |
| supply_sensitivity | ff_cold temp=125 | ≥ 0 and ≤ 0.3 %/% | 0.0395 | 0.0439 | 0.0395 | 0.0439 | +0.0044 |
| ref_skew | tt | ≥ 0 and ≤ 8 ps | 4.186 | 4.644 | 3.814 | 3.356 | -0.458 |
| ref_skew | ss_hot | ≥ 0 and ≤ 8 ps | 4.704 | 5.339 | 3.296 | 2.661 | -0.635 |
| ref_skew | ff_cold | ≥ 0 and ≤ 8 ps | 3.898 | 4.247 | 3.898 | 3.753 | -0.145 |
| spur_double_edge | tt duty=0.48 | ≤ -30 dBc | -40.85 | -42.25 | 10.85 | 12.25 | +1.4 |
| spur_double_edge | tt duty=0.5 | ≤ -30 dBc | -69.55 | -67.47 | 39.55 | 37.47 | -2.09 |
| spur_double_edge | tt duty=0.52 | ≤ -30 dBc | -41.76 | -41.61 | 11.76 | 11.61 | -0.149 |
| spur_double_edge | ss_hot duty=0.48 | ≤ -30 dBc | -42.92 | -43.95 | 12.92 | 13.95 | +1.02 |
| spur_double_edge | ss_hot duty=0.5 | ≤ -30 dBc | -72.94 | -78.47 | 42.94 | 48.47 | +5.52 |
| spur_double_edge | ss_hot duty=0.52 | ≤ -30 dBc | -43.53 | -44.29 | 13.53 | 14.29 | +0.767 |
| spur_double_edge | ff_cold duty=0.48 | ≤ -30 dBc | -37.52 | -38.63 | 7.517 | 8.632 | +1.11 |
| spur_double_edge | ff_cold duty=0.5 | ≤ -30 dBc | -65.8 | -72 | 35.8 | 42 | +6.2 |
| spur_double_edge | ff_cold duty=0.52 | ≤ -30 dBc | -38.19 | -38.32 | 8.192 | 8.324 | +0.132 |
| spur_fallback | tt duty=0.48 | ≤ -35 dBc | -69.2 | -67.28 | 34.2 | 32.28 | -1.92 |
| spur_fallback | tt duty=0.5 | ≤ -35 dBc | -69.21 | -67.29 | 34.21 | 32.29 | -1.93 |
| spur_fallback | tt duty=0.52 | ≤ -35 dBc | -69.22 | -67.3 | 34.22 | 32.3 | -1.92 |
| spur_fallback | ss_hot duty=0.48 | ≤ -35 dBc | -66.85 | -70.74 | 31.85 | 35.74 | +3.89 |
| spur_fallback | ss_hot duty=0.5 | ≤ -35 dBc | -66.85 | -70.74 | 31.85 | 35.74 | +3.89 |
| spur_fallback | ss_hot duty=0.52 | ≤ -35 dBc | -66.85 | -70.74 | 31.85 | 35.74 | +3.89 |
| spur_fallback | ff_cold duty=0.48 | ≤ -35 dBc | -67 | -76.41 | 32 | 41.41 | +9.41 |
| spur_fallback | ff_cold duty=0.5 | ≤ -35 dBc | -66.96 | -76.54 | 31.96 | 41.54 | +9.59 |
| spur_fallback | ff_cold duty=0.52 | ≤ -35 dBc | -66.01 | -76.71 | 31.01 | 41.71 | +10.7 |
| peaking_double_edge | tt | ≤ 1.5 dB | 1.265 | 1.282 | 0.2352 | 0.2181 | -0.0171 |
| peaking_double_edge | ss_hot | ≤ 1.5 dB | 1.252 | 1.256 | 0.2482 | 0.2436 | -0.0046 |
| peaking_double_edge | ff_cold | ≤ 1.5 dB | 1.298 | 1.322 | 0.2019 | 0.1779 | -0.024 |
| peaking_fallback | tt | ≤ 1.5 dB | 1.301 | 1.349 | 0.1994 | 0.1511 | -0.0483 |
| peaking_fallback | ss_hot | ≤ 1.5 dB | 1.264 | 1.332 | 0.2357 | 0.1684 | -0.0673 |
| peaking_fallback | ff_cold | ≤ 1.5 dB | 1.317 | 1.378 | 0.1833 | 0.1221 | -0.0612 |
| bandwidth_double_edge_low | tt | ≥ 12 MHz | 15.35 | 14.08 | 3.345 | 2.082 | -1.26 |
| bandwidth_double_edge_low | ss_hot | ≥ 12 MHz | 14.72 | 14.75 | 2.72 | 2.746 | +0.0262 |
| bandwidth_double_edge_low | ff_cold | ≥ 12 MHz | 14.92 | 13.58 | 2.919 | 1.582 | -1.34 |
| bandwidth_double_edge_high | tt | ≤ 25 MHz | 21.65 | 20.36 | 3.351 | 4.637 | +1.29 |
| bandwidth_double_edge_high | ss_hot | ≤ 25 MHz | 23.92 | 24.22 | 1.076 | 0.7848 | -0.291 |
| bandwidth_double_edge_high | ff_cold | ≤ 25 MHz | 20.68 | 20.27 | 4.318 | 4.726 | +0.407 |
| bandwidth_fallback_low | tt | ≥ 6 MHz | 7.49 | 6.972 | 1.49 | 0.9718 | -0.518 |
| bandwidth_fallback_low | ss_hot | ≥ 6 MHz | 6.964 | 7.108 | 0.9642 | 1.108 | +0.144 |
| bandwidth_fallback_low | ff_cold | ≥ 6 MHz | 7.446 | 6.804 | 1.446 | 0.8043 | -0.642 |
| bandwidth_fallback_high | tt | ≤ 12.5 MHz | 11.09 | 10.12 | 1.408 | 2.382 | +0.975 |
| bandwidth_fallback_high | ss_hot | ≤ 12.5 MHz | 12.38 | 11.99 | 0.1155 | 0.5053 | +0.39 |
| bandwidth_fallback_high | ff_cold | ≤ 12.5 MHz | 10.78 | 9.676 | 1.72 | 2.824 | +1.1 |
| settling_double_edge | tt | ≥ 0 and ≤ 1.5 us | 1.172 | 1.168 | 0.3278 | 0.3318 | +0.004 |
| settling_double_edge | ss_hot | ≥ 0 and ≤ 1.5 us | 1.26 | 1.276 | 0.2398 | 0.2237 | -0.0161 |
| settling_double_edge | ff_cold | ≥ 0 and ≤ 1.5 us | 1.152 | 1.228 | 0.348 | 0.2718 | -0.0762 |
| settling_fallback | tt | ≥ 0 and ≤ 2.5 us | 1.694 | 1.708 | 0.8059 | 0.7918 | -0.0141 |
| settling_fallback | ss_hot | ≥ 0 and ≤ 2.5 us | 1.73 | 1.75 | 0.7698 | 0.7498 | -0.02 |
| settling_fallback | ff_cold | ≥ 0 and ≤ 2.5 us | 1.692 | 1.758 | 0.8079 | 0.7419 | -0.066 |
| lock | tt | ≥ 0 and ≤ 20 ps | 12.66 | 18.31 | 7.342 | 1.69 | -5.65 |
| lock | ss_hot | ≥ 0 and ≤ 20 ps | 10.71 | 6.575 | 9.287 | 6.575 | -2.71 |
| lock | ff_cold | ≥ 0 and ≤ 20 ps | 9.607 | 4.994 | 9.607 | 4.994 | -4.61 |
| loop_count | tt | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_count | ss_hot | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_count | ff_cold | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_correction | tt | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| loop_correction | ss_hot | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| loop_correction | ff_cold | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| lock_typical | tt | ≥ 0 and ≤ 20 ps | 12.66 | 18.31 | 7.342 | 1.69 | -5.65 |
| loop_count_typical | tt | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_correction_typical | tt | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| power | tt | ≥ 0 and ≤ 12 mW | 1.363 | 1.409 | 1.363 | 1.409 | +0.046 |
| model_agreement | tt | ≥ 0 and ≤ 20 % | 3.72 | 3.85 | 3.72 | 3.85 | +0.13 |
| model_agreement | ss_hot | ≥ 0 and ≤ 20 % | 2.46 | 2.93 | 2.46 | 2.93 | +0.47 |
| model_agreement | ff_cold | ≥ 0 and ≤ 20 % | 4.11 | 1.22 | 4.11 | 1.22 | -2.89 |
| logic_failures | tt | ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| reset_unknowns | tt | ≤ 0 | 0 | 0 | 0 | 0 | +0 |
