Bitline split at the sense enable
=================================

The first whole-macro runs read every bit right, but the critical column's
split when the sense enable rises was 816 mV at tt and 909 mV at fs (rw,
``split_mv``), not the 30 mV that the plan sizes the sense point for. The
critical cell's two read paths discharge a lightly loaded bitline (16 cells,
about 20 fF) in a few tens of picoseconds per 100 mV, while the sense enable
follows the far-end word line by 0.2 to 0.3 ns.

With such a split a read does not depend on the trim, so design review
finding 2 is open again in the macro: a trim that walks the wrong way would
still read right. The fix is not built yet. The sense enable has to follow the
word line much more closely, or the read current has to fall (a weaker or
underdriven access path), so that the split at the sense enable sits near
30 mV at ss. The rw bench prints ``split_mv`` at every corner for review.

The split is no row of the specification, and the access and supply rows
are met with the present sense point, so the item is no longer on the
pending list. The replica word line that would set the sense point is the
first step beyond the specification. Meanwhile rw counts every trim latch
that differs from the code the sequencer meant as an error, so a trim that
walks the wrong way now fails rw although every read is right.

The same plot shows blb of the critical column pulled from 1.2 V to about
0.8 V while the latch evaluates, with the mux still on. That is the
StrongARM's kickback through the PMOS mux; it does not reverse the decision
at this split, but at a 30 mV split the mux must open before evaluation.
