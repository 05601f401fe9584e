# written by make signoff-table from signoff run signoff/gusedge.toml, started on commit ba35b18, verdict SIGNOFF OPEN

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each output's distance from the nearer edge of its best band, as a share of that band's span; the worst output | at least 10 | 21.91 | % | ff_cold temp=125 | 21.91 | 38.88 | met on the schematic |
| Ring frequency at 4 GHz, change per 1% of supply, control held as the loop filter holds it; the worse of +1% and -1% | at least 0, at most 0.3 | 0.0048 | %/% | tt temp=25 | 0.0048 | 0.1327 | met on the schematic |
| Skew between the rising-edge and falling-edge reference pulses, \|mean\| + 3 sigma over 200 seeds | at least 0, at most 8 | 5.339 | ps | ss_hot | 4.247 | 5.339 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, double-edge mode, 4 GHz | at most -30 | -38.324 | dBc | ff_cold duty=0.52 | -78.465 | -38.324 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, fallback mode, 4 GHz | at most -35 | -67.279 | dBc | tt duty=0.48 | -76.71 | -67.279 | met on the schematic |
| Static phase offset of the detector and pumps at the 4 GHz operating point, double-edge mode, \|mean\| + 3 sigma over 50 fixed seeds, so that a mismatched part still holds lock within the lock row's 20 ps | at least 0, at most 20 |  | ps |  |  |  | not measured |
| Mismatch error of the proportional and of the integral pump current at the 4 GHz codes, each against the same corner's value without mismatch, \|mean\| + 3 sigma over the static offset's 50 fixed seeds; the larger | at least 0, at most 12 |  | % |  |  |  | not measured |
| Closed-loop peaking, double-edge mode, worst ratio | at most 1.5 | 1.3221 | dB | ff_cold | 1.2564 | 1.3221 | met on the schematic |
| Closed-loop peaking, fallback mode, worst ratio | at most 1.5 | 1.3779 | dB | ff_cold | 1.3316 | 1.3779 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, double-edge mode | at least 12 | 13.582 | MHz | ff_cold | 13.582 | 14.746 | met on the schematic |
| Highest -3 dB bandwidth over ratios, double-edge mode | at most 25 | 24.215 | MHz | ss_hot | 20.274 | 24.215 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, fallback mode | at least 6 | 6.8043 | MHz | ff_cold | 6.8043 | 7.1077 | met on the schematic |
| Highest -3 dB bandwidth over ratios, fallback mode | at most 12.5 | 11.995 | MHz | ss_hot | 9.676 | 11.995 | met on the schematic |
| From a request for an adjacent output, band search included, until the phase error (mean of each rising/falling comparison pair) stays within 20 ps; worst step, duty 48 to 52% | at least 0, at most 1.5 | 1.2763 | us | ss_hot | 1.1682 | 1.2763 | met on the schematic |
| As settling_double_edge, in fallback mode | at least 0, at most 2.5 | 1.7581 | us | ff_cold | 1.7082 | 1.7581 | met on the schematic |
| Integrated jitter at 4 GHz, 10 kHz to 100 MHz, double-edge mode, from simulated sensitivities and device noise | at least 0, at most 5 |  | ps |  |  |  | not measured |
| Stretch: integrated jitter as in the jitter row | at most 4 |  | ps |  |  |  | not measured (stretch) |
| Largest phase error (mean of each rising/falling comparison pair) over the last 32 comparisons after settling | at least 0, at most 20 | 18.31 | ps | tt | 4.994 | 18.31 | met on the schematic |
| Largest difference between ring cycles per divider cycle and N over ten reference cycles on transistors | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 1 when, after a phase step on transistors, the pumps move VCTRL the way that reduces the error | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| As lock, at the typical corner | at least 0, at most 20 | 18.31 | ps | tt | 18.31 | 18.31 | met on the schematic |
| As loop_count, at the typical corner | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| As loop_correction, at the typical corner | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power of every analog block in lock at 4 GHz, double-edge mode | at least 0, at most 12 | 1.4085 | mW | tt | 1.4085 | 1.4085 | met on the schematic |
| Largest difference of the model's and the transistors' response to a reference phase step, as a share of the step | at least 0, at most 20 | 1.22 | % | ff_cold | 1.22 | 3.85 | met on the schematic |
| Failed checks of the self-checking bench, the case where calibration can't succeed among them | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC violations left by the stock OpenROAD flow's router | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack at the fast corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
