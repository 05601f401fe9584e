# written by make signoff-table from signoff run signoff/gusedge.toml, started on commit a3fa402, verdict SIGNOFF FAIL

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each output's distance from the nearer edge of its best band, as a share of that band's span; the worst output | at least 10 | 21.91 | % | ff_cold temp=125 | 21.91 | 38.88 | met on the schematic |
| Ring frequency at 4 GHz, change per 1% of supply, control held as the loop filter holds it; the worse of +1% and -1% | at least 0, at most 0.3 | 0.0048 | %/% | tt temp=25 | 0.0048 | 0.1327 | met on the schematic |
| Skew between the rising-edge and falling-edge reference pulses, \|mean\| + 3 sigma over 200 seeds | at least 0, at most 8 | 5.339 | ps | ss_hot | 4.247 | 5.339 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, double-edge mode, 4 GHz | at most -30 | -37.645 | dBc | ff_cold duty=0.52 | -76.542 | -37.645 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, fallback mode, 4 GHz | at most -35 | -64.756 | dBc | tt duty=0.52 | -71.649 | -64.756 | met on the schematic |
| Static phase offset of the detector and pumps at the 4 GHz operating point, double-edge mode, \|mean\| + 3 sigma over 50 fixed seeds, so that a mismatched part still holds lock within the lock row's 20 ps | at least 0, at most 20 |  | ps |  |  |  | not measured |
| Mismatch error of the proportional and of the integral pump current at the 4 GHz codes, each against the same corner's value without mismatch, \|mean\| + 3 sigma over the static offset's 50 fixed seeds; the larger | at least 0, at most 12 |  | % |  |  |  | not measured |
| Closed-loop peaking, double-edge mode, worst ratio | at most 1.5 | 1.3043 | dB | ff_cold | 1.2651 | 1.3043 | met on the schematic |
| Closed-loop peaking, fallback mode, worst ratio | at most 1.5 | 1.3236 | dB | ff_cold | 1.2814 | 1.3236 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, double-edge mode | at least 12 | 14.907 | MHz | ff_cold | 14.907 | 15.455 | met on the schematic |
| Highest -3 dB bandwidth over ratios, double-edge mode | at most 25 | 25.212 | MHz | ss_hot | 21.209 | 25.212 | missed on the schematic |
| Lowest -3 dB bandwidth over ratios, fallback mode | at least 6 | 7.3949 | MHz | ff_cold | 7.3949 | 7.7035 | met on the schematic |
| Highest -3 dB bandwidth over ratios, fallback mode | at most 12.5 | 13.063 | MHz | ss_hot | 10.616 | 13.063 | missed on the schematic |
| From a request for an adjacent output, band search included, until the phase error (mean of each rising/falling comparison pair) stays within 20 ps; worst step, duty 48 to 52% | at least 0, at most 1.5 | 1.1842 | us | ff_cold | 1.1362 | 1.1842 | met on the schematic |
| As settling_double_edge, in fallback mode | at least 0, at most 2.5 | 1.7201 | us | ff_cold | 1.6662 | 1.7201 | met on the schematic |
| Integrated jitter at 4 GHz, 10 kHz to 100 MHz, double-edge mode, from simulated sensitivities and device noise | at least 0, at most 5 |  | ps |  |  |  | not measured |
| Stretch: integrated jitter as in the jitter row | at most 4 |  | ps |  |  |  | not measured (stretch) |
| Largest phase error (mean of each rising/falling comparison pair) over the last 32 comparisons after settling | at least 0, at most 20 | 16.689 | ps | tt | 4.858 | 16.689 | met on the schematic |
| Largest difference between ring cycles per divider cycle and N over ten reference cycles on transistors | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 1 when, after a phase step on transistors, the pumps move VCTRL the way that reduces the error | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| As lock, at the typical corner | at least 0, at most 20 | 16.689 | ps | tt | 16.689 | 16.689 | met on the schematic |
| As loop_count, at the typical corner | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| As loop_correction, at the typical corner | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power of every analog block in lock at 4 GHz, double-edge mode | at least 0, at most 12 | 1.4096 | mW | tt | 1.4096 | 1.4096 | met on the schematic |
| Largest difference of the model's and the transistors' response to a reference phase step, as a share of the step | at least 0, at most 20 | 2.37 | % | ff_cold | 2.37 | 3.61 | met on the schematic |
| Failed checks of the self-checking bench, the case where calibration can't succeed among them | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC violations left by the stock OpenROAD flow's router | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack at the fast corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
