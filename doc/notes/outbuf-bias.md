# sq_outbuf: gate bias and tail headroom

## 1. Replica gate bias out of headroom

The first cut biased the input pair's gates from a diode stack, a pair replica on top of the
tail's mirror diode, fed by 100 uA mirrored from vbp. At tt the stack needs about 1.87 V,
because nfet_01v8 has a threshold of 0.65 V at the mirror diode and 0.8 V in the pair once its
source sits 0.4 V above the body. The feeding PMOS went into triode, the stack took 1.7 V, and
the outbuf bench read 1.45 mA instead of 4.0 mA. The gates are now biased from a res_high_po
divider at 0.84 of vdd (1.52 V), and the mirror diode takes the 100 uA alone.

## 2. Gate voltage at the largest input

With the divider at 1.62 V, a 400 mV peak input on ti lifted the gate to 1.96 V at tt, above the
1.95 V device limit. The divider was lowered to 1.52 V, which gives 1.86 V at 400 mV peak and
leaves the tail 0.40 V against a saturation voltage of 0.24 V. The tail was lengthened to
L = 0.5 um and given 42 fingers of the mirror unit, which keeps the block at 4.0 mA at that
lower drain voltage.

## 3. Scratch runs disagreed with signoff sim

Scratch decks run with ngspice outside signoff read 4.0 mA where `signoff sim` read 3.79 mA for
the same netlist. The kit's spinit sets `ngbehavior=hsa`, which changes how W and nf of
multi-finger devices are read, and the scratch folder had no .spiceinit. Scratch decks must run
with the kit's spinit copied to .spiceinit in their folder.
