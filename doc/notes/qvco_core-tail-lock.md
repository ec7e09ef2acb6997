# QVCO core: tail oscillator out of lock

## 1. What failed

The cross-coupled tail pair with a loop gain above one makes the TI-TQ resonator an oscillator
of its own. With a single fixed tail capacitance (resonance 4.17 GHz, trim code 1), band 16 held
quadrature at vtune 0.9 and 1.786 V but not at vtune 0 (f0 2.05 GHz, 2 f0 1.7 % below the tail
resonance): cores I and Q ran at different frequencies, traded amplitude and never locked.
Bands 0 and 31, whose 2 f0 lies 7 to 9 % from 4.1 GHz, behaved the same way. A tail damping
resistor (about 1 kohm across TI-TQ) widened nothing and made the state chaotic at every vtune.

## 2. Cause

An oscillating tail is locked by the cores' second harmonic only within a narrow range, about
1 % at the gain needed to make the in-phase and antiphase modes unstable. A 2-bit trim alone
cannot keep the resonator that close to 2 f0 over a 16 % tuning range.

## 3. Fix

A tracking bank across TI-TQ is switched by the band bits b0..b4 (a binary set of MIM pairs,
about 10 fF per bank unit, half the core's relative step), so the tail resonance follows the
band. The trim bank t0, t1 now moves the resonance by about 1 % a code. At trim code 1 the tail
resonates at about 4.48 GHz in band 0, 4.10 GHz in band 16 and 3.82 GHz in band 31 (AC analysis with
the cores biased, tt). With it, every one of the 64 band runs of the tuning bench ends within 20 degrees of
quadrature at tt. Bands 19 to 31 still read 72 to 82 degrees at vtune 0, at the end of their
22 ns window, and 86 to 93 degrees 15 ns later.
