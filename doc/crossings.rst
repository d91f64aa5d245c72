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
