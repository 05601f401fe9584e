# written by make signoff-table from signoff run signoff/gusedge.toml, started on commit e316dee, verdict SIGNOFF OPEN

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each output's distance from the nearer edge of its best band, as a share of that band's span; the worst output | at least 10 | 21.62 | % | ff_cold temp=125 | 21.62 | 40.17 | met on the schematic |
| Ring frequency at 4 GHz, change per 1% of supply, control held as the loop filter holds it; the worse of +1% and -1% | at least 0, at most 0.3 | 0.0023 | %/% | tt temp=25 | 0.0023 | 0.1219 | met on the schematic |
| Skew between the rising-edge and falling-edge reference pulses, \|mean\| + 3 sigma over 200 seeds | at least 0, at most 8 | 4.704 | ps | ss_hot | 3.898 | 4.704 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, double-edge mode, 4 GHz | at most -30 | -37.517 | dBc | ff_cold duty=0.48 | -72.943 | -37.517 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, fallback mode, 4 GHz | at most -35 | -66.008 | dBc | ff_cold duty=0.52 | -69.224 | -66.008 | met on the schematic |
| Static phase offset of the detector and pumps at the 4 GHz operating point, double-edge mode, \|mean\| + 3 sigma over 50 fixed seeds, so that a mismatched part still holds lock within the lock row's 20 ps | at least 0, at most 20 |  | ps |  |  |  | not measured |
| Mismatch error of the proportional and of the integral pump current at the 4 GHz codes, each against the same corner's value without mismatch, \|mean\| + 3 sigma over the static offset's 50 fixed seeds; the larger | at least 0, at most 12 |  | % |  |  |  | not measured |
| Closed-loop peaking, double-edge mode, worst ratio | at most 1.5 | 1.2981 | dB | ff_cold | 1.2518 | 1.2981 | met on the schematic |
| Closed-loop peaking, fallback mode, worst ratio | at most 1.5 | 1.3167 | dB | ff_cold | 1.2643 | 1.3167 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, double-edge mode | at least 12 | 14.72 | MHz | ss_hot | 14.72 | 15.345 | met on the schematic |
| Highest -3 dB bandwidth over ratios, double-edge mode | at most 25 | 23.924 | MHz | ss_hot | 20.682 | 23.924 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, fallback mode | at least 6 | 6.9642 | MHz | ss_hot | 6.9642 | 7.49 | met on the schematic |
| Highest -3 dB bandwidth over ratios, fallback mode | at most 12.5 | 12.384 | MHz | ss_hot | 10.78 | 12.384 | met on the schematic |
| From a request for an adjacent output, band search included, until the phase error (mean of each rising/falling comparison pair) stays within 20 ps; worst step, duty 48 to 52% | at least 0, at most 1.5 | 1.2602 | us | ss_hot | 1.152 | 1.2602 | met on the schematic |
| As settling_double_edge, in fallback mode | at least 0, at most 2.5 | 1.7302 | us | ss_hot | 1.6921 | 1.7302 | met on the schematic |
| Integrated jitter at 4 GHz, 10 kHz to 100 MHz, double-edge mode, from simulated sensitivities and device noise | at least 0, at most 5 |  | ps |  |  |  | not measured |
| Stretch: integrated jitter as in the jitter row | at most 4 |  | ps |  |  |  | not measured (stretch) |
| Largest phase error (mean of each rising/falling comparison pair) over the last 32 comparisons after settling | at least 0, at most 20 | 12.658 | ps | tt | 9.607 | 12.658 | met on the schematic |
| Largest difference between ring cycles per divider cycle and N over ten reference cycles on transistors | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 1 when, after a phase step on transistors, the pumps move VCTRL the way that reduces the error | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| As lock, at the typical corner | at least 0, at most 20 | 12.658 | ps | tt | 12.658 | 12.658 | met on the schematic |
| As loop_count, at the typical corner | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| As loop_correction, at the typical corner | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power of every analog block in lock at 4 GHz, double-edge mode | at least 0, at most 12 | 1.3625 | mW | tt | 1.3625 | 1.3625 | met on the schematic |
| Largest difference of the model's and the transistors' response to a reference phase step, as a share of the step | at least 0, at most 20 | 2.46 | % | ss_hot | 2.46 | 4.11 | met on the schematic |
| Failed checks of the self-checking bench, the case where calibration can't succeed among them | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC violations left by the stock OpenROAD flow's router | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack at the fast corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
