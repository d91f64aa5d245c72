Standby current of the controller
=================================

The first leak run at ff, 1.32 V and 27 C gave 3.92 nA a bit against the
2 nA limit. Splitting the supply showed 766 nA in the synthesised controller
(155 kit flip-flops holding three voted copies of the codes, with about 390
gates) and 166 nA in the rest of the macro, so the controller alone cost
3.0 nA a bit. At 27 C a kit flip-flop with its share of logic leaks about
4.9 nA, several times what the fast Liberty gives at -40 C.

The codes and ready therefore moved into DICE latches in the slices and the
timing block, and the controller became a sequencer that keeps nothing once
ready is set. Its budget is 200 nA at ff, 1.32 V, 27 C.

1 Sequencer as synthesised
--------------------------

The sequencer maps onto the kit cells below (``make synth``, typical
Liberty).

============================  =====
cell                          count
============================  =====
flip-flop (sg13g2_dfrbpq_1)   30
latch of the clock gate       1
other gates                   108
total                         139
============================  =====

The flip-flops are the synchroniser's first stage, three step bits, fire,
three bit-count bits, done, five write lines, eight data lines and eight
vote bits. Registers that reset to one (td and tw[4]) are kit flip-flops
between inverters, because the kit has no flip-flop that resets to one.

2 Standby current
-----------------

The gate netlist was simulated alone on the kit's standard-cell SPICE
(schematic, no wire load) with 10 fF on each output, its inputs driven
through the bench driver. It was clocked through its whole sequence (10 ns
period for the first try, 4 ns for the netlist as built) with q held at
10100101 and the clock then stopped low,
so every register holds the value that the sequence left in it. done rose on
the 52nd rising edge after the reset release, the write lines ended low and
td held the inverted decisions. The supply current was averaged over 100 ns
after the clock stopped.

The table below gives the results of these runs.

=====================================  ========  ===========
netlist                                corner    current, nA
=====================================  ========  ===========
31 flip-flops, 155 cells (first try)   ff 27 C   195
30 flip-flops, 139 cells (as built)    ff 27 C   186
=====================================  ========  ===========

The first try decoded a ten-phase counter and updated the vote and td
registers case by case. Writing each update as one and-or term a slice, and
letting fire tell the halves of a firing step apart, removed one flip-flop
and 16 gates. At 186 nA the sequencer is under its 200 nA budget, so it needs no
header PMOS, and it stays on the macro supply. The leak bench measures it
again inside the whole macro.

3 Leak bench
------------

The leak bench holds the whole macro with the sequencer's gate netlist in
place of the cosimulated controller. The sequencer has a supply source of
its own, so that its share can be printed, and the bench drivers have
another. The supply is at VDD from the start and every DICE node starts at
a rail: the trim latches hold hostile codes, the ready latch is set and the
31 transistor cells hold a checkerboard, so both stored values are present.
Reset is released at 15 ns and the clock runs at 10 ns with en low for 57
edges, then stops low. The sequencer raises done on the 52nd edge, which
sets the ready latch and gates its clock, so it reaches its state after the
trim by itself. The supply currents are averaged over 50 ns, starting 50 ns
after the last clock edge.

The bench prints its figures only if, when the window opens, every storage
node lies outside 10% to 90% of VDD, done, both ready-latch nodes and the
ready output are high, and every write line and fire are low. The figures
are listed below.

===============  ==========================================================
figure           content
===============  ==========================================================
per_bit_na       macro and sequencer, plus 225 times the worse transistor
                 cell less one lumped cell's devices, over 256
macro_na         macro and sequencer supply current
controller_na    sequencer supply current alone
cell_na          the worse of the two reference cells, each on its own
                 supply with both bitlines at VDD
===============  ==========================================================

A lumped cell appears in the macro's current as two access devices to its
stored 0, two to its stored 1 and four word-line gates. The bench holds one
set of those devices, biased as in standby, on a source of its own, so each
of the 256 cells is counted once at the current of a transistor cell.

The trim takes most of the run's CPU time. With a stand-in trim store of
five bitcells and a td buffer, the deck took 1478 s at reltol 1e-4 and 735 s
at 1e-3 at ff, 27 C (schematic), and per_bit_na moved from 1.819 to
1.821 nA. The deck runs at 1e-3.
