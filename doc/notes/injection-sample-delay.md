# Injection bench: the null against the sample-delay trim

The runs in this note used the first attempt at the pulser's sample-delay trim (branch
pulser-sd at 94971b2), which was not landed (design note "Pulser sample-delay trim: first
attempt, not landed"). The pulser in the tree has the trim's pins without its circuit, so the
bench's scans there find no slope, and its figures below describe that circuit, not the tree.

## 1. Method

The injection bench now measures the detector's null against the sample-delay code sd[5:0] of
sq_pulser in both quadrature senses, finds the code that puts the null on the lock point in each
sense, and reads the spur in a steady lock held there. Every null, lock point and offset is
stated in one frame: core I's rising crossing after the reference edge, with a null offset
(null less lock point) positive when it holds the cores slow (below 20 fref). The held detuning
is beta times the offset times f0 fref, with the same sign.

The kick of the free runs starts the cores in one sense at each corner. A second free run at
the preset trim code, with core Q kicked three quarters of a period after core I instead of a
quarter, starts them in the other sense, and the bench fails if it does not. The lock point of
that sense is bracketed by two pulses of its own, read against that free run.

The null is found in scans: runs with the sample clock on sq_bbd and one pulse every reference
period, each placed by core I's crossing after its edge, with the decision of the selected pair
(I-Q when Q leads I, I+Q when Q lags) read 1 ns after sclk rises. refclk is high for half of
each period, as in the loop, and two edges with inj_en low lead each scan in. The pulses land
off their planned frames by a line in the slot index (13 ps at the first slot and 32 ps at the
sixteenth in the first scan at tt, where the curve's fit and the sample clock's pull predict
less than the cores move), so every scan corrects the next of the same free run by the line
that it measured, and a first scan that holds no flip is run once more with its own line. The
scans of each sense are listed below.

| Scan | Code | Pulses | Reach | Use |
|---|---|---|---|---|
| first | 0 | 10 around each lock point | null offsets of -45 to +45 ps | null of both lock points at code 0, aperture, early polarity, and the guess for the next two |
| fine, target | the code that the first scan predicts for the lock point at 1.4 ps a code | 10 | +-9 ps | the null near the lock point |
| fine, spread | 12 codes from the target | 10 | +-9 ps | the slope |
| wide | either fine code, only when its scan holds no flip | 20 | +-22.5 ps around the same guess, without the drift line | as the scan it replaces |

The slope is the line through the two fine scans in ps a code. The trimmed code is the nearest
code to the line's zero, within 0 to 63, and the offset left there is carried along the slope
from the nearer fine scan. The steady lock of the kicked sense is held at that code, at the
detuning that the offset left asks for against the cores' frequency in a clocked run at that
code, and its spur on out_p - out_n replaces both earlier
spur figures (the lock at zero detuning and the lock on the null of one fixed placement). When
the line's zero lies outside the codes and the offset left would hold more than 0.8 of the lock
range (beta fref / (4 pi)), the steady lock is held at zero detuning instead, which is where the
cores sit with the null anywhere, and the bench says so (hold_on_null = 0).

At tt a further free run at 85 C (a second .temp after the corner's header) gives the lock
point at that temperature from its own pulses, and a fine scan at the kicked sense's target code
gives its null. The corner's own runs at 25 C give the other row, so the move covers 60 C. The
tt corner of the configuration is 25 C, not 27 C.

## 2. Runs and CPU

The bench was cut before the new runs were added: free runs of 36 ns instead of 52 ns, the
coarse curve over half a core period (six pulses, harmonics of 2 f0, since the curve repeats
every half period within 0.01 ps), first probes 4.5 ps either side of the fit's estimate so that
one round brackets each zero, the other trim codes started from the preset's bracketed zero,
the clocked run shortened to three edges, the bisection rounds of the null replaced by the
scans, and one steady lock instead of two.

The first form of the scans put a pulse every 4 ns with refclk high for 2 ns, as the bisection
rounds had. With the trim of 94971b2 sclk then also rose after refclk's falling edge, and at
some codes stayed high for 1.3 to 2.1 ns, so that a scan at code 6 found no sclk edge after one
refclk edge and stopped the bench (injection at tt, bench at 3c79705 with the pulser of 94971b2). Scratch
runs of that scan's deck gave a second sclk on the falling edge with refclk high for 2, 2.5, 4
and 5 ns at 4 to 8 ns spacing, none with the loop's 9.76 ns and half duty at code 32 and 63,
but one on every falling edge at code 0 even then, high for 1.5 to 1.8 ns. At the loop's rate
sclk's delay also settled over the first five edges (326.0, 319.4, 315.9, 314.1 and 313.1 ps at
code 32). The scans therefore run at the reference rate with two lead-in edges, at about twice
the CPU of the 4 ns slots.

## 3. Results at tt

The figures below are from the injection bench at tt through signoff sim (schematic, sq_pulser
of 94971b2, bench at f03e829). The bench took lock point a as the worse of the two lock points,
and the null offsets of the trim are those of lock point a. Q lags I after the kick (sense 0),
and the mirrored kick gives Q leading I (270.6 degrees).

| Figure | Value |
|---|---|
| lock points a and b, core I after the edge | 321.09 ps, 77.10 ps |
| a and b from the TI-TQ minimum | -23.53 ps, -23.47 ps |
| beta at a and b | 0.1056, 0.1069 |
| lock range from the curve, from beta | 0.859 MHz, 0.861 MHz |
| largest tail-trim step of lock point a | 0.91 ps (codes 1 to 2) |
| null offset at code 0, a and b, sense 0 (first scan, 8.6 ps apart) | -6.24 ps, -12.85 ps |
| sense 0: null offset at codes 4 and 16 (fine scans) | -1.59 ps, +14.20 ps |
| sense 0: slope, trimmed code, offset left, detuning left | 1.316 ps a code, 5, -0.27 ps, -6.1 kHz |
| sense 1: lock point a | 320.13 ps |
| sense 1: null offset at code 0 (first scan) | -13.82 ps |
| sense 1: null offset at codes 10 and 22 (fine scan, and a wide scan at 22) | +1.36 ps, +14.22 ps |
| sense 1: slope, trimmed code, offset left, detuning left | 1.071 ps a code, 9, +0.29 ps, +6.5 kHz |
| trimmed codes of the two senses apart | 4 codes |
| steady lock at code 5, sense 0: spur, phase part, amplitude part | -44.5 dBc, -47.0 dBc, -54.0 dBc |
| steady lock: held place less null, drift, frequency error | +11.67 ps, 1.43 ps a period, -613.5 kHz |
| CPU of the bench | 1625 s (40 runs) |

The figures against temperature are given below, sense 0, code 4, lock point a.

| Temperature | f0 | Lock point | Null | Null offset | beta | Held detuning |
|---|---|---|---|---|---|---|
| 25 C (the corner's runs) | 2.04992 GHz | 321.09 ps | 319.50 ps | -1.59 ps | 0.1056 | -35.3 kHz |
| 85 C | 2.04194 GHz | 327.79 ps | 313.50 ps | -14.29 ps | 0.1158 | -346.2 kHz |

The null moved -6.0 ps and the lock point +6.7 ps, so the null offset moved -12.7 ps over 60 C,
-0.212 ps per C and -5.18 kHz of held detuning per C. The architecture's budget assumed about
0.06 ps and 1.6 kHz per C, so a recalibration every 20 C leaves about 104 kHz instead of 32 kHz.
Most of the move is the lock point, which follows the pulse path's delay from the reference
edge, while the sample moved the other way. sq_bbd's own target (under 1 ps for 10 C at a held
sample delay) reads 1.0 ps for 10 C on the null alone.

## 4. Results at ss_hot

The figures below are from the bench at ss_hot at 8b2d470 (125 C, the same pulser). Lock point
a is again the worse one, and the kick gives sense 0.

| Figure | Value |
|---|---|
| lock points a and b, core I after the edge | 421.82 ps, 183.63 ps |
| a and b from the TI-TQ minimum | -28.12 ps, -27.98 ps |
| beta at a and b | 0.0787, 0.0800 |
| lock range from the curve, from beta | 0.693 MHz, 0.658 MHz |
| largest tail-trim step of lock point a | 0.56 ps (codes 0 to 1) |
| null offset at code 0, a and b, sense 0 (first scan) | -19.34 ps, -26.14 ps |
| sense 0: null offset at codes 2 and 14 (fine scan, and a wide scan at 14) | -12.06 ps, +27.31 ps |
| sense 0: slope, trimmed code, offset left, detuning left | 3.281 ps a code, 6, +1.06 ps, +18.4 kHz |
| sense 1: lock point a; null offset at codes 1 and 13 | 421.34 ps; -18.33 ps, +20.05 ps |
| sense 1: slope, trimmed code, offset left, detuning left | 3.198 ps a code, 7, +0.86 ps, +15.7 kHz |
| steady lock at code 6, sense 0: spur, phase part, amplitude part | -35.9 dBc, -37.2 dBc, -48.1 dBc |
| steady lock: held place less null, drift, frequency error | +2.64 ps, 1.08 ps a period, -384.5 kHz |
| sample clock's pull on the cores (clocked run at code 32, at code 6) | -832.7 kHz, 2.09906 GHz |
| CPU of the bench | 1560 s (36 runs) |

Over codes 2 to 14 the null moves 3.2 to 3.3 ps a code at ss_hot, about twice the sclk step
that the pulser bench reads there (1.53 to 1.87 ps), so one code moves the held detuning by
about 57 kHz, and half a code leaves up to 28 kHz against the 21 kHz of the detuning budget.
The offsets left at the trimmed codes (+1.06 and +0.86 ps) are within half a code. The spur of
the lock at the trimmed code, -35.9 dBc, fails -40 dBc, and the lock had not settled (it still
moved 1.1 ps a period).

## 5. What failed

**Steady lock at the trimmed code.** The lock at code 5 did not settle on the null: it sat
11.7 ps later and still moved 1.4 ps a period, with a frequency error of -613.5 kHz, so its spur
is that of a moving lock. The held period was set from the clocked run at code 32. At code 0
sclk also fires after refclk's falling edge and stays high for 1.5 to 1.8 ns (scratch runs of a
scan deck at the reference rate), which would load the tanks for longer and slow the cores;
whether code 5 does the same was not checked. That part belongs to sq_pulser (note "Pulser
sample-delay trim"). The held period now comes from a clocked run at the held code (87e0065),
and at ss_hot on that form the lock still moved 1.1 ps a period (section 4).

**ss_hot, first runs.** The bench stopped at ss_hot at be3f56d with "sense 0, code 23: no flip of the
detector within 41.2 ps of 406.4 ps". The first scan at code 0 put the null of lock point a at
about 419 ps, but its slots around lock point b slipped by about 170 ps between two pulses, so
the drift line that it passed on misplaced the fine scans at codes 11 and 23 by about 14 ps and
compressed them, and the wide scans, centred on the first null, did not reach the null at code
23. The wide scans now centre on their own guess without the drift line (1771205), and the run
at 8b2d470 of section 4 needed them at both senses.

**ff_cold.** The bench stopped at ff_cold at 1771205 with "sense 0: no flip of the detector at
code 0 within -28.0 to 44.0 ps of a lock point". The null of lock point a at code 0 lay below
the scan's reach (the retried scan, whose slots landed about 5 ps earlier, found it between its
first two slots at about 223 ps after the edge), so the first scan now reaches -45 to +45 ps
(8b2d470). ff_cold has not been run on that
commit.

**CPU.** The bench took 1625 s at tt and 1560 s at ss_hot against 600 s. The scans at the reference rate cost about
twice the 4 ns slots, a first scan that missed ran again, and both senses and the hot run add
free runs and probes. The cuts of section 2 were not enough to carry them.
