=====================
Drawn bitcell and tile
=====================

1 Design
========

Each half of the bitcell holds one node of each same-value pair, so a and c
(and b and d) lie in different halves. The nearest diffusions of a and c are
2.26 um apart, as are those of b and d. Word lines run in x on Metal3 with a
poly strip under the n-channel row, bit lines in y on Metal2, and rows are
mirrored about the rails. The substrate tie (the kit's ptap1) runs under the
vss rail and the well tie under the vdd rail. The well tie is drawn by hand,
because the kit's ntap1 adds an nBuLay that a strip this narrow breaks
(NBL.a).

2 Size against the estimate
===========================

The drawn cell is 5.34 um along the word line and 3.66 um along the bitline,
against the 4.5 um by 2.4 um that the schematic's wire estimates assumed, so
its area is 1.8 times the estimate. The two halves are each one n-channel
chain sharing vss, and the gates between halves need three gate-contact
levels between the n-channel and p-channel rows. Under the n-channel row run
three Metal3 tracks (the word line and two straps joining the inner bl and
blb contacts to the edge lines). The wire estimates of the bitlines, the
word lines and the trim write lines now use the drawn pitch (11.71 fF a
bitline and 17.09 fF a word line at 0.2 fF/um).

3 Merged nodes
==============

One intermediate drawing had two Via1 cuts 0.205 um apart against the 0.22 um
of the rule. DRC flagged the spacing, and LVS found nodes b, c and d merged
into one net. Spacing the cuts apart cleared both. The cause of the merge
was not isolated further.

4 Tile
======

The tile places the two columns side by side and mirrors the upper row about
the vdd rail. The two vss rails at its top and bottom are joined by the
array's supply grid at its edge, which the configuration states (joined).
