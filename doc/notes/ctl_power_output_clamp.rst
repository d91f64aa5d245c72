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
