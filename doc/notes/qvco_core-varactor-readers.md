# QVCO core: quadrature lost at code 0 with the real readers

## 1. What failed

The first tuning bench with the real readers, the radio's load and vtune from sq_dac (commit
aac0fd2, tt) read every band in quadrature at code 127, but bands 0 to 16 at code 0 ended 118 to
177 degrees apart. Bands 17 to 31 held quadrature at both codes. The fine range from code 0 to
127 was 32 to 51 MHz, 3.5 to 4 band steps, where about 1.5 was planned. A scratch run of band 8
at vtune 0 with the readers (tt, 100 ns) showed the two cores at different frequencies, 2.0870
and 2.0935 GHz, beating rather than locked.

## 2. Cause

The varactor slices had been sized in scratch runs that loaded the tanks with 57 fF capacitors
instead of the readers, and with 26 fingers a side they held a large share of the tank. At
code 0 every slice but the lowest is inverted and its capacitance follows the gate swing, so a
difference in swing between the cores (the note "QVCO core: unequal core swings from the radio's
I-Q coupling") becomes a difference in frequency, which the tail coupling could not pull in.

## 3. Fix

The slices were halved to 3, 2, 2, 2 and 3 fingers (12 a side). In scratch runs with the readers
at tt (100 ns) band 8 at vtune 0 then ended 100.8 degrees apart and still closing, band 14 at
vtune 0 90.4 degrees and band 0 at 0.876 V 89.2 degrees. Band 31 at vtune 0 read 2.001 GHz at
ff_cold, so the fixed tank capacitors were enlarged from 17.4 to 17.6 um. The bench figures of
this core are in the note "QVCO core: band coverage and swing at ss_hot and ff_cold", section 4.
