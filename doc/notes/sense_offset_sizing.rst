==========================================
Sense slice: offset sizing and trim step
==========================================

1 Failure
=========

The landed sense slice missed its offset plan twice over (the design review,
finding 19). In the CI run of the landed version (schematic, trim bench at
five corners with 20 samples) the untrimmed offset had an rms of about
12 mV against the 8 mV planned, 31.8 mV at worst. The trim step ran from
about 2.7 mV at sf to 6.6 mV at fs, a ratio of 2.5 against the 1.73 of the
step budget. The reach at sf therefore covered less than four sigma, and the
least range margin was 16.2 mV (sf). At fs the larger step was paid in
residual, which reached 4.41 mV (fs sample 14) against the specification's
limit of 5 mV.

2 Cause
=======

The landed slice drew every pair as one device a side. The input pair was
4 um by 0.3 um, the NMOS latch pair 2 um by 0.13 um, the PMOS latch pair
1 um by 0.13 um and the mux one 1 um by 0.13 um PMOS a side. The kit draws
its 2 nm length mismatch once a device, so a single short device carries
the largest share of it. The latch pair passes its own mismatch on at about
1.2 times the gain of the input pair, and it had less than a quarter of the
input pair's area. The kickback of the input pair flows through the mux, so
the mismatch of the mux resistance also appeared as offset. The SR latch put
a set or reset PMOS straight on lp and ln, whose Miller charge loaded the
falling side only when q was about to change, and this moved the offset by
7 mV with the previous decision. How much of the 12 mV rms each of these
carried was not separated by a run.

The step spread came from the DAC. Its units were NMOS capacitors on sp and
sn, inverted while their code line was low. An inverted unit fades when its
node nears the threshold, and at sf it faded as sp fell, so the step was
smallest there. The step on sp and sn grows
2.5 times from sf to fs.

3 Fix
=====

The pairs were resized and split, the DAC was moved to lp and ln, and the SR
latch was rebuilt. The changes are listed in the following table.

=====================  ==============================  =================================
part                   landed slice                    present slice
=====================  ==============================  =================================
read mux               one 1 um x 0.13 um a side       two 1 um x 0.26 um a side
input pair             one 4 um x 0.3 um a side        four 2 um x 0.3 um a side,
                                                       cross-quad
tail                   6 um                            9 um
NMOS latch pair        one 2 um x 0.13 um a side       four 2 um x 0.3 um a side,
                                                       cross-quad
PMOS latch pair        one 1 um x 0.13 um a side       two 0.8 um x 0.2 um a side
DAC unit               NMOS, 0.15 um x 0.17 um,        PMOS in accumulation,
                       on sp and sn                    0.15 um x 0.26 um, on lp and ln
code-line inverters    sized to hold the line          three times that width
SR latch               set and reset PMOS on lp, ln    detect inverter on lp and ln,
                                                       second inverters, drivers,
                                                       weak keeper
=====================  ==============================  =================================

A PMOS unit in accumulation keeps its load as the node falls to 0 V, so the
step on lp and ln grows 1.6 times from sf to fs against 2.5 times on sp and
sn. The unit length is set for a step of 2.6 mV at sf.

The resizing, the DAC move and the new SR latch went in together, and their
shares of the smaller offset were not separated by a run.

4 Result
========

The offset tail runs (schematic, ``signoff sim signoff/huiret.toml trim``
with 200 samples at sf and at fs, see the note on the offset tail at sf and
fs) give the figures below next to those of the landed slice. Offsets are
in mV.

==========================  ================  ===========  ===========
figure                      landed (CI run)   present, sf  present, fs
==========================  ================  ===========  ===========
untrimmed, rms              about 12          4.90         6.24
untrimmed, largest          31.8              14.88        18.95
mean step                   2.7 .. 6.6        2.43         3.78
after trim, largest         4.41 (fs)         3.40         3.48
range margin, least         16.2 (sf)         25.59        43.95
==========================  ================  ===========  ===========

The mean step is the mean reach over the samples divided by 16. At sf the
least reach is 35.86 mV, which covers more than seven times the rms of
4.90 mV. At fs the residual after trim is at most 3.48 mV against the
specification's limit of 5 mV, and no sample of either corner exceeds the
limit. The mean step grows 1.56 times from sf to fs, against 2.5 times on
the landed slice. The untrimmed rms is larger at fs than at sf (6.24 mV
against 4.90 mV), and the cause of that difference was not separated by a
run.
