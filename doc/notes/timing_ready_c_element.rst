=========================================
Ready latch: C-element too weak when cold
=========================================

1 Symptom
=========

At the crossing ss, 1.08 V, -40 C (worst passives) the trim bench stopped in
both samples of its store run with "timing block output half_t is not in
trim mode after the reset" (``signoff sim benches/crossings.toml trim
--corner ss_cold --samples 2``, extracted bitcell, schematic slice). The
bench looks for trim mode at 3 ns, 2 ns after the reset release.

2 Cause
=======

The reset clears the ready latch within 0.1 ns, but the C-element that
observes its nodes a and c has to lift ce_n against its keeper, a 0.15 um by
1 um NMOS held on by rdy. Its pull-up was two series PMOS of 0.3 um by
0.18 um, which at this crossing barely beat the keeper. The store deck of
sample 1, rerun by hand to 12 ns with ce_n saved, shows ce_n held near
0.45 V, close to the threshold of the inverter behind it, for about 9 ns.
The times are listed below, from the fall of a and c at 0.09 ns
(schematic timing block, extracted bitcell).

=====================  ===========  =========
event                  0.3 um       1 um
=====================  ===========  =========
ce_n at VDD/2, ns      9.20         0.31
rdy at VDD/2, ns       9.59         0.44
half_t at 90%, ns      10.12        0.94
=====================  ===========  =========

The C-element alone, with a and c driven by sources at the same crossing
and sample, gives the widths below. A lone input held low for 5 ns lifts
ce_n by no more than 28 mV at any width, because the stack stays open.

==============  ===============  ===============
pull-up width   ce_n rise, ps    ce_n fall, ps
==============  ===============  ===============
0.3 um          2767             70
0.4 um          296              74
0.6 um          145              83
1.0 um          94               99
==============  ===============  ===============

3 Resolution
============

Both pull-up PMOS are 1 um wide, which makes the two edges about equal at
this crossing. The pull-down stack and the keeper are unchanged, so the
keeper still loses only to a complete stack and a strike on one of a and c
cannot reach the sampler. The runs after the change are listed below
(schematic slice and timing block, extracted bitcell).

==================================  ======  ===========  =============  ==============
run                                 events  offset, mV   margin, mV     longest write
==================================  ======  ===========  =============  ==============
trim, ss_cold, samples 1 and 2              0.43, 1.45   40.82, 43.16   0.69 ns
trim, ss, samples 1 and 2                   0.43, 1.05   42.77, 46.29   0.82 ns
guard, tt                           0
==================================  ======  ===========  =============  ==============

The runs were ``signoff sim benches/crossings.toml trim --corner ss_cold
--samples 2``, ``signoff sim signoff/huiret.toml trim --corner ss --samples
2`` and ``signoff sim signoff/huiret.toml guard --corner tt``. The first
met the crossings' own row trim_ss_cold with 1.45 mV.

The wider PMOS add 0.13 um2 of gate area to each of a and c. The rw bench
was not rerun with the change.
