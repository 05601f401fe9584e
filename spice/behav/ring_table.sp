* Placeholder until fitted: band 3 is 4 GHz at VBP 0.32 V and -8 GHz/V, flat outside 0.10 to 0.55 V;
* band b is band 3 times 1.2**(3-b). Input is band + VBP, output GHz.
.model ring_table pwl(x_array=[-0.2500 0.1000 0.5500 0.7400 0.7500 1.1000 1.5500 1.7400 1.7500 2.1000 2.5500 2.7400 2.7500 3.1000 3.5500 3.7400 3.7500 4.1000 4.5500 4.7400 4.7500 5.1000 5.5500 5.7400 5.7500 6.1000 6.5500 6.7400 6.7500 7.1000 7.5500 7.7400]
+ y_array=[9.953280 9.953280 3.732480 3.732480 8.294400 8.294400 3.110400 3.110400 6.912000 6.912000 2.592000 2.592000 5.760000 5.760000 2.160000 2.160000 4.800000 4.800000 1.800000 1.800000 4.000000 4.000000 1.500000 1.500000 3.333333 3.333333 1.250000 1.250000 2.777778 2.777778 1.041667 1.041667]
+ input_domain=0.01 fraction=TRUE limit=TRUE)
