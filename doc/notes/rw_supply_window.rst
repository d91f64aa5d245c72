=========================================
Whole-macro bench: supply current window
=========================================

1 Symptom
=========

With the resized sense slice the rw run at tt gave 341.6 uA of supply
current against the 300 uA limit (schematic, reltol 1e-3, before the
sequencer's power switch, ``signoff sim signoff/huiret.toml rw --corner tt
--samples 0`` on a copy of the project, the run profiled in the note on
where the bench's time goes). The window then spanned every read and write of
the alternating phase, 17 words. The supply current over 0.5 ns bins showed
4 to 6 mA for the whole of each sense-enable pulse when a word of the
critical column below row 15 was read, and under 1 mA elsewhere.

2 Cause
=======

Only the critical row and the critical column are transistor cells. On any
other row, bits 0 to 6 read lumped cells, which put no split on the
bitlines, so seven amplifiers fire at balance. At balance the StrongARM
resolves slowly, both sides sag together and both detect inverters of the SR
latch switch, and a slice draws about 0.6 mA while the sense enable is high
(0.40 mA averaged over 1.1 ns at 0 mV, 0.08 mA at an 886 mV split, trim
bench deck with one firing, tt). No read of the real array is at balance,
because every cell puts its full split on its bitlines.

3 Resolution
============

The supply current is now taken over the read and the write of the two
words of the critical row, where all eight bits are transistor cells, and
the alternating phase starts with those two words. Over the same four
cycles of the run above the current was 223.2 uA. The rows and the plan
both ask for alternating write and read on the critical row, so no limit
moved. The balance case stays a property of the amplifier that a read with
a smaller split (the replica word line) must avoid.

4 The first read of the window
==============================

On the drawn macro the supply current at tt moved by 13 uA with the code
that the trim reached. A run whose timing block held the register clock
until ready trimmed every slice to code 15 and drew 303.4 uA, where the
unchanged deck trimmed to code 16 and drew 290.1 uA (``signoff sim
signoff/huiret.toml rw --corner tt --samples 0`` on two copies of the
project, extracted slice and bitcell, the runs of the note on where the
bench's time goes, section 4). The mean current of each cycle of the two
runs was compared. The writes and most reads agreed within 2 uA, and the
first read of the window, the critical row's first word, drew 51.5 uA more
with code 15.

That read follows the trim. The sense amplifiers' output latches hold the
decision of the trim's last firing until the first read, so dout entered
the window at 11111111 with code 16 and at 00000000 with code 15. The word
holds 11111111, so the first read toggled no output in one run and all
eight in the other. The last firing is taken at the trimmed code, near the
balance point, and its decision is not a property of the macro.

A read of the critical row's second word (00000000) now precedes the
window, so both reads in it toggle all eight outputs, as a steady
alternation of the two words does. The same deck with that read gave
302.1 uA at tt and 267.4 uA at ss, with every code as before (16 at tt and
15 at ss), access 1.544 ns and 2.467 ns and no error (``signoff sim
signoff/huiret.toml rw --corner tt,ss --samples 0``, extracted). The row
supply_current is missed by 2.1 uA and is listed as open. The read bitline
swing (810 mV on column 15 at tt, about 40 uA) is its largest line over
budget, and the plan cuts it with the sense slice at its column pitch.
