# Pulser sample clock

## 1. Design

sclk is made by two stages that copy the start of the pulse path. A three-high NAND stack
(M21 to M23, pull-up M24 4 um) copies the gate M7 to M12 with its width and enable inputs tied
high, and an inverter equal to the gate driver M13, M14 (M25, M26, 6/12 um) drives the sq_bbd
clock input directly. The detector's own two-stage clock buffer and comparator then stand
against the pulse path's switch drivers, switches and half pulse width, so the sample instant
and the pulse centre are both set by chains of the same gate types.

M21 is 8.5 um wide. Its gate sits on rc, so its width is part of the pulse timing and is left
alone when the sample is moved. The held devices M22 and M23 (4 um) set how fast sb falls, and
they are the trim for the sample instant, because they load nothing in the pulse path.

The table below gives the placement at tt (signoff sim, schematic, second-round core). The
injection bench takes the pulse centre as the centroid of the sink current on TI, the pulser
bench as the mean of the TI and TQ centroids.

| Quantity | Bench | Value |
|---|---|---|
| refclk 50 % to pulse centre | pulser | 304.5 ps |
| sclk 50 % to pulse centre | pulser | -113.8 ps |
| sclk 50 % to pulse centre | injection | -107.2 ps |
| sclk 50 % to effective sample of I+Q, from the decisions | injection | 122.4 ps |
| null offset, null less stable zero as core I's crossing after the edge (null_offset_ps) | injection | 0.55 ps |
| detuning held by that offset (null_detuning_khz) | injection | 9.7 kHz |
| beta | injection | 0.0849 |
| lockrange_mhz | injection | 0.678 MHz |
| charge per pulse | pulser | 0.251 pC |
| pulse width | pulser | 70.6 ps |

## 2. Choice of edge

The sample can land on the lock point in two ways: about 120 ps before the pulse centre on the
same refclk edge, or half a core period (about 245 ps) later. The earlier tap was chosen. The
delay from refclk to the sample then passes the same number and kind of gates as the delay from
refclk to the pulse centre, so the two scale together over process, supply and temperature. The
later tap would need about 245 ps of extra gate delay to match a half period that is set by the
tank, and a 20 to 30 % change in gate delay over corners would move the sample by 50 ps or more.

## 3. What failed

The first sample path took sclk four stages after the gate copy, through a 1.2/2.4 um inverter
into a 4/8 um driver, and was placed for an assumed 30 ps detector aperture. The aperture of
sq_bbd is 141 ps with a slow sclk edge (a kit inv_2 in the bbd bench, or the old driver), so the
detector sampled about 110 ps late, a null offset of about +110 ps that would have held the
cores about 2 MHz slow, beyond the lock range. The last two stages were removed. With the sharper edge of the
6/12 um driver the aperture is shorter (128 ps at tt in the injection bench), because part of it
is the detector's first clock inverter waiting for a slow input. The aperture therefore depends
on the sclk edge, and the placement must be checked again once the sclk wire is drawn.

The copy of the gate at the same 6 um width as M7 to M9 left a null offset of +11.7 ps at tt
(injection bench), which holds the cores slow. Widening the stack to 8.5 um moves the sample earlier by about
13 ps, partly because sb falls sooner and partly because M21 loads rc, which moves the pulse
centre later by about 4 ps. The slower rc edge also widens the pulse from 68.9 to 70.6 ps and
raises the charge from 0.234 to 0.251 pC (pulser bench), which raises beta from 0.110 to 0.117
(injection bench).

The second-round core left a null offset of -25.15 ps at tt (null_detuning_khz -438.6, cores
held fast, injection bench). sclk stayed at -129.5 ps against the pulse
centre and the aperture on the new tanks is 6.5 ps shorter (121.2 against 127.7 ps), so about
17 ps of the move lies between the new core's stable zero and the zero crossing of I+Q.
Narrowing M22 and M23 from 8.5 to 4 um delays the fall of sb and moves sclk 22.3 ps later, and
the slightly slower sclk edge lengthens the aperture by 1.2 ps. The null moved 25.7 ps, 2.2 ps
more than these two together. The 20 to 80 % rise of sclk goes from 34 to 40 ps (pulser bench
deck run with an added rise measure). M21 kept its width, so charge and pulse width did not
move (0.251 pC, 70.6 ps, pulser bench), and the pulse centre is 1.2 ps earlier from the
coupling of sb back onto rc through M21 and M24. A first try at 3.9 um gave null_offset_ps 1.57
(27.6 kHz, injection bench).
