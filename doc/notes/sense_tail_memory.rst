====================================
Sense slice: tail memory in the trim
====================================

1 Failure
=========

With one firing a cycle the amplifier resets for only 4.3 ns to 4.6 ns
between firings (tt, ss and sf). The StrongARM's tail node has no reset
device and recovers through the input pair alone, so the second and third
firings of a trial bit start from a lower tail than the first (0.92 V
against 1.08 V at rest, tt sample 1). The two later firings agree with each
other at an offset 0.47 mV to 0.94 mV below the first, and the majority of
three always follows them. At tt sample 1 the sequencer's search then ends
at code 15 with 2.11 mV of residual offset, where the trim bench, which
fires from rest, ends at code 16 with 0.30 mV. The reach at this rate is
0.6 mV to 0.8 mV smaller than from rest (30.37 against 30.96 mV at tt sample
1, 19.63 against 20.41 mV at sf sample 17). No residual over the 5 mV limit
was found in the four samples run.

The figures come from the design review of the change to one firing a cycle
(finding 43), from a review deck that fired the extracted slice three times
a bit in one transient at 10 ns, on the trim bench's sample folders of
``signoff sim signoff/huiret.toml trim --corner tt --samples 20`` (and sf,
ss) on a merge with the same files as commit ea6f250. The deck is not in
the project.

2 Cause
=======

The tail keeps part of the previous firing, and the reset half of the clock
is too short for it to return to its rest level. Firing every two cycles
left about 15 ns, where the memory was smaller but not measured.

3 Fix
=====

A PMOS from the tail to VDD, gated by sae like the reset devices on sp and
sn, so that every firing starts from the same state. It changes the drawn
slice and comes with the slice redrawn at its column pitch. Until then rw
trims at the sequencer's rate with the macro's own sense-enable driver and
reads every bit right at every corner and sample, and the trim bench keeps
measuring from rest.
