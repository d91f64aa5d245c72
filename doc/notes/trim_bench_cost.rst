=================================
Trim bench: firings and CPU time
=================================

1 Design
========

Each sample of the trim bench makes a sense run on the slice and a store run
through the ready gates of the timing block and the trim store. The sense
run measures the offset at the mid code with the half step off, runs the
controller's search (MSB first, half step on), and measures the offset at
the final code and at the end code on the offset's side. Each firing is a
transient of its own from its own operating point, and each offset is found
by bisection of the bitline split.

Every source of the sense run is at DC before the firing edge, which now
starts at 0.05 ns. A firing ends as soon as the latch has resolved, that is
when one of lp and ln is below 10% of VDD, the other above 90%, and q has
reached the matching rail. The latch cannot change its decision after that.
A firing of a bisection or of the search that has not resolved by 1.4 ns
after its edge goes on in the same transient up to 2.8 ns, the length of
the repeat firing that it replaces, and a q still undecided then is taken
as the balance point. The window check of every storage node and the
check that q is decided are unchanged.

The controller takes a majority of three firings for each trial bit,
because a real amplifier has noise. A firing from its own operating point
has none and repeats itself exactly: in the search of tt sample 1, run with
three firings a bit, the three values of q at each read were the same to
the six digits printed (0.0851701 V for bit 4, 1.19857 V, 1.19804 V,
1.19693 V and 1.19223 V for bits 3 to 0, deck of ``signoff sim
signoff/huiret.toml trim --corner tt --samples 2`` on commit 213db70, run by
hand with the values echoed). The search therefore fires once a bit and
counts that firing as each of the three votes. The majority itself runs in
the controller, in rw and in the sequencer's Icarus test. The sequencer's
own three firings are not alike, because they follow each other at the
clock rate and the tail keeps part of the previous firing (section 2).

Each bisection starts in a narrow bracket that holds the figures of the
100 samples of the two-core CI of commit 7ea3c54, and goes on over its
whole bracket when the result lies within one resolution of the narrow
bracket's end. A figure within one
resolution of the whole bracket's end fails the run, so a dead or inverted
latch, which ends every bisection at a bracket end, fails it as well. In the
CI of commit b2c6ea6, with the narrow brackets, the figures stayed inside
them (untrimmed at most 17.5 mV, trimmed 1.70 mV, end code 9.75 mV to
38.25 mV). The brackets and resolutions are listed below.

=================  ==========  ==========  ===========  =============================================
figure             narrow      whole       resolution   reason
=================  ==========  ==========  ===========  =============================================
offset_mv          +-6.4 mV    +-80 mV     0.2 mV       a 25th of the 5 mV limit, largest in CI of
                                                        7ea3c54 1.80 mV
range_margin_mv    +-64 mV     +-200 mV    0.5 mV       the margin equals the end code's offset, since
                                                        the untrimmed offset cancels out of
                                                        reach - abs(untrimmed); 9.6 to 38.5 mV in CI
                                                        of 7ea3c54
untrimmed_mv       +-32 mV     +-80 mV     1 mV         reported without a limit, and only its sign is
                                                        used (it picks the end code); at most 17.2 mV
                                                        in CI of 7ea3c54
=================  ==========  ==========  ===========  =============================================

Each narrow bracket is a power of two resolutions wide, so a sample takes 25
firings: 6 for the untrimmed offset, 5 for the search, 6 for the final
offset and 8 at the end code.

The store run writes the same schedule through the ready latch, its
C-element and the write-line gates (the subcircuit ``timing_guard`` of the
timing block), driving rn from the bench driver, into the trim store loaded
by its slice. The input registers, the delay chain and the access logic of
the timing block are not in the run, because they are static while the
sequencer trims. The run checks that the reset clears the ready latch, that
rdy is low and the half step on, and every write as before. The trim-mode
levels of pre_n and of the column selects come from the access logic, which
rw simulates through the whole trim.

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
that follow each other closely. The sequencer now fires once a cycle, with
4.3 ns to 4.6 ns of reset between firings, and a review deck that fired the
slice at that rate found the end-code offset 0.6 mV to 0.8 mV smaller than
from rest (30.37 against 30.96 mV at tt sample 1, 19.63 against 20.41 mV at
sf sample 17). The second and third firings of a bit start from a lower
tail than the first and agree with each other 0.47 mV to 0.94 mV below it,
so the sequencer's majority can end one code away from the bench's search
(design review, finding 43). A reset device on the tail removes the memory.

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

5 Second round
==============

The single firing a search bit, the narrow brackets, the firing edge at
0.05 ns, the firing that goes on instead of being repeated and the store run
through ``timing_guard`` were run at every corner as ``signoff sim
signoff/huiret.toml trim --corner C --samples 3 -j 3`` (extracted slice,
schematic timing block and trim store), before on commit 213db70 and after
on commit 477c4c8, on a machine shared with five rw runs of another change.
The CPU time is that of the whole command (``/usr/bin/time``) divided by 3.
Each pair of figures below is before / after.

======  ===========  ===========  ===========  ===============  ===============  ============  =========
corner  CPU before   CPU after    codes        offset, mV       range margin,    untrimmed,    firings
        s a sample   s a sample   samples                       mV               mV            a sample
                                  1 to 3
======  ===========  ===========  ===========  ===============  ===============  ============  =========
tt      55.5         27.8         16 17 14     0.23-0.39 /      27.54-31.05 /    0.31-4.06 /   50-51 /
                                               0.30-0.50        27.25-30.75      0.50-4.50     25
ss      66.2         32.4         16 17 13     0.23-0.55 /      23.24-27.15 /    0.31-4.69 /   68-69 /
                                               0.30-0.50        23.25-27.25      0.50-4.50     25
ff      40.3         21.8         16 17 14     0.39-0.70 /      29.10-32.62 /    0.31-4.69 /   45 /
                                               0.50-0.70        28.75-32.75      0.50-4.50     25
sf      51.4         24.7         16 17 14     0.23 /           19.34-22.07 /    0.31-2.81 /   50-56 /
                                               0.30             19.25-22.25      0.50-3.50     25
fs      56.3         23.0         16 16 13     0.39-1.02 /      32.62-38.09 /    0.31-7.19 /   47-53 /
                                               0.30-1.10        32.25-38.25      0.50-7.50     25
======  ===========  ===========  ===========  ===============  ===============  ============  =========

Every sample kept its code. Each figure moved by less than its resolution
plus the half resolution of the old bracket's grid: the offset after trim by
at most 0.11 mV, the range margin by at most 0.40 mV and the untrimmed offset
by at most 0.69 mV, because the brackets now end on other points. No sample
needed a whole bracket, and no firing was still undecided at 2.8 ns, since
each sample made exactly its 25 firings.
The slice alone (``signoff sim signoff/core.toml trim --corner tt``,
extracted, commit 477c4c8) gives an offset of 0.10 mV, a range margin of
29.75 mV and code 15, against 0.08 mV, 29.49 mV and code 15 before.

A sample now costs 22 to 32 CPU s against 40 to 66 s on the loaded machine,
and in the whole CI pinned to two cores on a quiet machine (clean clone of
commit b2c6ea6) the 100 samples took 17 minutes, about 20 s a sample. The
plan's 15 s is still not met. The store run takes about 8 s of it (3,346 Newton iterations
over 770 time points of its 75 ns, with the slice that loads the code lines),
and the sense run's 25 firings take 15 to 24 s. The firings of a bisection
all lie close to the balance point, where the latch resolves slowly: at ss
sample 1 they ended 1.4 ns to 2.6 ns after their edge, about 217 time points
each at the 10 ps step limit (the deck of that sample with the end time of
each firing printed, run by hand).
