=========
Crossings
=========

1 Corners
=========

The signed-off corners pair slow transistors with low supply and high
temperature, and fast ones with high supply and low temperature. The
crossings below are the combinations that the specification's ranges also
allow, and each block's shortest bench was run once at each of them
(``make crossings``, configuration ``benches/crossings.toml``, which adds
these corners to the macro's).

==================  =======  =======  ======  ==========
crossing            process  supply   temp    passives
==================  =======  =======  ======  ==========
ss_cold             ss       1.08 V   -40 C   worst
ff_hot_low          ff       1.08 V   125 C   best
tt_worst_passives   tt       1.20 V   27 C    worst
tt_best_passives    tt       1.20 V   27 C    best
==================  =======  =======  ======  ==========

The macro uses none of the kit's resistors or capacitors (its wire loads are
estimates or extracted capacitance), so the two typical crossings give the
figures of tt. The leak row is defined at 27 C, so the leak bench runs at
27 C at every crossing, with the crossing's process and supply.

2 Whole macro
=============

The rw bench ran once at each crossing without mismatch (``signoff sim
benches/crossings.toml rw --corner ss_cold,ff_hot_low,tt_worst_passives,
tt_best_passives --samples 0``). That run was made on the schematic of every
block, before the cells were drawn, with the wire estimates of the earlier
cell pitch (4.5 um by 2.4 um). It was not repeated with the extracted
bitcell, for lack of CPU time in the session that drew the core.

==================  ======  ==========  ========  ========  =========
crossing            errors  access_ns   idd_ua    split_mv  codes
==================  ======  ==========  ========  ========  =========
ss_cold             0       1.878       183.3     689.0     all 16
ff_hot_low          0       1.311       215.0     772.1     all 16
tt_worst_passives   0       1.231       214.6     903.4     all 16
tt_best_passives    0       1.231       214.6     903.4     all 16
==================  ======  ==========  ========  ========  =========

Every crossing reads every bit right, with done on the 52nd edge after the
reset release, and meets the access and supply limits.

3 Blocks
========

The short benches of the bitcell, the sense slice with its trim store, and
the leak bench ran at each crossing with two mismatch samples where their
rows have samples (``signoff sim benches/crossings.toml trim snm strike
leak --corner ss_cold,ff_hot_low,tt_worst_passives,tt_best_passives
--samples 2``). The bitcell is the extracted one and the slice the
schematic, as in the macro's configuration. The ctl_power and guard benches
were not run at the crossings, for lack of CPU time.

==================  ==============  =============  ================  ===============
crossing            hold / read     strike flips,  trim offset,      leak, nA a bit
                    SNM, mV         pair fC        margin, mV        (27 C, crossing)
==================  ==============  =============  ================  ===============
ss_cold             474.2 / 225.2   0, 13.82       failed            failed, failed
ff_hot_low          376.3 / 149.1   0, 12.99       0.59, 23.63       0.955, 33.35
tt_worst_passives   471.7 / 213.6   0, 15.43       1.13, 46.68       0.200, 0.200
tt_best_passives    471.7 / 213.6   0, 15.43       1.05, 46.68       0.200, not done
==================  ==============  =============  ================  ===============

The SNM figures are the worse of the two samples, the trim figures the
worst offset and least margin. Two cases failed, and both are listed in
``signoff/pending``; a third run had not finished:

- The trim bench at ss_cold stops in both samples in its store run. The
  ready latch is cleared within 0.5 ns of the reset, but the C-element that
  observes it lifts its output only at 6.74 ns, because its two series PMOS
  (0.3 um by 0.18 um) are slow against the long keeper at -40 C and 1.08 V,
  and the bench looks for trim mode 2 ns after the reset release. The
  macro holds its reset for cycles, and its rw run at this crossing trims
  and reads right (section 2), so the macro works there. The C-element's
  pull-up is to be widened or the bench's check moved, and the case kept as
  a row; neither is done yet.
- The leak bench at ss_cold finds no operating point at either temperature
  (gmin and source stepping both fail), so the standby current there is not
  measured.
- The leak run of tt_best_passives at 27 C had not finished when this
  document was written.

At ff_hot_low the standby current is 33.35 nA a bit at 125 C, with 175.5 nA
of the macro's total behind the sequencer's switch; the specification limits the standby
current at 27 C only, where it is 0.955 nA a bit.
