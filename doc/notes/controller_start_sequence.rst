Start of the trim sequence
==========================

The trim must end within 52 clock cycles of the reset release. A trim bit
takes at least ten cycles under the write rule: three firings of two cycles,
the decision's data change, the write of row k, the trial data change and the
write of row k-1, which ends on the edge where the next firing starts. The
last bit ends with done on the edge that ends its write, seven cycles after
its first firing.

1 First count
-------------

The first plan wrote rows 3 to 0 with zeros during reset (td reset to 0,
tw[3:0] reset to 1) and released the sequencer from a two-flop synchroniser.
The edges then fall as in the table below, counted from the release.

====  ================================================
edge  event
====  ================================================
2     synchroniser output high
3     tw[3:0] fall
4     td to ones
5     tw[4] rises
6     tw[4] falls, first firing of bit 4
53    done
====  ================================================

Done came on edge 53, one over. Taking tw[3:0] as the second stage would
have saved the cycle with four parallel second stages, which can resolve
differently when the first stage goes metastable.

2 Row 4 during reset
--------------------

Reset now writes row 4 with ones (td reset to 1, tw[4] reset to 1), and the
flip-flop of tw[4] is the synchroniser's second stage, so a single flip-flop
samples the first stage. The sequencer leaves its start step on the edge
after tw[4] has fallen, sets td to zeros, and writes rows 3 to 0 on the next
two edges. The first firing comes on edge 5 and done on edge 52.

A write that starts on the edge where a firing's high cycle ends would save
one cycle a bit (done on edge 48). It was not used, because a firing takes
its low cycle as well, and no write may overlap a firing.

At the assertion of reset, td and tw[4] change together. That write lasts
for the whole reset and one to two cycles after the release, so its data is
settled long before tw[4] falls, and even a short reset leaves at least one
whole cycle of write.
