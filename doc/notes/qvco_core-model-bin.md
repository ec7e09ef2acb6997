# QVCO core: fatal BSIM bin of nfet_01v8

An nfet_01v8 of 2 um per finger at L = 0.5 um (varactor W = 6, nf = 3) stops ngspice with
"Fatal: Pclm = -0.17741 is not positive" in bin 14 of the tt models. The varactor fingers were
changed to 3 um (W = 12, nf = 4), which uses a bin that checks clean.
