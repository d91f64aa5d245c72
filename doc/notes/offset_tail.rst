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

============================  ==============  ==============
figure                        sf              fs
============================  ==============  ==============
samples with figures          200 of 200      FS_N of 200
untrimmed, rms                4.90            FS_RMS
untrimmed, largest            14.88           FS_UMAX
after trim, largest           3.40 (s. 154)   FS_OMAX_AT
after trim, mean              0.70            FS_OMEAN
after trim, over 5 mV         none            FS_OVER
range margin, least           25.59 (s. 33)   FS_MMIN_AT
reach, least .. largest       35.86 .. 41.80  FS_REACH
reach, mean                   38.88           FS_RMEAN
mean step (mean reach / 16)   2.43            FS_STEP
codes                         10 .. 21        FS_CODES
============================  ==============  ==============

FS_SUMMARY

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

The sf table in section 2 includes these three samples. FS_FAILURES

4 CPU time
==========

The sf run took 6042 s of CPU for its 200 samples on 4 cores, about 30 s a
sample. FS_CPU
