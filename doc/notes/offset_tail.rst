=============================
Offset tail at sf and fs
=============================

1 Runs
======

The offset rows are judged over 20 samples a corner, which says little about
the tail of the offset distribution. ``make offset-tail`` runs the trim bench
with 200 samples at the two corners that bound the trim:

- sf, where the trim step is smallest, so the reach is least and the row
  trim_range is tightest
- fs, where the step is largest, so the residual after trim is largest and
  the row offset is tightest

Each corner is one ``signoff sim signoff/huiret.toml trim --corner C
--samples 200`` on the schematic, run from a copy of the project. Every
sample makes both the sense run and the store run of the trim bench (see the
sense slice note, section 3).

2 Results
=========

The figures over all samples that ran are given in the following table
(schematic). Offsets are in mV, and the reach is the range margin plus the
untrimmed offset.

============================  ==================  ==================
figure                        sf                  fs
============================  ==================  ==================
samples with figures          200 of 200          200 of 200
untrimmed, rms                4.90                6.24
untrimmed, largest            14.88               18.95
after trim, largest           3.40 (sample 154)   3.48 (sample 41)
after trim, mean              0.70                1.10
after trim, over 5 mV         none                none
range margin, least           25.59 (sample 33)   43.95 (sample 33)
reach, least .. largest       35.86 .. 41.80      56.17 .. 64.22
reach, mean                   38.88               60.51
mean step (mean reach / 16)   2.43                3.78
codes                         10 .. 21            11 .. 20
============================  ==================  ==================

Both corners meet the rows offset and trim_range in every sample. The
largest residual is 3.48 mV at fs (sample 41) against the specification's
limit of 5 mV, and the least range margin is 25.59 mV at sf (sample 33). The
mean step grows 1.56 times from sf to fs. The untrimmed offset is wider at
fs than at sf (6.24 mV against 4.90 mV rms), and the cause of that
difference was not separated by a run.

3 Failures
==========

At sf, 197 of the 200 samples ran through in the first pass. Samples 73, 111
and 192 stopped in the store run on ngspice's singular-matrix warning, which
the run wrapper treated as fatal at the time. In each log the warning falls
inside dynamic gmin stepping, which then completed (at the internal gate of
``xtim.xreg_a1.xmaster.xpa`` in samples 73 and 111, and at the noise node of
``xtim.xwe_b.xn`` in sample 192). The sense runs of the three samples had
already printed every figure.

The wrapper now forgives a singular-matrix warning only inside a gmin or
source stepping that completes, and stays fatal anywhere else. The three
samples were then rerun alone with the same corner, seed and netlist, and
passed. Their sense-run figures match those of the first pass to every
printed digit. The rerun figures are given in the following table (schematic,
offsets in mV).

======  =========  ==========  ============  ====
sample  untrimmed  after trim  range margin  code
======  =========  ==========  ============  ====
73      8.63       0.82        29.88         19
111     0.74       0.74        36.13         16
192     1.76       1.84        38.48         15
======  =========  ==========  ============  ====

The sf figures in section 2 include these three samples.

At fs all 200 samples ran through in one pass, with the wrapper that
forgives a completed stepping. The store runs of samples 123 and 136 met the
singular-matrix warning inside dynamic gmin stepping that completed (at the
noise node of ``xtim.xreg_rdy.xslave_fb.xnb`` and at the internal gate of
``xtim.xreg_a1.xmaster.xpa``), and both samples passed.

4 CPU time
==========

The sf run took 6042 s of CPU for its 200 samples on 4 cores, about 30 s a
sample, and 1602 s of wall time. The fs run took 5880 s of CPU for its 200
samples on 3 cores, about 29 s a sample, and 2018 s of wall time.

5 Drawn slice
=============

The tail was run once more with the drawn sense slice in the macro's
configuration (``signoff sim signoff/huiret.toml trim --corner sf --samples
200`` and the same at fs, with the slice's layout key set, extracted
netlist, two runs side by side on 3 and 2 cores). Each sample took about
72 s of CPU, so both runs were stopped before their end, at sf after 138
finished samples and at fs after 52. The samples that were running when
they were stopped gave no figure and are not counted.

============================  ==================  ==================
figure                        sf                  fs
============================  ==================  ==================
samples with figures          138 of 200          52 of 200
untrimmed, rms                5.47                7.19
untrimmed, largest            20.35               20.82
after trim, largest           3.36 (sample 75)    1.21 (sample 45)
after trim, mean              0.32                0.49
range margin, least           -3.32 (sample 75)   8.79 (sample 6)
samples with margin below 0   2                   0
codes pinned at 0 or 31       2                   0
reach, least .. largest       15.08 .. 17.46      27.27 .. 30.86
mean step (mean reach / 16)   1.02                1.82
codes                         0 .. 28             5 .. 21
============================  ==================  ==================

The residual after trim meets the offset row in every sample, but the reach
at sf is less than half of the schematic's and two samples run out of
range, sample 6 among them, which is one of the 20 samples of the trim_range
row. The cause is the wiring on lp and ln (the note on the drawn slice's
wiring offset, section 4). The macro's configuration therefore keeps the
schematic slice, whose tail is given in section 2, and the pending list
keeps the drawn slice open.

6 Rearranged slice
==================

After the slice was rearranged (section 5 of the note on the drawn slice's
read access), the tail was run in full on it, with the slice's layout key
set in the macro's configuration (``signoff sim signoff/huiret.toml trim
--corner sf --samples 200`` on 3 cores and the same at fs on 4 cores,
extracted netlist). The figures are listed below.

============================  ==================  ==================
figure                        sf                  fs
============================  ==================  ==================
samples with figures          199 of 200          200 of 200
untrimmed, rms                5.40                7.50
untrimmed, largest            16.05               21.05
after trim, largest           0.98 (sample 171)   1.99 (sample 103)
after trim, mean              0.39                0.69
after trim, over 5 mV         none                none
range margin, least           6.84 (sample 78)    18.95 (sample 78)
reach, least .. largest       20.47 .. 23.60      35.31 .. 40.39
reach, mean                   22.12               38.44
mean step (mean reach / 16)   1.38                2.40
codes                         5 .. 25             8 .. 23
============================  ==================  ==================

Every sample with figures meets the rows offset and trim_range. The reach at
sf is 57% of the schematic's, against 39% on the first arrangement, and
the least range margin is 6.84 mV. The residual after trim is smaller
than on the schematic, because the step is smaller.

Sample 37 at sf gave no figure. Its store run stopped at 6.37 ns with
"Timestep too small" at node td, the bench's trim data line, while the
store was written. The same sample ran on the schematic slice. The case
is kept as a listed miss in ``signoff/pending``; it lies outside the 20
samples that CI runs.


7 Resolved firings
==================

The tail was run again after the store run's slice latch was given its
start at a rail (note on the store run's slice) and the sense run's firings
were made to end once the latch had resolved (note on the trim bench's
firings and CPU time). ``make offset-tail CORES=3`` ran from a clean copy of
commit 34e38c5 (extracted slice). The run at sf was stopped after 108
samples had given figures, so that fs could run in the time left, and
``signoff sim signoff/huiret.toml trim -j 3 --corner fs --samples 200 --out
build/offset_tail/fs``, the target's second command, then ran until it was
stopped after 111 samples. The samples that were running when a run was
stopped gave no figure and are not counted. The figures are listed below.

============================  ==================  ==================
figure                        sf                  fs
============================  ==================  ==================
samples with figures          108 (1 to 108)      111 (1 to 111)
samples that failed           none                none
untrimmed, rms                5.68                7.79
untrimmed, largest            15.94               20.94
after trim, largest           0.86 (sample 29)    1.95 (sample 103)
after trim, mean              0.39                0.69
after trim, over 5 mV         none                none
range margin, least           6.84 (sample 78)    18.95 (sample 78)
reach, least .. largest       20.28 .. 23.71      35.51 .. 40.66
reach, mean                   22.10               38.40
codes                         5 .. 25             8 .. 23
============================  ==================  ==================

Every sample with figures meets the rows offset and trim_range. Sample 37 at
sf now runs through (untrimmed 5.94 mV, 0.55 mV after trim, range margin
16.21 mV, code 12). The least margin at sf is again that of sample 78, 6.84
mV, as in section 6, and the largest residual at fs is that of sample 103,
1.95 mV against 1.99 mV there. The sf run took 32.8 minutes of wall time on
3 cores for its 108 samples, about 55 s of a core a sample, on a machine
shared with two other runs of 3 cores each, and the fs run 29.1 minutes for
its 111 samples, about 47 s of a core a sample. Samples 109 to 200 at sf and
112 to 200 at fs were not run.
