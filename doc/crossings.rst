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
bitcell, for lack of CPU time in the session that drew the core, nor after
the changes of section 5.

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

Once the rw bench gained its six offset reads and the timing block released
the precharge for each trim firing, one run at ss_cold stopped with a time
step too small 5.6 ns into the first offset read. A copy of the deck that
stops just before it read every bit right there, with a 2.312 ns access,
276.6 uA and every code 19 (``signoff/pending``, row crossing_rw_ss_cold).
The timing block before that change stops with this bench as well, 5.6 ns
into the second offset read. With ngspice's default truncation tolerance in
place of the configuration's xtrtol=7 the whole deck runs through at
ss_cold, with no error, a 2.236 ns access, every code 19 and an offset
after the trim of 0.81 mV. A design reviewer's run at ff_hot_low with this
bench read every bit right and found an offset after the trim of 1.41 mV;
the typical crossings were not rerun with it.

3 Blocks
========

The short benches of the bitcell, the sense slice with its trim store, the
sequencer on its power switch, the guard of the ready latch and the leak
bench ran at each crossing. The runs are listed below. The bitcell is the
extracted one and every other block the schematic, as in the macro's
configuration at the time. The drawn sense slice entered the macro's
configuration after these runs, so their trim figures are those of the
schematic slice. Mismatch runs use two samples with the fixed seeds.

=====  ==================================================================  =======================
run    command (every crossing is ``ss_cold,ff_hot_low,tt_worst_passives,  design
       tt_best_passives``)
=====  ==================================================================  =======================
A      ``signoff sim benches/crossings.toml trim snm strike leak           before section 5
       --corner`` every crossing ``--samples 2``
B      ``signoff sim benches/crossings.toml trim --corner ss_cold          1 um C-element pull-up
       --samples 2``
C      ``signoff sim benches/crossings.toml leak --corner ss_cold``        all of section 5
D      ``signoff sim benches/crossings.toml ctl_power guard --corner``     all of section 5
       every crossing ``-j 2``
E      ``signoff sim benches/crossings.toml leak --corner                  all of section 5
       tt_best_passives``
F      ``signoff sim benches/crossings.toml leak --corner ss_cold``        clamps taken back,
                                                                           drawn slice
G      ``signoff sim benches/crossings.toml guard --corner`` each          reduced guard bench,
       crossing                                                            drawn slice
=====  ==================================================================  =======================

The figures of the bitcell, the trim and the leak bench are given below.
The SNM figures are the worse of the two samples, the trim figures the worst
offset and the least range margin. The leak figures are at 27 C and at the
crossing's own temperature.

==================  ==============  =============  ================  ==================  =======
crossing            hold / read     strike flips,  trim offset,      leak, nA a bit      runs
                    SNM, mV         pair fC        margin, mV        (27 C, crossing)
==================  ==============  =============  ================  ==================  =======
ss_cold             474.2 / 225.2   0, 13.82       1.45, 40.82       0.0174, 0.0076      A, B, F
ff_hot_low          376.3 / 149.1   0, 12.99       0.59, 23.63       0.955, 33.35        A
tt_worst_passives   471.7 / 213.6   0, 15.43       1.13, 46.68       0.200, 0.200        A
tt_best_passives    471.7 / 213.6   0, 15.43       1.05, 46.68       0.174, 0.174        A, E
==================  ==============  =============  ================  ==================  =======

The leak figures of ss_cold come from run F, on the circuit without the
sequencer's output clamps and with the drawn slice. Its figure at -40 C is
floating_per_bit_na, which the bench prints when the sleeping sequencer's
outputs are the only check missed (section 5). Run C, with the clamps,
gave 0.0178 nA and 0.0079 nA a bit.

The trim figures of ff_hot_low and the typical crossings and their leak
figures come from run A, before the changes of section 5. The offsets come
from the sense run, which those changes do not touch, but the store runs and
the leak deck were not repeated there. At ff_hot_low the standby current is
33.35 nA a bit at 125 C, with 175.5 nA of the macro's total behind the
sequencer's switch. The specification limits the standby current at 27 C
only, where it is 0.955 nA a bit.

The leak run of tt_best_passives (run E, with the deck of section 5) gives
0.174 nA a bit, with 38.80 nA in the macro, 0.703 nA in the sequencer and
its switch and 0.0345 nA in the worse reference cell. The two typical
crossings are the same circuit, so the difference of 13% from the 0.200 nA
of tt_worst_passives in run A comes from the changes of section 5.

The trim bench at ss_cold is also held by a row of the crossings' own,
trim_ss_cold, the offset row's limit of 5 mV at ss_cold with two samples. It
was met in run B with 1.45 mV.

4 Sequencer and guard
=====================

Run D took the sequencer's gate netlist through its whole trim on its power
switch, with a bench latch in place of the ready latch, and struck the ready
latch with the controller's outputs held at their worst after ready. The
figures are listed below. The two typical crossings give the same figures,
because the macro uses none of the kit's passives.

=================================================  =======  ==========  =================  =================
figure                                             ss_cold  ff_hot_low  tt_worst_passives  tt_best_passives
=================================================  =======  ==========  =================  =================
done, rising edge after the reset release          52       52          52                 52
largest drop of the rail while running, mV         91.8     145.8       141.5              141.5
reset release after the rail passes VDD/2, ns      0.77     0.65        0.56               0.56
done at the sequencer while powering up, mV        305      294         399                399
done after the isolation while powering up, mV     5.9      8.9         7.7                7.7
rail once the ready latch is set, mV               0.20     0.23        0.21               0.21
switch and sequencer current after that, nA        0.85     175.6       1.38               1.38
guard events (row guard, 0 allowed)                0        0           0                  0
=================================================  =======  ==========  =================  =================

The guard bench now holds the timing block, one trim store and one sense
slice with the load of the other seven (note "Guard bench: the whole
datapath is slow"). It was run again at each crossing (run G, ``signoff sim
benches/crossings.toml guard --corner`` each crossing in turn, drawn slice)
and counted no event at any of them, in 33 CPU s to 46 CPU s a run.

5 Misses and fixes
==================

Run A met every row at ff_hot_low and the typical crossings, except that
the leak run of tt_best_passives did not finish in the time of that session.
At ss_cold it failed twice, and the fix of the second failure uncovered a
third. Each is described in its design note.

- The trim bench stopped in both samples of its store run. The C-element of
  the ready latch lifted ce_n against its keeper only about 9 ns after the
  clear, and the bench looks for trim mode 2 ns after the reset release. Its
  pull-up PMOS were widened from 0.3 um to 1 um (note "Ready latch:
  C-element too weak when cold").
- The leak bench found no operating point at -40 C or at 27 C. The timing
  registers had no initial condition while the reset was released from the
  start, and the steppings could not choose their states. The bench now
  starts them as a trim leaves them (note "Leak bench: no operating point
  at ss, 27 C and colder").
- With the operating point found, the leak bench at -40 C printed no
  figures, because the sleeping sequencer's outputs sat at 107 mV to
  167 mV. The power switch then clamped them to vss while the sequencer
  slept (note "Sequencer outputs while the sequencer sleeps"), and the
  leak run at ss_cold met its checks. The clamps raised the supply current
  at tt to 303.5 uA against the limit of 300 uA, so they were taken back
  (section 4 of that note), and this case is listed in ``signoff/pending``.

With the wider C-element and the registers' initial state, the trim bench
and the operating point of the leak bench pass at ss_cold. The leak bench's
check of the sleeping sequencer's outputs at -40 C is missed again, with
the outputs at 107 mV to 167 mV (ctl_output_mv 166.6 in run F). These
outputs enter only gates that the ready latch or the reset hold keep
closed, and the data pairs of the trim stores, whose write lines are low.
Two hand runs of the same deck, with the outputs floating and with them
held at 0 V, gave the same standby current to 0.1 pA in 1.75 nA (section 5
of the note "Sequencer outputs while the sequencer sleeps"). The leak bench
now also checks the gated write lines and the sense enable, and prints the
current at this crossing as floating_per_bit_na, 0.0076 nA a bit in run F,
which no row reads. The check of the outputs is kept, so the row
leakage_hot still has no figure at ss_cold. The rw bench was not rerun at
the crossings.
