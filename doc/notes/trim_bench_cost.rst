=================================
Trim bench: firings and CPU time
=================================

1 Design
========

Each sample of the trim bench makes a sense run on the slice and a store run
through the timing block and the trim store. The sense run measures the
offset at the mid code with the half step off, runs the controller's search
(the majority of three firings a bit, MSB first, half step on), and measures
the offset at the final code and at the end code on the offset's side. Each
firing is a transient of its own from its own operating point, and each
offset is found by bisection of the bitline split.

A firing now ends as soon as the latch has resolved, that is when one of lp
and ln is below 10% of VDD, the other above 90%, and q has reached the
matching rail. The latch cannot change its decision after that, so q is the
one that a read at 1.6 ns would give. A firing that has not resolved by then
is read at 1.6 ns and repeated with fire held for 3 ns, as before. The window
check of every storage node and the check that q is decided are unchanged.

Each bisection stops at the resolution that its figure needs, as listed
below. A figure is the centre of the last bracket, and a figure within one
resolution of its bracket's end fails the run.

=================  ==========  ===========  ==============================================
figure             bracket     resolution   reason
=================  ==========  ===========  ==============================================
offset_mv          +-80 mV     0.2 mV       a 25th of the 5 mV limit
range_margin_mv    +-200 mV    0.5 mV       the margin equals the end code's offset, since
                                            the untrimmed offset cancels out of
                                            reach - abs(untrimmed)
untrimmed_mv       +-80 mV     1 mV         reported without a limit, and only its sign is
                                            used (it picks the end code)
=================  ==========  ===========  ==============================================

The sense run of tt sample 1 now makes 50 firings (43 of them ended early, 5
repeated) against 58 before.

The store run is unchanged in its schedule and checks. Its td source has
corners only where a write changes td, and its loading slice starts with its
output latch at a rail (note on the store run's slice). The store run took
about the same time after the change, 18 s of the 61 s of wall time of ss
sample 1.

2 Chained firings
=================

All firings were also run as one transient, paused at each read by ngspice
stop conditions, with the future points of PWL bitline, code, half-step,
precharge and firing sources rewritten between the pauses and no operating
point after the first. The offsets then no longer matched, because the
StrongARM's tail node has no reset device and recovers slowly after a
firing. On the header of tt sample 1 of ``signoff sim signoff/huiret.toml
trim --corner tt --samples 3`` (extracted slice, decks run by hand), the
tail sat at 0.90 V before the second and third firings, 2 ns after the
previous read, against 1.08 V at the operating point. The offset at code 0
was 24.80 mV chained against 30.42 mV with a firing from its own operating
point, both with the step of section 3 (50 ps at a tolerance of 1), and at ss a 1.5 ns pause from the read to the next firing left ln
below 90% of VDD when the window opened. A pause long enough for the tail to
reach its rest would cost more than the operating point, which takes about
70 of a firing's 350 to 600 Newton iterations. The firings therefore keep
their own operating points.

Note that the reach measured from rest is larger than the reach of firings
that follow each other closely. The sequencer fires every two cycles (20 ns)
during its search, and the reach at that interval was not measured.

3 Step limit
============

A limit of 50 ps with the truncation tolerance tightened from 7 to 1 gave
the mid-code offset of a 5 ps step to 0.01 mV, but the offset at code 0 0.49
mV below that of 5 ps and 10 ps at 7 (30.42 against 30.91 mV, same header,
decks run by hand), and 20 ps at 1 was still 0.39 mV below. The 10 ps limit
is kept.

4 Runs
======

Each corner was run before and after as ``signoff sim signoff/huiret.toml
trim --corner C --samples 3 -j 3`` (extracted slice, schematic timing block
and trim store), before on commit 4031d18 and after on commit e488aa2. The
CPU time is the user and system time of the whole command (``/usr/bin/time``)
divided by 3, on a machine shared with two other runs of 3 cores each.

======  ===========  ===========  ==============  ================  ==============
corner  CPU before   CPU after    offset, worst   range margin,     untrimmed,
        s a sample   s a sample   before / after  least, both       worst, before /
                                  mV              mV                after, mV
======  ===========  ===========  ==============  ================  ==============
tt      70.6         45.2         0.43 / 0.39     27.54             4.26 / 4.06
ss      71.2         59.8         0.51 / 0.55     23.24             4.92 / 4.69
ff      55.5         40.2         0.66 / 0.70     29.10             4.49 / 4.69
sf      69.8         48.6         0.27 / 0.23     19.34             3.09 / 2.81
fs      61.4         45.0         0.98 / 1.02     32.62             6.99 / 7.19
======  ===========  ===========  ==============  ================  ==============

In all 15 samples the code and the range margin are the same as before, the
offset after trim moved by at most 0.04 mV and the untrimmed offset by at
most 0.28 mV. The slice alone (``signoff sim signoff/core.toml trim --corner
tt``, extracted) gives an offset of 0.08 mV, a range margin of 29.49 mV and
code 15.

The plan's budget of 15 s a sample is not met. About 18 s of each sample is
the store run, whose 12 writes go through the timing block's 628 devices,
and the sense run's 50 firings take 25 to 45 s.
