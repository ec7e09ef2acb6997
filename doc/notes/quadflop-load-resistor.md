# sq_quadflop: CML loads too small

The first cut sized the CML load resistors (res_high_po W=0.35 L=3) from a sheet value of about
2 kohm per square. The kit gives 3.9 kohm for that resistor, so the 20 uA tails developed only
about 35 mV of swing, the latches did not hold, and sense read 1 in both quadrature senses. The
loads are now L=17 (17.9 kohm, 0.35 V swing), and the input bias ladder and gate bias resistors
were lengthened by the same factor. The quadflop bench then gives the right sense in all eight
cases at tt.
