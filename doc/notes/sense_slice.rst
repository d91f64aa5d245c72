=====================================
Sense slice: trimmed StrongARM
=====================================

1 Design
========

The sense slice serves one bit of the macro. It holds the PMOS precharge and
equalize of the bit's two columns, the 2:1 PMOS read mux, a StrongARM latch
with an NMOS input pair, the 5-bit trim DAC of the latch and the output
latch that holds q while the StrongARM is reset. Column 0 is the even column
of the bit and column 1 the odd one. The mux connects the selected column's
bl to the + input and its blb to the - input, so q is 1 when bl was the
higher at evaluation.

The input pair is 4 um by 0.3 um. Its length is kept at 0.3 um because the
kit draws a length mismatch of 2 nm per device whatever its length. The tail
is switched by sae, and four PMOS reset lp, ln, sp and sn to VDD while sae
is low. lp and ln each drive the gate of one set or reset PMOS of the output
latch, so the load on the StrongARM does not depend on the state of q.

The subcircuit is ``sense_slice`` with the ports below.

======================  =====================================================
port                    function
======================  =====================================================
bl0, blb0, bl1, blb1    bitlines of column 0 and column 1
pre_n                   low: precharge and equalize of both columns on
sel0_n, sel1_n          low: the column's bl to the + input, blb to the -
sae                     high: evaluate, low: StrongARM reset
t4 .. t0                trim code, t4 the MSB, offset-binary (16 adds nothing)
half                    high: half-step element on, during the search only
q                       1 when the + input was the higher, held while sae is low
vdd, vss                supply
======================  =====================================================

2 Trim DAC
==========

The DAC is a set of NMOS capacitors from sp and sn (gate) to code lines
(source and drain). A capacitor loads its node while its line is low, which
slows that side of the StrongARM. A set bit loads sn and a clear bit loads
sp, so the total load is the same at every code and a higher code makes
q = 1 more likely. Each finger is a unit of 0.15 um by 0.17 um, and one unit
is half a step. The DAC draws no bias current.

The elements of the DAC are listed in the following table.

=========  ===================  ===============================================
element    units                connected
=========  ===================  ===============================================
bit i      2^i on each side     sn while the bit is set, sp while it is clear
fixed      1                    sp always, cancels the excess of code 16
half       1                    sp while half is high
balance    2, held off          sn, equal numbers of off units at code 16
=========  ===================  ===============================================

The code lines are driven by inverters scaled with the capacitance on each
line, so that every line bounces alike when sp and sn fall. Bits 3 and 4
are built of separate 4-finger devices to average the length mismatch.

With no mismatch the half step moves the offset by half a step toward
q = 0, so the mid code with half on never presents an exact balance. The
search takes the largest code whose decision is q = 0 with half on, and the
residual with half off is then centred within half a step.

3 Trim testbench
================

The trim bench (``huiret.trim_bench``) runs one slice in one ngspice
session, so that every measurement sees the same mismatch draw. The
bitlines are driven from sources at VDD through about 100 ohm of rsil, and
every digital input comes from a source through the bench driver. q is
loaded with 5 fF and a two-inverter buffer. Each firing is a transient of
1.3 ns with a 5 ps step, starts from reset, checks that q, qb, lp and ln sit
at a rail before sae rises, and reads q after sae has fallen again.

The offset is found by bisection on the bitline difference, one side
lowered, to 0.1 mV. The bench measures the offset at the mid code with half
off, runs the search with precharge and half on, measures the offset at the
searched code with half off, and measures it again at the end code on the
side of the offset (31 for a positive offset, 0 for a negative one).

The printed figures are given in the following table.

================  ==========================================================
figure            definition
================  ==========================================================
untrimmed_mv      magnitude of the offset at the mid code, half off
offset_mv         magnitude of the offset at the searched code, half off
range_margin_mv   offset shift from the mid code to the end code, less
                  untrimmed_mv
code              searched code
================  ==========================================================

The search in this bench is a successive-approximation loop in the
control script, one firing a bit. It stands in for the controller and the
timing block's trim path, which are not yet in the bench, so the code that
the bench prints is not yet the controller's.

4 Results
=========

The trim bench was run at each corner over the 20 fixed-seed samples of the
offset rows, on the schematic, with the stand-in search. Offsets are in mV.

======  ================  ===========  ===============  =======  ==========
corner  untrimmed, worst  after trim,  range margin,    codes    mean step
                          worst        least
======  ================  ===========  ===============  =======  ==========
tt      27.6              2.38         45.3             10..21   4.5..4.7
ss      26.7              1.76         28.9             8..23    3.4..3.5
ff      31.7              4.18         65.7             10..20   5.9..6.2
sf      27.5              1.37         16.2             5..25    2.7..2.8
fs      31.8              4.41         79.1             11..19   6.7..7.0
======  ================  ===========  ===============  =======  ==========

The untrimmed offset has a sigma of 7.3 mV to 8.8 mV over the 20 samples,
with about -2.6 mV of it systematic at tt. The least reach over the samples
is 40.3 mV toward code 31 and 43.5 mV toward code 0, both at sf. The mean
step is the measured reach divided by 16 toward code 0 or 15 toward code 31.

Other figures of the slice, with no mismatch, are given in the following
table.

===================================================  ===========
figure                                               value
===================================================  ===========
resolve from 30 mV at ss, sae to q at half supply    0.31 ns
mid code, half on, offset at tt                      -0.29 mV
standby current at ff, 1.32 V, 27 C                  7.0 nA
one trim bench run, CPU                              25 s to 29 s
===================================================  ===========

5 Open items
============

The following items are not met or not yet done.

- The resolve time is 0.31 ns at ss against 0.25 ns.
- The step spreads from 2.7 mV at sf to 6.7 mV at fs against the budget of
  2.6 mV to 4.5 mV, and the mid-code DNL reached about 0.4 step in one
  sample at ff and one at fs, against 0.3 step at 3 sigma. The residual
  after trim reached 4.41 mV of the 5 mV limit there.
- The standby current of 7.0 nA is above the aim of a few nA.
- The search is a stand-in. The controller and the timing block's trim
  path are to replace it in the bench.
- A run takes 25 s to 29 s of CPU against about 20 s planned.
