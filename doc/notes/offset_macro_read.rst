==================================================
Sense amplifier: trim decided away from a read
==================================================

1 Failure
=========

A whole-macro run with the shipped sequencer's trim found each amplifier's
read balanced 1.2 mV to 5.66 mV on the q = 1 side of zero, and 5.20 mV to
5.66 mV at ff and fs with seed 3, against the 5 mV limit of the offset
after trim. The split was held by sources on column 0's bitlines through
each read of word 0, with sel0_n held low. The trim bench could not show it,
because it searches and bisects on one slice alone with the same source
network for both.

The rw bench now ends with six reads of word 0 in which a bisection finds
where each amplifier's read balances (section 4), and the rows offset_macro
and offset_macro_tt hold that split to 5 mV. With the timing block of commit
d1ba9a5 and this bench, no amplifier balanced within the search at ff and
fs: each read 0 at every split up to +7.75 mV, so those rows took no value
(``signoff sim signoff/huiret.toml rw --corner ff,fs --samples 0`` with that
commit's ``spice/timing.sp``).

2 Cause
=======

The StrongARM's inputs stay on the bitlines through the read mux while it
evaluates, and the tail's fall pulls both inputs down by about 0.3 V. Where
the decision balances depends on how the bitline network brings them back.
The sequencer's trim fired with the precharge and the equalize on, while a
read fires with the bitlines released, so the trimmed code balanced the
amplifier in another network than the reads'. The mux also released the
inputs after every read, its gate lifted them to about 1.55 V, and a read of
column 0 selected them again only about 0.2 ns before the sense enable at
ff.

Review decks (whole macro with the shipped sequencer, extracted slice, ff
sample 1, not in the project) showed the dependence on the network. The
same trimmed amplifiers balanced at -1.8 mV to -3.6 mV with the split held
by sources through each read and sel0_n held low, and at +2.7 mV to
+4.7 mV with the split released with the precharge. With the sources on the
bitlines through the trim as well, the source-held reads balanced within
-0.6 mV and +0.9 mV. The schematic slice depends on the network as much
with mismatch (-8.3 mV to +15.6 mV at ff samples 1 and 2 with the split
held through the read), so the dependence is the amplifier's and not only
its drawing's.

3 Fix
=====

The timing block now releases the precharge and the equalize for each trim
firing, from the gate that starts the firing, and delays the firing's sense
enable by two inverters so that the bitlines are free before the tail
draws. Column 0 stays selected between accesses and in trim mode and is
released only past c01 of a write or of a read of column 1, so the inputs
rest on the precharged bitlines and never float between reads. The sense
slice, its drawing and the sequencer are unchanged.

The figures of the rw bench after the fix are given below, from the rw
runs of the whole CI of commit 0bbc12b (``signoff run
signoff/huiret.toml``, extracted slice and bitcell, no mismatch at the five
corners, three samples at tt). The offset is that of
the worst of the eight amplifiers. Every run read every bit right, and every
trim latch held the code that the sequencer meant.

================  =========  ==========  ===============  ==============
corner            offset     access, ns  supply, uA       codes
================  =========  ==========  ===============  ==============
tt                0.78 mV    1.512       321.8            all 18
ss                2.12 mV    2.388       282.4            all 17
ff                3.65 mV    1.008       364.4            17 and 18
sf                1.48 mV    1.881       285.1            all 18
fs                0.77 mV    1.372       371.3            all 18
tt, samples 1-3   1.89 mV    1.506 to    320.8 to 321.7   13 to 23
                  to 2.56    1.528
================  =========  ==========  ===============  ==============

``make offset-macro`` took three samples at ff and at fs: 1.22 mV to
2.54 mV at ff and 0.99 mV to 1.64 mV at fs, every bit read right (at
commit d9c9bf2, whose circuits and benches are these; the fs samples were
run again with ``signoff sim signoff/huiret.toml rw --corner fs --samples 3``
after the first run was cut off).

Slice 7 balances 1.1 mV to 1.6 mV above the other slices at the same code at
tt and ss. Its odd column is the critical column, whose row-0 cell
discharges one of its bitlines in every read of word 0, and the drawn slice
couples blb1 to inn by 1.78 fF and bl1 to inp by 0.56 fF. The 1.1 mV to
1.6 mV hold for the data that the rw pattern leaves in that cell; with the
cell discharging blb1, slice 7's read balances more than 5 mV away
(whole-macro runs of a filed finding at sf, ff and fs with that cell's data
inverted, not in the project), a read disturbance from the neighbouring
column that the trim does not remove. The other slices read lumped cells
there, so in the real array every slice will see the neighbouring column's
discharge.

At ss, 1.08 V, -40 C, a crossing outside CI, the bench stops with a
time step too small 5.6 ns into the first offset read, after the pattern
has read every bit right. The timing block before the fix stops with this
bench as well, 5.6 ns into the second offset read, so the fix did not
bring it in. With ngspice's default truncation tolerance in place of the
configuration's xtrtol=7 the whole deck runs through there, with no error
and an offset after the trim of 0.81 mV, so the stop is the solver's at
that setting; ``signoff/pending`` lists it.

The timing block's change also made the operating point of the model
bench's timing deck meet a singular matrix, and that deck now starts the
registers at their levels after the trim, as the leak bench does (note on the model
bench's parameters and accuracy, section 3).

The fix costs supply current, because column 0's select now switches
around every write and every read of column 1: 321.8 uA at tt against
302.8 uA before, on the listed miss of the 300 uA row.

4 How the offset is taken
=========================

After the read and write pattern, word 0 is read six times. While the
precharge is on, sources through about 100 ohm of rsil hold a split on
column 0's bitlines of every bit, and they are disconnected as the
precharge releases, so the bitlines float through each read as in any read.
After each read a current pulse into a capacitor of the bench moves that
amplifier's split by 4, 2, 1, 0.5 and 0.25 mV, down where dout was 1 and up
where it was 0. The post takes the split on the bitlines at each read's
clock edge and dout on the following falling edge, and the offset is the
middle between the largest split read as 0 and the smallest read as 1. A
split that differs from the bench's by more than a fifth, a dout between 10%
and 90% of VDD, or an amplifier that reads one value at every split leaves
the offset rows without a value.

A split held by sources through the read makes the bitlines stiffer than in
any read. In the review deck above with the fix, the same amplifiers
balanced at -6.1 mV to -7.6 mV that way, against -0.6 mV to +1.9 mV with
the split released.

5 Attempts not built
====================

Three changes were tried in review decks and left out.

- A PMOS switch pair between the mux and the amplifier's inputs, opened two
  gates ahead of the sense enable, with column 0 selected between accesses.
  The reads balanced within -0.9 mV and +1.4 mV at ff and fs both with the
  split held through the read and with it released. The switch samples the
  split before the sense enable, and at ss the critical bitline only starts
  to fall as the sense enable rises (the datasheet's read at ss), so a read
  would have to wait for its split and the 2.5 ns stretch of the access
  could not hold. The access was not simulated with it.
- Both column muxes on between accesses and the selected one opened as the
  sense enable rises: +0.4 mV to +4.8 mV at ff and fs with the split held
  through the read, and a read of column 1 would meet another mux's charge
  injection than the trim's.
- Capacitors in the netlist that even out the coupling of the tail (0.23 fF)
  and the sense enable (0.08 fF) into inp and inn: no change, -1.2 mV to
  -3.9 mV with the split held through the read.
