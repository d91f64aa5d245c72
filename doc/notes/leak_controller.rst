Standby current of the controller
=================================

The first leak run at ff, 1.32 V and 27 C gave 3.92 nA a bit against the
2 nA limit. Splitting the supply showed 766 nA in the synthesised controller
(155 kit flip-flops and about 390 gates) and 166 nA in the rest of the macro,
so the controller alone costs 3.0 nA a bit. The plan budgeted 0.3 nA a bit
from a flip-flop leakage that holds at -40 C, where the kit's fast Liberty
gives 0.88 nA a flip-flop; at 27 C the kit flip-flop with its logic leaks
about 4.9 nA.

Keeping one copy of the registers instead of three would still leave about
1.4 nA a bit for the controller, over budget with the cells and periphery, so
the triplication is not the cause. The fix is not built yet: the 40 trim bits
can move into the column as long-channel latches beside each DAC, written by
the controller during the search, which leaves a sequencer of about 25
flip-flops. That change to the plan needs its own review. The row stays in
the pending list with this figure.
