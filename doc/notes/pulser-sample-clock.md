# Pulser sample clock

## 1. Design

sclk is made by two stages that copy the start of the pulse path. A three-high NAND stack
(M21 to M23, 8.5 um, pull-up M24 4 um) copies the gate M7 to M12 with its width and enable
inputs tied high, and an inverter equal to the gate driver M13, M14 (M25, M26, 6/12 um) drives
the sq_bbd clock input directly. The detector's own two-stage clock buffer and comparator then
stand against the pulse path's switch drivers, switches and half pulse width, so the sample
instant and the pulse centre are both set by chains of the same gate types.

The table below gives the placement at tt (signoff sim, schematic). The injection bench takes
the pulse centre as the centroid of the sink current on TI, the pulser bench as the mean of the
TI and TQ centroids, 8 ps later.

| Quantity | Bench | Value |
|---|---|---|
| refclk 50 % to pulse centre | pulser | 305.8 ps |
| sclk 50 % to pulse centre | pulser | -136.1 ps |
| sclk 50 % to pulse centre | injection | -129.9 ps |
| sclk 50 % to effective sample of I+Q, from the decisions | injection | 127.7 ps |
| detector null less stable zero (null_offset_ps) | injection | -1.5 ps |
| detuning held by that offset (null_detuning_khz) | injection | -36 kHz |
| charge per pulse | pulser | 0.251 pC |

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
detector sampled about 110 ps after the lock point and would have held a detuning of about
2 MHz, beyond the lock range. The last two stages were removed. With the sharper edge of the
6/12 um driver the aperture is shorter (128 ps at tt in the injection bench), because part of it
is the detector's first clock inverter waiting for a slow input. The aperture therefore depends
on the sclk edge, and the placement must be checked again once the sclk wire is drawn.

The copy of the gate at the same 6 um width as M7 to M9 left the sample 11.7 ps after the lock
point at tt (injection bench). Widening the stack to 8.5 um moves the sample earlier by about
13 ps, partly because sb falls sooner and partly because M21 loads rc, which moves the pulse
centre later by about 4 ps. The slower rc edge also widens the pulse from 68.9 to 70.6 ps and
raises the charge from 0.234 to 0.251 pC (pulser bench), which raises beta from 0.110 to 0.117
(injection bench).
