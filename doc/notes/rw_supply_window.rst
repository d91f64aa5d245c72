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
