# Null trim: the balance check failed a good trim

## What failed

The balance check after the trim counted early and late at the trimmed code alone and passed
when they differed by at most a quarter of the check. In ngspice the detector has no noise, so
with the null anywhere but exactly on the lock the calls at one code are all early or all late,
and a correct trim would have ended in cal_fail. The first shim test of the changed check
(tb/cosim_test on branch loop-null at eafee57 with the check below) also failed, because its
detector model dithered every other cycle, in step with the alternating codes.

## Cause

A trim to one code leaves the null anywhere within a step of the lock, and only noise makes
the calls at that code mix. A dither in the bench model at the same rate as the check's
alternation reads as a one-sided null.

## Fix

The balance check alternates the trimmed code with the next one up. A null between the two
gives both calls whatever the noise, and a trim that ran into a limit gives one call only. The
check passes when early and late each make at least an eighth of its updates. The shim test's
detector dithers over three cycles.
