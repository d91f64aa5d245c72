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
