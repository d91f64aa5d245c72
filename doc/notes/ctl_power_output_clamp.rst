============================================
Sequencer outputs while the sequencer sleeps
============================================

1 Symptom
=========

Once the leak bench found its operating point at ss, 1.08 V, -40 C (note
"Leak bench: no operating point at ss, 27 C and colder"), it printed no
figures there, because the sequencer's write lines, data lines and fire
were above 10% of VDD when the window opened (``signoff sim benches/crossings.toml leak --corner
ss_cold``). The same run at 27 C met every check. The levels at the window,
from the same deck rerun by hand, are listed below. They hold from the
operating point to the end of the run.

==========  =========
net         level, mV
==========  =========
tw0 to tw4  123
td0 to td7  167
fire        115
done_ctl    107
vdd_ctl     0.00004
==========  =========

2 Cause
=======

Once the ready latch is set, the sequencer's rail is clamped at 0 V, so each
of its outputs is held low only by an NMOS with zero gate voltage. At ss and
-40 C such a device conducts less than the gates and trim stores behind the
output leak, and the output rises until the two currents meet. The write
lines and fire are gated by the ready latch, so nothing was written, but
levels of this size are what the clamp of the rail is there to avoid, and
done_ctl was within 1 mV of the bench's limit.

3 Resolution
============

The power switch ties every output of the sequencer (tw0 to tw4, td0 to td7,
fire and done_ctl) to vss through a 0.15 um by 0.13 um NMOS gated by sleep,
so the clamps are on whenever the header is off. Each clamp is off while
the sequencer runs and adds only its drain to the output's load. The leak
bench then meets all its checks at both temperatures (``signoff sim
benches/crossings.toml leak --corner ss_cold``, schematic, extracted
bitcell), with the figures below in nA.

===========  =======  =====  ====================  ======
temperature  per bit  macro  sequencer and switch  cell
===========  =======  =====  ====================  ======
27 C         0.0178   4.130  0.0895                0.0025
-40 C        0.0079   1.819  0.0164                0.0011
===========  =======  =====  ====================  ======

The switch's ports gained the fourteen outputs, so the whole-macro netlist
and the leak and ctl_power benches changed with it. The rw bench was not
rerun with the change.

4 Clamps taken back
===================

The whole CI run with the clamps (clean clone, 2026-12-24) gave 303.5 uA of
supply current at tt against the limit of 300 uA, where the macro without
them gives 290.1 uA (``signoff sim signoff/huiret.toml rw --corner tt
--samples 0``, extracted bitcell and slice, one run with the clamps' three
files taken back and one with the C-element's change taken back, which
gave 303.5 uA). With the clamps every slice trimmed to code 15 instead of
16, and the current over the access window rose by 13.4 uA. The mechanism
by which the clamps move the tt trim decision, and the code the current,
was not separated by a run. The clamps were taken back, so the sleeping
sequencer's outputs again sit at 0.11 V to 0.17 V at ss, 1.08 V, -40 C,
and the leak bench misses its check there, which ``signoff/pending``
lists.

5 What the floating outputs reach
=================================

Without the clamps, every output of the sleeping sequencer enters a gate
that is closed, or drives only a line that no open device passes on. The
levels below are averages over the bench's window at ss, 1.08 V, -40 C.

=========  ==========  =========================================  ==========================================
output     level, mV   enters                                     downstream levels
=========  ==========  =========================================  ==========================================
tw0..4     123         write-line NAND of the timing block,       tw0_n 1.08 V, twg0 1.7 nV
                       other input rdy_n (29 nV)
fire       115         sense-enable NAND of the timing block,     sae_t_n 1.08 V, sae 28 nV
                       other input rdy_n
done_ctl   107         isolation NAND of the power switch,        done_b 1.08 V, done 9.7 nV
                       other input rst_n_ctl (reset hold)
td0..7     167         data-pair drivers of the trim store        td_n 1.08 V, blb 1.08 V, bl 1.2 nV
                       (inverter, 1 um blb NMOS), not gated
=========  ==========  =========================================  ==========================================

Each of tw, fire and done_ctl meets a NAND whose series NMOS is held off,
so its output stays high whatever level the output takes. The guard bench
holds these lines at full VDD after ready and counts no event. td is not
gated by the ready latch, but it only sets the data pair of the stores,
whose access devices are held off by the write lines. At 167 mV the data
drivers keep the pair at full rails. No gate downstream is partly on, so
there is no functional risk at these levels.

The standby current was compared with the outputs held at 0 V. The deck of
``signoff sim benches/crossings.toml leak --corner ss_cold`` (run folder
``spec/leak/ss_cold``) was run by hand with ngspice as written and with a
0.15 um by 0.13 um NMOS from each of the fourteen outputs to vss, gate at
VDD, added inside the macro's subcircuit. Both copies carried averages of
the levels above and printed the currents whatever the checks found
(timing block, power switch and sequencer on the schematic, bitcell and
sense slice extracted). The currents are listed below in nA.

==============================  ===========  ==========  ====================
sequencer outputs               per bit      macro       sequencer and switch
==============================  ===========  ==========  ====================
floating (107 mV to 167 mV)     0.0076436    1.7463      0.014986
held by the clamps (< 24 nV)    0.0076440    1.7464      0.015167
==============================  ===========  ==========  ====================

The floating outputs change the macro's current by 0.1 pA, 0.006 %, and
leave every downstream node where the clamped outputs leave it to the
printed digits. At ss and -40 C the NMOS that these outputs drive are still
in deep subthreshold at 167 mV.

6 Standby current at the crossing
=================================

The leak bench keeps its check of the sequencer's outputs against 10% of
VDD, and prints the row's figures only when every check is met. It also
checks that the gated write lines (twg0 to twg4) and the sense enable are
low, and prints the highest output of the sleeping sequencer
(ctl_output_mv). When the outputs are the only check missed, it prints the
current as floating_per_bit_na, floating_macro_na and
floating_controller_na, which no row reads. The run ``signoff sim
benches/crossings.toml leak --corner ss_cold`` then gave the figures below.

===========  ==============  ========================  =============
temperature  ctl_output, mV  per bit, nA               macro, nA
===========  ==============  ========================  =============
27 C         66.0            0.01742 (per_bit_na)      4.0416
-40 C        166.6           0.0076436 (floating)      1.7463
===========  ==============  ========================  =============

The bench with these checks still meets the leak rows at the corners of
the macro's configuration (``signoff sim signoff/huiret.toml leak
--corner ff,ss,fs``, same sources), with the figures below in nA a bit.
The sequencer's outputs stay below 10% of VDD there, at 84 mV at most
(ff, 1.32 V, -40 C). At sf, 1.08 V, -40 C, which no leak row names, they
reach 84.5 mV against 108 mV and every check is met, with 0.0308 nA a bit
(``signoff sim signoff/huiret.toml leak --corner sf``).

===============  ==========  ==================
row              corner      per bit, nA
===============  ==========  ==================
leakage          ff, 27 C    1.3484 (limit 2)
leakage_hot      ss, 125 C   1.0915
leakage_hot      fs, 125 C   11.692
===============  ==========  ==================

The standby current at ss, 1.08 V, -40 C is 0.0076 nA a bit. It stands
without a circuit change, because the floating outputs add nothing
measurable to it and reach no open gate. The row leakage_hot still gets no
figure at this crossing, because the check of the outputs is kept.
