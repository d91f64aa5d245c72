==================================
Whole-macro bench: where time goes
==================================

1 Profile
=========

One rw run at tt was profiled with ``rusage all`` and the raw time points
written before ``linearize`` (schematic, reltol 1e-3, the macro before the
sequencer's power switch, ``signoff sim signoff/huiret.toml rw --corner tt
--samples 0`` on a copy of the project with those two lines added). The
deck simulates 2,913 MOS devices (2,805 in the macro, 108 in the bench
drivers) and the cosimulated sequencer, 9,815 circuit equations in all.

The run's counters are listed below.

====================================  ==========
counter                               value
====================================  ==========
time points, accepted                 10,904
time points, rejected                 2,630
transient iterations                  60,433
iterations a time point               4.46
analysis time                         879.6 s
device evaluation (matrix load)       813.3 s
matrix factor and solve               33.5 s
truncation error                      14.8 s
====================================  ==========

Device evaluation takes 92% of the time, about 13.5 ms an iteration, so the
cost of a run is its iteration count. The matrix itself is cheap with KLU.

The accepted points fall into the bench's three phases as follows.

=====================  =========  ===========  ====================
phase                  span, ns   points       points a clock cycle
=====================  =========  ===========  ====================
reset                  0 to 25    125
trim                   25 to 550  3,449        about 65
accesses               550 to     7,329        about 105
                       1,240
=====================  =========  ===========  ====================

Within a cycle the points gather at the two clock edges: an access cycle
takes about 55 points in the 2 ns after the rising edge and 20 at the
falling edge, a trim cycle about 35 and 15. Between edges the 1 ns step
limit sets about one point a nanosecond. The PWL sources have 1,297
corners (493 of them on the clock), and each dac bridge of the sequencer
adds a breakpoint at each output change, so about a tenth of the points
are breakpoints. The rest follow the truncation
error through the edges of the access path, which is the work the bench
exists to do.

2 Attempts
==========

The trim and the 68 accesses are fixed by the sequencer (52 cycles) and by
the checkerboard and its inverse on the 17 words held in transistor cells,
so the attempts went to the solver's settings. Each was run at tt (and the
last two at ss as well) on the macro with its power switch, one run a core
with other runs beside it, and is listed with its CPU time a run at tt and
its figures at tt (schematic, ``signoff sim signoff/huiret.toml rw --corner
tt,ss --samples 0`` on copies of the project that differ in the deck's
option line alone).

======================  ==========  ======  ==========  ========  ==========
setting                 CPU a run   errors  access_ns   idd_ua    verdict
======================  ==========  ======  ==========  ========  ==========
reltol 1e-4             34.6 min    0       1.205       212.2     reference
reltol 1e-3             15.1 min    0       1.231       214.6     kept
reltol 3e-3             12.5 min    7       1.249       216.3     rejected
reltol 1e-3, trap       13.6 min    0       1.301       214.6     rejected
======================  ==========  ======  ==========  ========  ==========

At 1e-3 the access time is 26 ps (2.2%) longer and the supply current 1.1%
higher than at 1e-4, both on the pessimistic side, and every bit, code and
ready cycle is the same. At 3e-3 bits 0 to 6 of the critical row's odd
word read 0 where 1 was written, at tt and at ss, so the figures depend on
the tolerance above 1e-3. The trapezoidal method saved 10% and moved the
access time by 8% (1.301 ns at tt, 2.043 ns at ss against 1.947 ns), so it
was not kept either. With the supply at VDD from the start (the note on the
initial state) the ramp that needed 1e-4 is gone.

A fourth attempt went to the tolerances that the iterations might follow
rather than the step: the absolute current tolerance, the absolute voltage
tolerance, the charge tolerance and the iteration limit a time point. Each
was run at tt alone, six runs side by side with a baseline at the kept
setting (``signoff sim signoff/huiret.toml rw --corner tt --samples 0`` on
copies of the project whose deck adds the setting to its option line,
2026-12-24). With six runs on the machine at once every run took about a
quarter longer than in the runs above.

==============================  ==========  ======  ==========  ===========
setting, beside reltol 1e-3     CPU a run   errors  access_ns   time points
==============================  ==========  ======  ==========  ===========
none (baseline)                 18.7 min    0       1.231       10,931
abstol 1e-10                    18.9 min    0       1.231       10,933
vntol 1e-5                      18.6 min    0       1.231       10,931
itl4 20                         18.8 min    0       1.231       10,931
chgtol 1e-13                    stopped     none    none        none
==============================  ==========  ======  ==========  ===========

The first three left the time points, the figures (supply current 214.6 uA,
every code 16, ready on edge 52) and the CPU time where they were, to within
the spread between runs: the step follows the truncation error alone, and
Newton's iterations converge on the relative tolerance, not on the absolute
current or voltage tolerance. With the charge tolerance at 1e-13 (and with all three
loosened together) the run stopped at 551 ns with "timestep too small" on
the mid node of the bench's we driver, the first write edge after ready. No
setting was kept.

No setting brought rw near the 8 CPU minutes that the plan budgets. The
deck runs at reltol 1e-3 with gear integration, about 15 CPU minutes a run,
and the CI time that follows from it is recorded in the README. The cost
is the deck's 2,913 MOS devices (the timing block has 616 besides its ready
latch, and the eight sense slices 704) evaluated about 60,000 times, and what remains is
to simulate fewer of them or fewer time points, which is a change to the
bench or the design, not to the solver.

3 Profile of the drawn macro
============================

The drawn macro was profiled in the same way (extracted bitcell and sense
slice, reltol 1e-3, gear, ``signoff sim signoff/huiret.toml rw --corner tt
--samples 0 --out /tmp/rw_tt_base`` on a copy of the project at commit
4031d18 whose deck adds ``rusage all`` and a ``wrdata`` of the raw time
points after ``tran``). The macro has 3,267 MOS devices: 1,176 in the eight
sense slices, 864 in the 72 DICE cells (the transistor cells of the critical
row and column, the 40 trim latches and the ready latch), 616 in the timing
block and the rest in the decoder, drivers and output buffers. The run
shared the machine with seven other ngspice runs, and gave every figure of
the last CI run (access 1.544 ns, 290.1 uA, 177.0 mV, every code 16, ready on
edge 52).

Its counters are listed below.

====================================  ==========
counter                               value
====================================  ==========
time points, accepted                 11,035
time points, rejected                 2,742
transient iterations                  61,216
iterations a time point tried         4.44
CPU time of the run                   1,369 s
transient analysis time               1,326.9 s
device evaluation (matrix load)       1,219.9 s
matrix factor and solve               62.0 s
truncation error                      28.3 s
====================================  ==========

Device evaluation still takes 92% of the time, now 19.9 ms an iteration
against 13.5 ms on the schematic, so the cost of a run remains its
iteration count times its device count. The accepted points fall into the
phases as follows.

=========  =========  ======  ====================
phase      span, ns   points  points a clock cycle
=========  =========  ======  ====================
reset      0 to 25    130
trim       25 to 550  3,558   67.8
accesses   550 to     7,346   106.5
           1,240
=========  =========  ======  ====================

An access cycle takes 62 points in the 2.5 ns after its rising edge, at
steps of 30 ps to 60 ps that follow the access path stage by stage (word
line, bitlines, the 15-stage delay chain, sense enable, output). At the
falling edge it took 28 more, because the clock fell from 4.95 ns to
5.05 ns and the bench's inputs moved from 5.00 ns to 5.10 ns, so two
overlapping ramps gave four breakpoints, each followed by steps of a few
picoseconds. Between the edges the 1 ns step limit gives about one point a
nanosecond, 5 to 6 points a cycle. A trim cycle takes 35 points after its
rising edge and 20 at its falling edge, where the clock buffers and the 16
registers on ``ck`` switch although no register may take an access before
ready.

The extracted slice has 147 devices against 103 in the schematic, because
its wide devices are drawn as fingers. At 19.9 ms an iteration for 3,267
devices, the 352 extra devices of the eight slices cost about 2.1 ms an
iteration, about 130 s (9.6%) of the run.

4 Attempts on the drawn macro
=============================

Each attempt below was one run at tt on a copy of the project that differs
from the profiled one in the lines named, with the same counters added
(``signoff sim signoff/huiret.toml rw --corner tt --samples 0 --out
/tmp/rwx/out_NAME``, extracted, three runs of this work beside the other
helpers' runs on the machine, 2026-12-25).

================================  =======  ==========  ========  =========  ======  ========  ======  =====
attempt                           CPU, s   iterations  accepted  rejected   access  idd, uA   codes   ready
================================  =======  ==========  ========  =========  ======  ========  ======  =====
none (profile above)              1,369    61,216      11,035    2,742      1.544   290.1     16      52
register clock gated until ready  1,327    58,295      10,474    2,302      1.548   303.4     15      52
gate and a firing every cycle     1,285    56,223      10,049    2,288      1.548   303.8     15      42
inputs on the falling ramp, kept  1,292    59,333      10,503    2,737      1.544   290.1     16      52
================================  =======  ==========  ========  =========  ======  ========  ======  =====

Every run read every bit right (errors 0). The clock gate replaced the
first clock inverter of the timing block by a NAND of ``clk`` and
``ready_s`` (1.6 um NMOS and PMOS) and gave the ready sampler a clock pair of
its own, so the registers were still during the trim. It took 8.8 points
off each trim cycle and 5% off the iterations, but the access grew by
4 ps, and every slice trimmed to code 15 instead of 16, which raised the
supply current over the access window to 303.4 uA, over the 300 uA limit.
The firing every cycle held fire high through the three firings of a bit
and gated the sense enable with the clock's low phase in the timing block
(a NAND3 of the inverted clock, fire and ``rdy_n``), so a bit took eight
cycles instead of ten and done came on edge 42. On top of the gate it saved
another 2,000 iterations, and the codes stayed at 15. Neither change was
kept, because the supply current at tt rose.

The code at tt is decided by a tie. With no mismatch the eight slices are
identical, and the first firing of the search, at code 16 with the half
step on, finds the amplifier almost exactly balanced: code 16 keeps the
MSB and clears the four lower bits, code 15 does the opposite, and both are
one step from the balance. Two runs of the trim alone (the profiled deck
stopped at 545 ns, run with ngspice directly in a copy of its run folder)
held the data inputs, and then we and the address, at 0 instead of their
first-write values during the trim, which puts the input registers in the
state that the clock gate leaves them in. Both ended at code 16 (17,102 and
17,177 iterations, 412 s and 418 s), so the static state of the registers
is not what moves the decision. The earlier output clamps and the change of
the C-element moved the same decision (the note on the sequencer's outputs
while it sleeps). Any change to the trim's circuit or to its time steps can
therefore move the supply current at tt by 13 uA, and a change of the step
limit was not tried for that reason.

The inputs of the access phase now move on the clock's falling ramp (4.95 ns
to 5.05 ns after the edge), which is the only change kept. The trim is the
same point for point, because the first input change is at 544.95 ns, after
done. An access cycle fell from 106.5 to 98.8 points, and the word line, the
sense enable, the critical bitlines and dout7 lie within 0.1 mV of the
profiled run over the first 21 accesses.

The kept deck was run at every corner of its rows on the same copy
(``signoff sim signoff/huiret.toml rw --corner ss,sf --samples 0 -j 2``,
``--corner ff``, ``--corner fs`` and ``--corner tt --samples 3 -j 2``,
extracted). Its figures are listed below with the time that ngspice gave for
each run.

==============  ======  =========  ======  ========  =====  =====  ======
corner          errors  access_ns  idd_ua  split_mv  codes  ready  CPU, s
==============  ======  =========  ======  ========  =====  =====  ======
tt              0       1.544      290.1   177.0     16     52     1,289
ss              0       2.468      268.2   136.9     15     52     1,263
ff              0       1.024      329.3   236.5     16     52     1,336
sf              0       1.923      269.0   109.3     15     52     1,345
fs              0       1.384      350.1   264.5     15     52     1,338
==============  ======  =========  ======  ========  =====  =====  ======

Every figure is that of the last CI run within 0.2 uA. The samples are
listed below. Their supply currents are the 295.5 uA to 300.7 uA of the
last CI run, and the nominal tt run of this set repeated the one above.

============  ======  =========  ======  ========  =======================  ======
sample at tt  errors  access_ns  idd_ua  split_mv  codes of slices 0 to 7   CPU, s
============  ======  =========  ======  ========  =======================  ======
1             0       1.564      295.5   171.6     16 10 18 20 17 17 16 15  1,454
2             0       1.565      299.3   167.0     13 15 14 17 17 13 19 16  1,429
3             0       1.572      300.7   189.2     17 15 11 19 17 17 13 18  1,414
============  ======  =========  ======  ========  =======================  ======

The deck stays at about 21.5 CPU minutes a run against the budget of 15.
The trim's 3,558 points cannot move without moving the tie at tt, and what
remains in the accesses is the access path's own truncation error. The
levers left are the slice's fingers (about 10%) and a trim that no longer
sits on a tie at tt, after which the clock gate (5% of the iterations) and
the firing every cycle (another 3.5%) can be taken again.

5 Attempts with the lead-in read
================================

Since a read of the critical row's second word precedes the supply window
(note on the supply current window, section 4), every read in the window
toggles all eight outputs and the supply figure no longer moves with the
trimmed code. Three of the attempts above were run again on that deck, one
run a core with four such runs and the two-core CI beside them (``signoff
sim signoff/huiret.toml rw --corner tt --samples 0`` on copies of commit
7ea3c54 that differ in the lines named, and ``--corner tt,ss`` for the
clock gate, extracted, 2026-12-25). The reference is the unchanged deck,
which ran earlier with eight runs on the machine. The time points are the
accepted ones, which compare across loads where the wall time does not.

=========================  ========  ======  =========  ======  =====  =====
attempt                    points    wall s  access_ns  idd_ua  codes  ready
=========================  ========  ======  =========  ======  =====  =====
none, tt                   10,610    1,449   1.544      302.1   16     52
none, ss                   9,879     1,412   2.467      267.4   15     52
step limit 2 ns, tt        10,456    1,210   1.544      302.1   16     52
clock gate, tt             10,034    1,163   1.549      302.7   15     52
clock gate, ss             9,555     1,194   2.462      267.7   15     52
gate and firing every      9,610     1,121   1.549      302.8   15     42
cycle, tt
=========================  ========  ======  =========  ======  =====  =====

Every run read every bit right. The clock gate takes 5.4% of the points at
tt and 3.3% at ss, moves the access by +5 ps at tt and -5 ps at ss, and adds
0.6 uA at tt. The firing every cycle takes another 4.2% of the points and
ends the trim on edge 42. The step limit of 2 ns takes 1.5% and leaves
every figure where it was. None of the three is in the deck yet, because
each changes a row's figure and needs its run at every corner and over the
samples. The sequencer of the last attempt also fails two cases of its
Icarus test, which still expect done on edge 52.
