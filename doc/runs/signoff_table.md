# written by make signoff-table from signoff run signoff/gusedge.toml, started on commit c990d11, verdict SIGNOFF OPEN

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each output's distance from the nearer edge of its best band, as a share of that band's span; the worst output | at least 10 | 20.34 | % | ff_cold temp=125 | 20.34 | 40.88 | met on the schematic |
| Ring frequency at 4 GHz, change per 1% of supply, control held as the loop filter holds it; the worse of +1% and -1% | at least 0, at most 0.3 | 0.0041 | %/% | ff_cold temp=-40 | 0.0041 | 0.1365 | met on the schematic |
| Skew between the rising-edge and falling-edge reference pulses, \|mean\| + 3 sigma over 200 seeds | at least 0, at most 8 | 5.081 | ps | ss_hot | 4.103 | 5.081 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, double-edge mode, 4 GHz | at most -30 | -39.199 | dBc | ff_cold duty=0.48 | -80.681 | -39.199 | met on the schematic |
| Largest spur at a multiple of 250 MHz offset, fallback mode, 4 GHz | at most -35 | -65.215 | dBc | tt duty=0.48 | -71.299 | -65.215 | met on the schematic |
| Static phase offset of the detector and pumps at the 4 GHz operating point, \|mean\| + 3 sigma over 50 fixed seeds in each mode, the worse of double-edge and fallback, so that a mismatched part still holds lock within the lock row's 20 ps and inside the lock detector's window; a seed that fails fails the figure | at least 0, at most 20 | 14.587 | ps | ss_hot | 10.882 | 14.587 | met on the schematic |
| Mismatch error of each pump current (UP and DN of the proportional and of the integral pump) at the 4 GHz codes of each mode, from DC operating points, each against the same corner's value without mismatch, \|mean\| + 3 sigma over the static offset's 50 fixed seeds; the largest over both modes | at least 0, at most 12 | 11.434 | % | ff_cold | 8.863 | 11.434 | met on the schematic |
| Closed-loop peaking, double-edge mode, worst ratio | at most 1.5 | 1.3779 | dB | tt | 1.3664 | 1.3779 | met on the schematic |
| Closed-loop peaking, fallback mode, worst ratio | at most 1.5 | 1.4546 | dB | ff_cold | 1.397 | 1.4546 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, double-edge mode | at least 12 | 13.581 | MHz | ff_cold | 13.581 | 15.287 | met on the schematic |
| Highest -3 dB bandwidth over ratios, double-edge mode | at most 25 | 22.182 | MHz | ss_hot | 20.225 | 22.182 | met on the schematic |
| Lowest -3 dB bandwidth over ratios, fallback mode | at least 6 | 6.3699 | MHz | ff_cold | 6.3699 | 7.0676 | met on the schematic |
| Highest -3 dB bandwidth over ratios, fallback mode | at most 12.5 | 10.219 | MHz | ss_hot | 9.4539 | 10.219 | met on the schematic |
| From a request for an adjacent output, band search included, until the phase error (mean of each rising/falling comparison pair) stays within 20 ps; worst step, duty 48 to 52% | at least 0, at most 1.5 | 1.4882 | us | ff_cold | 1.1742 | 1.4882 | met on the schematic |
| As settling_double_edge, in fallback mode | at least 0, at most 2.5 | 2.0021 | us | ff_cold | 1.6982 | 2.0021 | met on the schematic |
| Integrated jitter at 4 GHz, 10 kHz to 100 MHz, double-edge mode, from simulated sensitivities and device noise | at least 0, at most 5 |  | ps |  |  |  | not measured |
| Stretch: integrated jitter as in the jitter row | at most 4 |  | ps |  |  |  | not measured (stretch) |
| Largest phase error (mean of each rising/falling comparison pair) over the last 32 comparisons after settling | at least 0, at most 20 | 1.844 | ps | ff_cold | 1.844 | 6.274 | met on the schematic |
| Largest difference between ring cycles per divider cycle and N over ten reference cycles on transistors | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 1 when, after a phase step on transistors, the pumps move VCTRL the way that reduces the error | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| As lock, at the typical corner | at least 0, at most 20 | 6.274 | ps | tt | 6.274 | 6.274 | met on the schematic |
| As loop_count, at the typical corner | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| As loop_correction, at the typical corner | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power of every analog block in lock at 4 GHz, double-edge mode | at least 0, at most 12 | 1.8853 | mW | tt | 1.8853 | 1.8853 | met on the schematic |
| Largest difference of the model's and the transistors' response to a reference phase step, as a share of the step | at least 0, at most 20 | 0.45 | % | tt | 0.45 | 5.45 | met on the schematic |
| Failed checks of the self-checking bench, the case where calibration can't succeed among them | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC violations left by the stock OpenROAD flow's router | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack at the fast corner with a 5% derate | at least 0 |  | ps |  |  |  | not measured |
