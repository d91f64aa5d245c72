==================================================
Trim bench: the store run's slice started balanced
==================================================

1 Symptom
=========

In ``make offset-tail`` on the rearranged drawn slice (section 6 of the
offset tail note), sample 37 at sf gave no figure. Its store run stopped
with "Timestep too small; time = 6.37373e-09 ... trouble with node td",
during the write of the mid code, while every write line had been high for
2.2 ns and the written latches had settled.

The sample was rerun by hand, with the header of sf sample 1 of ``signoff
sim signoff/huiret.toml trim --corner sf --samples 3`` set to seed 37 and the
bench of commit 4031d18 (extracted slice, schematic timing block and trim
store). With the timing block as it stands the sample passed (offset
0.51 mV, range margin 16.21 mV, code 12). With the ready C-element's pull-up
PMOS set back to 0.3 um, as on the branch where the tail was run, the store
run stopped at exactly the same time and node. The C-element only decides
which sample meets the fault, as the cause below shows.

2 Cause
=======

The store run loads the trim store with a whole slice, whose sense enable
is held low. Its output latch is then held by its weak keeper alone, and the
deck gave its q and qb no initial condition, so the operating point left
them balanced at 0.497 V and 0.525 V. Both mux columns were off as well, so
the slice's inputs floated at 0.41 V. The mid-code write switches the code
lines of bits 0 to 3, which kicks lp and ln by up to 67 mV through the DAC.
The balanced latch then started to regenerate, and q had reached 0.35 V and
qb 0.67 V when the time step collapsed (waveforms of the failing store deck,
rerun by hand with every node saved). A storage node between 10% and 90% of
VDD at the start of a run breaks the project's rule on metastable starts.

3 Resolution
============

The loading slice's q starts at 0 and its qb at VDD, and column 0 is
selected as in trim mode, so its inputs sit on the precharged bitlines. The
store run now fails if q or qb of that slice lies between 10% and 90% of
VDD after the reset. The failing store deck passed by hand with either change
alone and with both. With both, the whole sample passed with the 0.3 um
C-element too (offset 0.55 mV, range margin 15.82 mV, code 12, the sense
run's resolutions of the note on the trim bench's cost).
