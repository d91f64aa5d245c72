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

6 Levers taken into the product
===============================

The three levers of section 5 are now in the macro and its bench. Each is
listed below with its commit.

==================  =====================================================  =======
lever               change                                                 commit
==================  =====================================================  =======
clock gate          ``xck1`` is a NAND2 of ``clk`` and ``ready_s``         2659f9d
                    (1.6 um NMOS and PMOS), and the ready sampler
                    takes its own clock pair from ``clk`` (``xrck1``,
                    ``xrck2``)
firing every cycle  the sequencer holds fire high through the three        063cf4e
                    firings of a bit, ``xsae_t`` is a NAND3 of
                    ``rck_b``, fire and ``rdy_n``, and the first
                    access of rw is at 450 ns
step limit 2 ns     the tran line of ``benches/make_rw.py``                b9bcb30
==================  =====================================================  =======

The NAND2 replaces an inverter of 0.8 um NMOS and 1.6 um PMOS that drove
``xck2``. Its two NMOS are in series, so each is twice as wide, and each
PMOS keeps the inverter's width, so ``ck`` keeps its edges. Because ``ck``
stays low until ``ready_s`` is set, the sampler cannot take ready from it
and has a clock pair of its own. ``ready_s`` changes on the falling edge of
``clk`` while ``clk`` is low, so the gate passes no runt pulse, and the
first rising edge after ready is the first that the registers see.

The sequencer now takes eight cycles a bit. After the trial write it waits
one cycle with fire low, then holds fire high for three cycles, and
collects q on the rising edge after each. With the sense enable gated by
the low half of the clock, the amplifier evaluates in the low half and
resets in the high half of each of these cycles. The vote and every other
step are unchanged. Done comes on the 42nd rising edge after the reset
release (440 ns in rw), ready is sampled at 445 ns and the first access is
taken on the edge at 450 ns, one idle edge after ready as before. The
Icarus test of the sequencer expects done on edge 42, and its comparator
stand-ins answer after each falling edge with fire high.

6.1 Corners
-----------

The five corners were run side by side from the worktree at commit b9bcb30
(``signoff sim signoff/huiret.toml rw --corner C --samples 0 --out
build/runs/rw_C`` for C in tt, ss, ff, sf and fs, bitcell and sense slice
extracted, the rest schematic, 2026-12-25). The machine ran 8 to 11 ngspice
processes on its 8 cores throughout, other work included. The CPU time is
the user time of the command measured by ``/usr/bin/time``, which includes
the extraction of the two drawn cells. The figures of main are those of
the last CI run (README, section 2).

========  ======  =========  ======  ========  =====  ====  ======  =======================
corner    errors  access_ns  idd_ua  split_mv  codes  done  CPU, s  main: access, idd, split
========  ======  =========  ======  ========  =====  ====  ======  =======================
tt        0       1.549      302.8   179.4     15     42    1,285   1.544, 302.1, 177.0
ss        0       2.461      267.7   133.3     15     42    1,322   2.467, 267.4, 136.9
ff        0       1.028      342.6   238.4     16     42    1,315   1.027, 340.9, 236.5
sf        0       1.926      268.9   108.0     15     42    1,380   1.921, 268.1, 109.3
fs        0       1.397      350.8   262.9     15     42    1,275   1.396, 350.0, 264.5
========  ======  =========  ======  ========  =====  ====  ======  =======================

Every run read every bit right, and every trim latch held the code that the
sequencer meant. The access time moved by at most 6 ps (ss 2.461 ns against
the 2.5 ns stretch). The codes are those of main except at tt, where the
tie of section 4 now falls to 15 as in the attempts of sections 4 and 5.
The supply current at tt is 302.8 uA against 302.1 uA, the figure that the
gate and the firing gave together in section 5, so the supply row stays
missed by 2.8 uA.

The operating point of the tt, sf and fs runs printed a singular-matrix
warning on a noise node of a write-enable gate (``xwen1``, ``xwen1_n``)
before the dynamic gmin stepping that every run of main also takes, and
the transient started from the stepped solution.

In each corner no word line rose above 2 mV before the edge at 450 ns,
ready rose between 445.5 ns and 446.1 ns, and the first word line crossed
half the supply between 450.5 ns and 451.1 ns (read from each run's
``rw_waves.txt``). The reset still clears the ready latch, which the bench
starts set, and ``rw`` checks every read of the words written by the first
accesses.

6.2 Samples
-----------

The samples were run with ``signoff sim signoff/huiret.toml rw --corner tt
--samples 3 -j 3 --out build/runs/rw_tt_samples`` on the same commit, which
also ran the nominal tt after them. Their figures are listed below.

============  ======  =========  ======  ========  =======================  ======
sample at tt  errors  access_ns  idd_ua  split_mv  codes of slices 0 to 7   wall s
============  ======  =========  ======  ========  =======================  ======
1             0       1.542      302.2   185.5     17 6 11 19 12 16 15 13   1,596
2             0       1.557      302.5   180.2     14 17 20 15 14 13 16 13  1,555
3             0       1.553      301.7   190.6     17 14 20 18 12 17 12 13  1,587
============  ======  =========  ======  ========  =======================  ======

The wall time of each sample is given because the command measures the CPU
time of its four runs together (5,660 s, about 1,415 s a run, with 9 to 11
ngspice processes on the machine). Its nominal run repeated the figures of
section 6.1 in 1,481 s.

Every sample read every bit right, with done on edge 42. The codes are not
those of main's samples (16 10 18 20 17 17 16 15 for sample 1, section 4).
The kit's mismatch is drawn device by device with the fixed seed, and the
timing block, the first block of the datapath, now holds eight more
devices, so the slices most likely received other draws. The samples are therefore
three new draws and are compared with main's as a range only (main: access
1.565 ns to 1.572 ns, supply 301.1 uA to 302.1 uA).

6.3 Time points
---------------

The time points were counted on throwaway copies whose deck adds ``rusage
all`` after ``tran`` (``signoff sim signoff/huiret.toml rw --corner tt
--samples 0`` on a copy of commit b9bcb30 and on one of main, commit
213db70, extracted, on the same loaded machine). The copy of b9bcb30 also
wrote the raw points of the trim's signals, and gave every figure of the tt
run above. The counters are listed below.

====================================  ============  ============
counter                               main          b9bcb30
====================================  ============  ============
simulated span, ns                    1,250         1,150
time points, accepted                 10,610        9,447
time points, rejected                 2,778         2,300
transient iterations                  60,017        54,915
device evaluation (matrix load), s    1,462.7       1,305.8
CPU time of the command, s            1,548.8       1,328.6
====================================  ============  ============

The copy of main gave main's figures at tt (1.544 ns, 302.1 uA, 177.0 mV,
every code 16, done on edge 52). Together the three levers take 11.0% of
the accepted points, 17% of the rejected ones and 8.5% of the iterations,
and the run's CPU time fell by 14% (1,548.8 s to 1,328.6 s), at about
24 ms an iteration in both runs. The trim is 100 ns shorter and its
registers are still. Scaled from the CI's 1,203 s to 1,357 s a run, rw would
take about 1,030 s to 1,170 s a run on the CI's two cores, still over the
900 s budget. This scaling is an estimate, and the CI was not run again.

The trim's signals were plotted from that copy and read. Fire is high from
70 ns to 100 ns for the three firings of bit 4, and the sense enable
(``sae`` of the datapath, which slice 0 and every other slice take) is
high from 75.5 ns to 80.9 ns, 85.5 ns to 90.9 ns and 95.5 ns to 100.9 ns,
so it rises 0.5 ns after each falling edge and falls 0.9 ns after the next
rising edge, where the sequencer has collected q. All 15 firings of the
trim follow this pattern. The trial write line ``twg3`` is high from 60 ns
to 70 ns and falls as fire rises. The register clock ``ck`` stays below
3.1 mV until 449.9 ns and runs from the edge at 450 ns.

6.4 Guard, leakage and the sequencer's power switch
---------------------------------------------------

The guard bench was run at its five corners with ``signoff sim
signoff/huiret.toml guard -j 1 --out build/runs/guard`` (commit b9bcb30,
sense slice extracted, the rest schematic). Every corner counted 0 events,
as on main, and the five corners took 199.3 CPU s. A throwaway copy whose
``xsae_t`` takes vdd in place of ``rdy_n`` was run with the same command
and ``--corner tt``, and missed the row with 7 events, every one a rise of the sense
enable after ready (trim latches and ready latch unchanged). The old gate
gave 10 in the same test (note on the guard bench's size, section 4),
because every fire pulse of the bench raised the sense enable, where now
only the pulses that overlap the clock's low half do.

The leakage bench and the bench of the sequencer's power switch were run
with ``signoff sim signoff/huiret.toml leak ctl_power -j 1 --out
build/runs/leak_ctl`` (commit b9bcb30, bitcell and sense slice extracted,
the rest schematic). The leakage figures are listed below against those of
main's CI run, at 27 C for ff and 125 C for ss and fs.

==========  ============  ==========  ==========  ============  ==========
corner      per_bit_na    main        macro_na    main          ctl_output
==========  ============  ==========  ==========  ============  ==========
ff 1.32 V   1.352         1.348       279.3       278.5         23.6 mV
ss 1.08 V   1.093         1.092       251.6       251.2         2.8 mV
fs 1.32 V   11.71         11.69       2,538.3     2,532.9       2.2 mV
==========  ============  ==========  ==========  ============  ==========

The controller's share is unchanged (5.05 nA at ff), and the macro draws
0.4 nA to 5.4 nA more, the timing block being the only block changed. The leakage row keeps its margin (1.352 nA against 2 nA).

The bench of the power switch runs the synthesised sequencer alone, all on
schematics, at its five corners. Its figures are listed below, each as
this branch's against main's, the latter from the same command on a copy
of main (commit 213db70, ``--out`` a folder of its own, ss, tt and ff in
one run, sf and fs in a second with ``--corner sf,fs``).

=====================================  ===========  ===========  ===========  ===========  ===========
figure                                 tt           ss           ff           sf           fs
=====================================  ===========  ===========  ===========  ===========  ===========
done, edge after the reset release     42 / 52      42 / 52      42 / 52      42 / 52      42 / 52
largest drop of the rail, mV           136 / 141    110 / 115    164 / 171    97 / 100     183 / 189
reset release after the rail, ns       0.56 / 0.56  0.89 / 0.89  0.61 / 0.60  0.57 / 0.58  0.58 / 0.59
done at the sequencer, powering, mV    420 / 417    361 / 359    476 / 472    387 / 389    456 / 454
done after the isolation, mV           7.7 / 7.7    6.8 / 6.8    9.7 / 9.7    7.6 / 7.6    8.9 / 8.9
rail once ready is set, mV             0.09 / 0.23  0.18 / 0.49  0.05 / 0.14  0.07 / 0.18  0.09 / 0.28
current after that, nA                 0.9 / 1.6    13.5 / 14.6  0.5 / 1.1    0.2 / 0.7    35.4 / 36.1
=====================================  ===========  ===========  ===========  ===========  ===========

Done comes ten edges earlier at every corner, and the rail drops 3 mV to
7 mV less while the sequencer runs. The bench reads the rail and the
current after the switch opens over a fixed window (560 ns to 600 ns),
which now begins about 140 ns after done instead of 40 ns, so both are
lower, most likely because the rail has had longer to discharge.

6.5 Whole CI
------------

The whole CI was then run pinned to two cores on a quiet machine
(``taskset -c 0,1 bash .ci/run`` on a clean clone of commit b2c6ea6, which
holds these levers and the trim bench's second round). Every rw figure
above was repeated to the digit, except the supply current of sample 1,
302.0 uA against 302.2 uA. The eight rw runs took 1,156 s to 1,416 s
of wall time each, two at a time (the three samples 1,279 s to 1,416 s, the
nominal corners 1,156 s to 1,269 s), so the estimate above was low for the
samples and rw remains over its 900 s budget. The crossings were not run
with these levers.
