# Wire loads doubled

Written by tools/wires.py from two signoff runs' values.csv. Every wire load is 0.15 fF in the
first and 0.30 fF in the second. A margin is the distance to the nearer limit in the row's unit,
positive where the row is met.

- 0.15 fF: written by make signoff-table from signoff run signoff/gusedge.toml, started on commit e316dee, verdict SIGNOFF OPEN
- 0.30 fF: written by make signoff-table from signoff run signoff/gusedge.toml, started on commit a3fa402, verdict SIGNOFF FAIL

Other changes between the two runs: the logic bench's model parameters were measured again (they predated the ring's bank resistors), the spur bench's run without a duty stops at once, and its seeded part changed, which the signoff runs leave out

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
| spur_double_edge | tt duty=0.48 | ≤ -30 dBc | -40.85 | -41.78 | 10.85 | 11.78 | +0.927 |
| spur_double_edge | tt duty=0.5 | ≤ -30 dBc | -69.55 | -67.42 | 39.55 | 37.42 | -2.14 |
| spur_double_edge | tt duty=0.52 | ≤ -30 dBc | -41.76 | -40.9 | 11.76 | 10.9 | -0.867 |
| spur_double_edge | ss_hot duty=0.48 | ≤ -30 dBc | -42.92 | -43.34 | 12.92 | 13.34 | +0.418 |
| spur_double_edge | ss_hot duty=0.5 | ≤ -30 dBc | -72.94 | -76.54 | 42.94 | 46.54 | +3.6 |
| spur_double_edge | ss_hot duty=0.52 | ≤ -30 dBc | -43.53 | -43.74 | 13.53 | 13.74 | +0.216 |
| spur_double_edge | ff_cold duty=0.48 | ≤ -30 dBc | -37.52 | -37.97 | 7.517 | 7.967 | +0.45 |
| spur_double_edge | ff_cold duty=0.5 | ≤ -30 dBc | -65.8 | -71.88 | 35.8 | 41.88 | +6.08 |
| spur_double_edge | ff_cold duty=0.52 | ≤ -30 dBc | -38.19 | -37.65 | 8.192 | 7.645 | -0.547 |
| spur_fallback | tt duty=0.48 | ≤ -35 dBc | -69.2 | -64.78 | 34.2 | 29.78 | -4.43 |
| spur_fallback | tt duty=0.5 | ≤ -35 dBc | -69.21 | -64.77 | 34.21 | 29.77 | -4.45 |
| spur_fallback | tt duty=0.52 | ≤ -35 dBc | -69.22 | -64.76 | 34.22 | 29.76 | -4.47 |
| spur_fallback | ss_hot duty=0.48 | ≤ -35 dBc | -66.85 | -71.65 | 31.85 | 36.65 | +4.8 |
| spur_fallback | ss_hot duty=0.5 | ≤ -35 dBc | -66.85 | -71.65 | 31.85 | 36.65 | +4.8 |
| spur_fallback | ss_hot duty=0.52 | ≤ -35 dBc | -66.85 | -71.65 | 31.85 | 36.65 | +4.8 |
| spur_fallback | ff_cold duty=0.48 | ≤ -35 dBc | -67 | -71.34 | 32 | 36.34 | +4.33 |
| spur_fallback | ff_cold duty=0.5 | ≤ -35 dBc | -66.96 | -71.45 | 31.96 | 36.45 | +4.5 |
| spur_fallback | ff_cold duty=0.52 | ≤ -35 dBc | -66.01 | -71.57 | 31.01 | 36.57 | +5.56 |
| peaking_double_edge | tt | ≤ 1.5 dB | 1.265 | 1.265 | 0.2352 | 0.2349 | -0.0003 |
| peaking_double_edge | ss_hot | ≤ 1.5 dB | 1.252 | 1.269 | 0.2482 | 0.2306 | -0.0176 |
| peaking_double_edge | ff_cold | ≤ 1.5 dB | 1.298 | 1.304 | 0.2019 | 0.1957 | -0.0062 |
| peaking_fallback | tt | ≤ 1.5 dB | 1.301 | 1.285 | 0.1994 | 0.2151 | +0.0157 |
| peaking_fallback | ss_hot | ≤ 1.5 dB | 1.264 | 1.281 | 0.2357 | 0.2186 | -0.0171 |
| peaking_fallback | ff_cold | ≤ 1.5 dB | 1.317 | 1.324 | 0.1833 | 0.1764 | -0.0069 |
| bandwidth_double_edge_low | tt | ≥ 12 MHz | 15.35 | 14.93 | 3.345 | 2.935 | -0.41 |
| bandwidth_double_edge_low | ss_hot | ≥ 12 MHz | 14.72 | 15.46 | 2.72 | 3.455 | +0.736 |
| bandwidth_double_edge_low | ff_cold | ≥ 12 MHz | 14.92 | 14.91 | 2.919 | 2.907 | -0.0117 |
| bandwidth_double_edge_high | tt | ≤ 25 MHz | 21.65 | 21.6 | 3.351 | 3.398 | +0.0464 |
| bandwidth_double_edge_high | ss_hot | ≤ 25 MHz | 23.92 | 25.21 | 1.076 | -0.2125 | -1.29 |
| bandwidth_double_edge_high | ff_cold | ≤ 25 MHz | 20.68 | 21.21 | 4.318 | 3.791 | -0.528 |
| bandwidth_fallback_low | tt | ≥ 6 MHz | 7.49 | 7.638 | 1.49 | 1.638 | +0.148 |
| bandwidth_fallback_low | ss_hot | ≥ 6 MHz | 6.964 | 7.704 | 0.9642 | 1.704 | +0.739 |
| bandwidth_fallback_low | ff_cold | ≥ 6 MHz | 7.446 | 7.395 | 1.446 | 1.395 | -0.051 |
| bandwidth_fallback_high | tt | ≤ 12.5 MHz | 11.09 | 11.06 | 1.408 | 1.437 | +0.0292 |
| bandwidth_fallback_high | ss_hot | ≤ 12.5 MHz | 12.38 | 13.06 | 0.1155 | -0.5632 | -0.679 |
| bandwidth_fallback_high | ff_cold | ≤ 12.5 MHz | 10.78 | 10.62 | 1.72 | 1.884 | +0.164 |
| settling_double_edge | tt | ≥ 0 and ≤ 1.5 us | 1.172 | 1.136 | 0.3278 | 0.3638 | +0.036 |
| settling_double_edge | ss_hot | ≥ 0 and ≤ 1.5 us | 1.26 | 1.168 | 0.2398 | 0.3317 | +0.0919 |
| settling_double_edge | ff_cold | ≥ 0 and ≤ 1.5 us | 1.152 | 1.184 | 0.348 | 0.3158 | -0.0322 |
| settling_fallback | tt | ≥ 0 and ≤ 2.5 us | 1.694 | 1.666 | 0.8059 | 0.8338 | +0.0279 |
| settling_fallback | ss_hot | ≥ 0 and ≤ 2.5 us | 1.73 | 1.708 | 0.7698 | 0.7918 | +0.022 |
| settling_fallback | ff_cold | ≥ 0 and ≤ 2.5 us | 1.692 | 1.72 | 0.8079 | 0.7799 | -0.028 |
| lock | tt | ≥ 0 and ≤ 20 ps | 12.66 | 16.69 | 7.342 | 3.311 | -4.03 |
| lock | ss_hot | ≥ 0 and ≤ 20 ps | 10.71 | 5.493 | 9.287 | 5.493 | -3.79 |
| lock | ff_cold | ≥ 0 and ≤ 20 ps | 9.607 | 4.858 | 9.607 | 4.858 | -4.75 |
| loop_count | tt | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_count | ss_hot | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_count | ff_cold | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_correction | tt | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| loop_correction | ss_hot | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| loop_correction | ff_cold | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| lock_typical | tt | ≥ 0 and ≤ 20 ps | 12.66 | 16.69 | 7.342 | 3.311 | -4.03 |
| loop_count_typical | tt | ≥ 0 and ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| loop_correction_typical | tt | ≥ 1 and ≤ 1 | 1 | 1 | 0 | 0 | +0 |
| power | tt | ≥ 0 and ≤ 12 mW | 1.363 | 1.41 | 1.363 | 1.41 | +0.0471 |
| model_agreement | tt | ≥ 0 and ≤ 20 % | 3.72 | 3.61 | 3.72 | 3.61 | -0.11 |
| model_agreement | ss_hot | ≥ 0 and ≤ 20 % | 2.46 | 2.85 | 2.46 | 2.85 | +0.39 |
| model_agreement | ff_cold | ≥ 0 and ≤ 20 % | 4.11 | 2.37 | 4.11 | 2.37 | -1.74 |
| logic_failures | tt | ≤ 0 | 0 | 0 | 0 | 0 | +0 |
| reset_unknowns | tt | ≤ 0 | 0 | 0 | 0 | 0 | +0 |
