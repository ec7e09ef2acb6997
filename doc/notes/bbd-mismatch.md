# sq_bbd: mismatch, second round

## 1. Result

The first-cut schematic is kept unchanged. Each of the four changes tried in this round either
raised the null's sensitivity to input mismatch or moved the aperture and the tank load out of
their budgets (section 4). The mismatch figures below come from the bbd bench at tt, run as
single samples one after another from a copy of the signoff run deck with MC_MM_SWITCH=1 and
`.option seed=N`.

Seven samples were run (seeds 1 to 7). The spread of every I-Q and I+Q crossing null about its
own mean was pooled over the eight crossings (four per comparator, two detectors), which gives
48 degrees of freedom. The figures at tt are listed in the table below.

| Figure | Value | Samples |
|---|---|---|
| null sigma, I-Q and I+Q, pooled | 1.71 ps | 7 |
| null at 3 sigma | 5.1 ps | 7 |
| worst single null, imq | 3.79 ps | 7 |
| worst single null, ipq | 3.33 ps | 7 |
| worst single null, i (against its own aperture) | 3.56 ps | 7 |
| aperture, mean and sigma | 140.3 ps, 0.67 ps | 7 |
| bbd_signs_ok | 1 in every sample | 7 |

The target of 2 ps at 3 sigma is missed by a factor of about 2.5. The three samples of the first
round (about 1 ps sigma) understated the spread.

## 2. What sets the null

At the bench's 0.6 V per side the two input devices whose gates are high at a crossing carry
nearly all of the tail current, and the other two are almost off. Each comparator therefore
compares ip with qp (or in with qn), and two of its four input devices set the offset at any one
crossing. The rising and falling crossings use different pairs.

Gate steps were put in series with single devices of the imq comparator in a scratch copy of the
netlist, and the falling I-Q flip was found by bisection to 0.31 ps. The shifts at tt are listed
in the table below.

| Device stepped | Step | Flip shift |
|---|---|---|
| conducting input (MIimq_ip, W=4 L=0.25) | 5 mV | -0.65 ps |
| clocked tail (MTimq, W=4 L=0.15) | 10 mV | -0.37 ps |
| latch pull-down (MNop_imq, W=2 L=0.15) | 5 mV | under 0.31 ps |
| latch pull-up (MPop_imq, W=2 L=0.15) | 5 mV | under 0.31 ps |
| reset (MRop_imq) | 10 mV | under 0.31 ps |

With 4.5 mV sigma Vt per input device, the two conducting devices give about 0.8 ps sigma, and the
tail (about 7 mV sigma Vt) about 0.25 ps. The sampled 1.7 ps is about twice that sum, so the
single-device steps miss part of the spread (the devices that are nearly off, the reset and
clock devices, and the interaction of large steps), and it should be found by stepping every
device in turn before the next design.

## 3. Tank load

The bench now prints the load of the lagging detector on ip and qp in reset (c_tank_i_ff,
c_tank_q_ff, 20.7 fF each at tt). A scratch AC deck on the same netlist gave 22.3 fF, and the
difference was not traced. While the clock is high the input devices sit in triode with
the tail on, and a scratch AC run at that operating point gave about 31 fF on every tank node.
The 30 fF budget is therefore already used up during evaluation, and the mean over a 50 % clock
is about 27 fF. Any larger input device or coupling capacitor raises the evaluation load first.

## 4. Failed attempts

### 4.1 Summing gates

Each input gate summed two tank nodes through its own MIM capacitors (ip and qn on the x gate),
with one input device per side (W=8 or W=4, L=0.5). The gate's capacitance grows as the device
turns on, and the tank load, which is never below half the coupling capacitance, limits that
capacitor to about 13 fF. The gate carried only about 0.2 of I-Q at the decision, against 0.29
to 0.37 in reset, and the flip moved 0.26 ps per mV of input Vt, twice the first cut's
sensitivity. The aperture also moved to 171-180 ps. Not adopted.

### 4.2 Long latch devices

Latch devices of W=3 L=0.3 (4.7 mV instead of 11 mV sigma Vt) delayed regeneration until x and y
had fallen to about 0.3 V, with the input devices already in triode. The flip then moved
0.6 ps per mV of input Vt. Latch mismatch is not the main term (section 2), so the latch stays at
W=2 L=0.15.

### 4.3 Larger coupling capacitors, small I comparator

The I comparator and its Q load were shrunk to W=1 inputs on 4.5 fF capacitors, and the freed load
went to 32-40 fF coupling capacitors on the imq and ipq inputs (W=4 or W=6, L=0.25). The reset load
stayed at 25-30 fF, but the evaluation load rose to 35-44 fF. The aperture fell to 95-100 ps and
the input sensitivity to 0.06 ps/mV, with the tail's rising to 0.066 ps/mV. Eight detector copies
with mismatch in one scratch run (one crossing each) gave 0.85 ps sigma on the imq flip. That run
is not comparable with the bench's nulls, and the first cut was not run in it, so the gain is not
known. With the aperture 45 ps early and the evaluation load over budget, it was not adopted.

### 4.4 Delay pair ahead of the clock buffer

A pair of inverters (2/1 um and 4/2 um) ahead of the clock buffer was meant to bring the 95 ps
aperture of 4.3 back to 141 ps. It moved the aperture to 172 ps instead, and the flip moved
0.28 ps per mV of input Vt. The cause was not found in this round. Not adopted.

## 5. Open points

- The comparators see ip-qp (or in-qn) alone at a crossing, so a 2 f0 common-mode difference
  between the cores (the tails swing in antiphase) enters the decision. The bench drives pure
  sines and does not show it.
- The design of 4.3 should be run in the same scratch deck as the first cut, copy for copy,
  to find out whether it halves the spread. It needs the pulser moved to a 95 ps aperture.
- Meeting 2 ps at 3 sigma within the load budget needs a different input stage, for example a
  self-timed reset that ends evaluation once the decision is held. That would keep the input
  devices out of triode and free about 9 fF of evaluation load for larger devices.
