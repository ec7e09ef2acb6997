# sq_peakdet: hold error and decision memory

The first peak detector held the peak on 200 fF behind a 2 pF filter node and used an
NMOS-input StrongARM with a NAND latch. The peakdet bench at tt gave bigger = 1 for every swing
step, including 3 % lower.

Three causes were found with the bench's waveforms.

1. Loading the hold from the cleared level pulled the filter node down by charge sharing. The
   node had not recovered when the switch opened, so the held value sat 3 to 6 mV low.
2. The NAND latch loaded the two comparator outputs differently in each state. The side that
   lost the last decision was slower, so the comparator repeated its previous decision.
3. With the peak near 0.58 V the standard input pair worked below threshold. The decision took
   several nanoseconds and was set by kickback rather than by the input.

The fixes are 50 fF sample caps against a 4 pF filter with a stronger discharge, equal inverters
between the comparator and a NOR latch, and an nfet_01v8_lvt input pair.
