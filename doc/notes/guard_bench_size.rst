=======================================
Guard bench: the whole datapath is slow
=======================================

1 Symptom
=========

The guard bench simulated the whole datapath (array, decoder, word-line
drivers, eight slices and their trim stores) for 80 ns. A run took about
222 CPU s in the drawn macro's CI (the plan, section 5) and 150 CPU s to
168 CPU s alone (section 3), so the five corners of row guard cost about
800 CPU s to 1,100 CPU s. Only the timing block, one trim store and the sense enable take part in
what the row counts.

2 Cause
=======

The row asks whether a controller output can reach a trim latch, the ready
latch or the sense enable after ready. Every path that it checks starts and
ends in the timing block (the ready latch, its C-element, the sampler and
the gates on tw, fire and done), and the gated lines end on the trim
stores' access devices and on the amplifiers' tail and reset devices. The
array, the decoder and seven of the eight slices only load these lines.

3 Resolution
============

The bench now holds the timing block as it is, one trim store and one
sense slice (extracted), whose DAC is fed by that store and whose bitlines
are held at their precharge level. The other seven slices are replaced by
their load, listed below.

==========  ===========================================================
line        load of the other seven slices
==========  ===========================================================
twg0..4     28 access NMOS (0.15 um by 0.13 um) and 17.09 fF of wire,
            as in the trim bench
sae         7 tail NMOS (9 um by 0.13 um), 28 reset PMOS (0.5 um by
            0.13 um) and 7 x 16.17 fF, the sae wiring of the extracted
            slice, to vss
==========  ===========================================================

The attacks are unchanged: after ready every write line is high with td
all 0 and then all 1, fire toggles, done is low, and a 50 fC strike hits
node a of the ready latch 0.1 ns before a falling edge of clk. The store holds
code 10110, so each latch meets the opposite data in one of the two
attacks. Because the second attack would write back a latch that the first
had changed, the post script checks the store 2 ns after the first attack
as well as at the end, and a latch counts once if it lost its code at
either check.

The row was met with 0 events at every corner. The CPU times below are
those of the ``signoff sim`` command, measured with ``/usr/bin/time``, for
the bench on the whole datapath (clone of commit 4031d18) and for the
reduced one.

======  ======  ====================  ==================
corner  events  whole datapath, s     reduced bench, s
======  ======  ====================  ==================
tt      0       153.9                 36.8
ss      0       167.9                 37.3
ff      0       150.0                 39.4
sf      0       160.5                 44.3
fs      0       158.9                 44.3
total           791.2                 202.1
======  ======  ====================  ==================

The runs were ``signoff sim signoff/huiret.toml guard --corner C --out
/tmp/guard_C`` for each corner C (timing block and trim store on the
schematic, bitcell and sense slice extracted) and the same command on a
clone of commit 4031d18. The reduced bench takes a quarter of the time.

4 Check with broken circuits
============================

Three copies of the project were made outside the repository, each with
one change to ``spice/timing.sp``, and the bench was run on each. Every
copy missed the row.

=====================================================  ======  =================================
copy                                                   corner  events counted
=====================================================  ======  =================================
tw0 gate bypassed (rdy_n input of its NAND at vdd)     tt      1 (trim latch 0 written)
fire gate bypassed (rdy_n input of xsae_t at vdd)      tt      10 (every fire pulse raised sae)
ready sampler fed from node a, not the C-element       ss      1 (sampled ready dropped)
=====================================================  ======  =================================

The command was the one above, run from each copy. Only the latch on the
bypassed line can be written, and its code bit is 0, so it changes in the
second attack. In the third copy the tw and fire gates are still closed by
the C-element's output, so the dropped sample is the only event.
