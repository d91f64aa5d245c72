========================================
Drawn sense slice: offset from its wiring
========================================

1 Failure
=========

The first drawing of the sense slice passed DRC and LVS, but its extracted
netlist gave an untrimmed offset of 10.43 mV at tt without mismatch, where
the schematic gives 0.12 mV (``signoff sim signoff/core.toml trim --corner
tt``). The trim took it out (code 10, residual 0.27 mV), but the range
margin fell from 51.8 mV to 16.6 mV before any mismatch.

2 Cause
=======

Each device row of the slice has horizontal Metal2 channels, one track a
net. The tracks of the pairs were nested about the middle of a channel
(sp inp lp ln inn sn), and every other net of the channel, the sense enable
among them, ran above the nest. The right-hand nets ln, inn and sn were
therefore nearer the sense enable and the supply tracks than lp, inp and sp.
The extracted netlist showed 0.50 fF from sae to ln against 0.15 fF to lp,
0.29 fF to inn against 0.10 fF to inp, and 1.1 fF more from sn to the
supplies than from sp. Rebuilding the netlist without chosen groups of
capacitors located the offset on lp and ln: without the sense enable's
capacitors it fell to 4.9 mV, without every capacitor on lp and ln to
1.5 mV.

3 Fix
=====

The sense enable now has a Metal3 spine on each side of the axis and runs in
the middle of each nest, so it couples alike into both halves (1.12 fF to lp,
1.22 fF to ln). That took the offset to 7.54 mV. Each nest now also has a
vss guard track on each side, one free track away, so the nets at both ends
of a nest see the same neighbour. The offset at tt without mismatch is
1.37 mV (code 15, residual 0.20 mV, range margin 22.5 mV; same command).
The guards add about 8 fF to lp and ln, a sixth of their wiring, and the
slice grew from 4,903 to 5,674 um2.

The lp and ln wiring still differs by 0.3 fF (52.6 fF and 52.9 fF), the
code-line wells of the two DAC halves by 0.4 fF, and sp and sn by 0.6 fF.
The trim removes what is left with the mismatch.

4 Reach of the trim on the drawn slice
=======================================

The DAC moves the offset by loading lp or ln with its units, so its step is
the units' share of the load on lp and ln. The drawn slice adds 52.6 fF of
wiring to each of them, and the step shrinks with it. Over the samples of
``make offset-tail`` that ran (section 4 of the offset tail note), the mean
step at sf is 1.02 mV against 2.43 mV on the schematic, and the reach 15.1
to 17.5 mV against 35.9 to 41.8 mV. Sample 6 at sf (one of the 20 samples of
the trim_range row) ends at code 0 with a range margin of -0.20 mV, so the
row trim_range is missed on the drawn slice. The residual after trim stays
small (3.36 mV at most at sf), because the step is small.

The DAC was sized for the schematic's load. Scaling its units up would
restore the reach but load lp and ln further, which already sets the read
access (the note on the drawn slice's read access). The fix for both is a
compact slice with short lp and ln routes, which the pending list keeps open.

5 Rearranged slice
==================

The slice was later rearranged to shorten lp, ln, inp and inn and to shield
lp from ln (section 5 of the note on the drawn slice's read access). Its
offset at tt without mismatch is then 2.15 mV (code 15, residual 0.12 mV,
range margin 29.49 mV; ``signoff sim signoff/core.toml trim --corner tt``).
The remaining split of the wiring is 0.5 fF between lp and ln (32.7 fF and
33.2 fF) and 0.8 fF between sp and sn. With a third of the wiring gone from
lp and ln, the DAC's reach at sf returns to most of the schematic's, and
the trim_range row is met on the drawn slice (section 6 of the offset tail
note).
