# Null trim: acquire after the trim undid it

## What failed

The first null trim in sq_logic (branch rtl-null at ed50bee) left the trim for acquire, as a
warm start without the trim does. Acquire always takes one whole-code step before it can see a
reversal. After the null lock at the zero-detuning code and a trim that puts the null within
half a step of the stable zero, every decision sits on one side, so that step is taken. At tt a
code is 234 kHz at band 12 (loop bench, clean-clone CI run at 9923b7c), and at beta 0.11 that
moves the held phase about 10 ps, 8 trim steps, off the null. Tracking at 1/64 of a code an
update then needs about 60 updates, 2.4 us, to bring it back, so the settling run could not
balance within its 3.5 us. This was found by working the sequence through with the loop
bench's figures, before any run of the trim on transistors.

## Cause

Acquire exists to pull in a frequency error of several codes quickly. After the zero search
(within 56 kHz) or the bench's zero-detuning start there is no such error left, and its first
step is a disturbance of the size that the trim has just removed.

## Fix

A trim that passes its balance check enters track directly, after the two settle cycles of the
sign synchroniser. A warm start without the trim still acquires. The Icarus null trim and shim
benches check the sequence.
