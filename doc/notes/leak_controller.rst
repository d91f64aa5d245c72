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
and 16 gates. Alone, at 186 nA, the sequencer was under its 200 nA budget.

3 Inside the macro
------------------

The leak bench then ran the gate netlist inside the whole macro: the
datapath started in its state after a trim (ready latch set, codes in the
trim latches) and the sequencer ran its trim on a clock of its own behind
the closed ready gate, then stopped. At ff, 1.32 V, 27 C the sequencer drew
202.5 nA and the rest of the macro 285.9 nA, 2.18 nA a bit with the lumped
cells (schematic, computed from the printed currents of ``signoff sim
signoff/huiret.toml leak --corner ff``, whose check of the ready output
failed in that run because the datapath clock never ran). The array and
periphery had grown from 166 nA with the trim store, the ready latch and the
larger slices, so the sequencer's 200 nA no longer fitted under 2 nA a bit.

The sequencer is therefore switched off once the ready latch is set
(``spice/ctl_power.sp``). A 40 um PMOS header, 0.2 um long, feeds its rail
while the ready latch is clear, and an NMOS clamp holds the rail at 0 V once
it is set, so that no output of the sequencer can float at a few hundred
millivolts into the gates and trim stores it feeds. Its reset is held until
its rail has passed a detector's threshold, near 0.75 VDD, so that a short
reset cannot release a sequencer that is still powering up, and its done
output reaches the ready latch only through an isolation gate that the same
reset holds low. Reset clears the ready latch,
which turns the header on, so every trim starts from a freshly powered and
reset sequencer. Once the sequencer is off it holds nothing, which the trim
store makes safe.

The switch was checked with the gate netlist run through its whole trim on
it at every corner (schematic, ``make ctl-power`` at ss and the same bench
with ``--corner tt,ss,ff,sf,fs``). A latch of bench gates stands in for the
ready latch: set from an earlier trim, cleared at 1 ns and set again by
done. The macro's reset is released at 1.2 ns, while the sequencer's rail is
still rising. The results are listed below.

=================================================  =====  =====  =====  =====  =====
figure                                             tt     ss     ff     sf     fs
=================================================  =====  =====  =====  =====  =====
done, rising edge after the reset release          52     52     52     52     52
largest drop of the rail while running, mV         141    115    171    100    189
reset release after the rail passes VDD/2, ns      0.56   0.89   0.60   0.58   0.59
done at the sequencer while powering up, mV        417    359    472    389    454
done after the isolation while powering up, mV     7.7    6.8    9.7    7.6    8.9
rail once the ready latch is set, mV               0.23   0.49   0.14   0.18   0.28
switch and sequencer current after that, nA        1.6    14.6   1.1    0.7    36.1
=================================================  =====  =====  =====  =====  =====

These runs predate the sequencer's firing every cycle, which brought done
to the 42nd edge. With that sequencer and the kit's clock-gate cell,
``signoff sim signoff/huiret.toml ctl_power --corner ss`` gave done on the
42nd edge, a rail drop of 110 mV and 13.6 nA after switch-off (note on the
trim sequencer through the OpenROAD flow, which lists the figures).

The first version of the switch had no isolation gate, and the same bench
showed done rising to between 347 mV (ss) and 477 mV (ff) for about 0.5 ns
while the rail came up, before the sequencer's reset took hold. With the
macro's reset already released, that pulse went straight to the ready
latch's set path. The whole-macro bench cannot show this, because its
sequencer is cosimulated.

4 Leak bench
------------

The leak bench holds the whole macro with the sequencer's gate netlist and
its power switch in place of the cosimulated controller. The switch and the
sequencer have a supply source of their own, so that their share can be
printed, and the bench drivers have another. The supply is at VDD from the
start and every DICE node starts at a rail: the ready latch is set, the trim
latches hold codes with both values in every bit and the 31 transistor cells
hold a checkerboard, so both stored values are present. The clock runs three
edges with en low, so that the falling-edge sampler takes the ready latch,
and then stops low. The supply currents are averaged over 50 ns, starting
30 ns after the last clock edge.

The bench prints its figures only if, when the window opens, every storage
node lies outside 10% to 90% of VDD, both ready-latch nodes and the ready
output are high, and the sequencer's rail, done, every write line, every
data line and fire are low. The figures are listed below.

===============  ==========================================================
figure           content
===============  ==========================================================
per_bit_na       macro and sequencer, plus 225 times the worse transistor
                 cell less one lumped cell's devices, over 256
macro_na         macro, sequencer and switch supply current
controller_na    sequencer and its switch alone
cell_na          the worse of the two reference cells, each on its own
                 supply with both bitlines at VDD
===============  ==========================================================

A lumped cell appears in the macro's current as two access devices to its
stored 0, two to its stored 1 and four word-line gates. The bench holds one
set of those devices, biased as in standby, on a source of its own, so each
of the 256 cells is counted once at the current of a transistor cell.

The results of the whole CI run are given below (schematic, with the
isolation gate and the raised detector threshold). Currents are in nA.
Before those two changes the same run gave 1.380 nA a bit at ff, 27 C,
with 3.76 nA in the sequencer and its switch, and ``signoff sim
signoff/huiret.toml leak --corner ff`` gave 0.329 nA a bit at ff, -40 C.

=================  =======  ======  ====================  =====
corner             per bit  macro   sequencer and switch  cell
=================  =======  ======  ====================  =====
ff, 1.32 V, 27 C   1.385    285.9   5.05                  0.406
ss, 1.08 V, 125 C  1.103    253.9   13.21                 0.175
fs, 1.32 V, 125 C  11.59    2505    35.10                 3.770
=================  =======  ======  ====================  =====

The deck keeps the configuration's reltol of 1e-4. At 1e-3 the run at ff,
27 C took 149 s instead of 173 s but gave 1.446 nA a bit (301.5 nA in
the macro), 5% above the 1e-4 figure, so the figure depends on it.
