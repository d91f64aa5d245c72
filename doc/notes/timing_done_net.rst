=====================================
Timing block: two nets named done
=====================================

1 Symptom
=========

The first whole-macro run with the sequencer and the ready latch trimmed all
eight amplifiers (done on the 52nd edge, every code 15 without mismatch) and
raised ready at 545.7 ns, but no word line rose after it and the post script
found no read (rw at tt, nominal and three samples, schematic).

2 Cause
=======

The timing block's end-of-access net was named ``done``, and the sequencer's
new input to the ready latch took the same name as a port. The access-end
NAND gate and the controller's buffer drove one net, which held the access
register's reset on after ready, so every access was ignored.

3 Resolution
============

The end-of-access net is now ``finish``. The guard bench, which had passed
with the two nets joined, was run again with the fix.
