=====================================
Sense slice: trimmed StrongARM
=====================================

1 Design
========

The sense slice serves one bit of the macro. It holds the PMOS precharge and
equalize of the bit's two columns, the 2:1 PMOS read mux, a StrongARM latch
with an NMOS input pair, the 5-bit trim DAC of the latch and the SR latch
that holds q while the StrongARM is reset. Column 0 is the even column of
the bit and column 1 the odd one. The mux connects the selected column's bl
to the + input and its blb to the - input, so q is 1 when bl was the higher
at evaluation.

Every pair is split into equal devices, because the kit draws its 2 nm
length mismatch once a device. The mux is two 1 um by 0.26 um PMOS a side.
The kickback of the input pair flows through the mux, so a mismatch of its
resistance appears as offset. The input pair and the NMOS latch pair are each
four 2 um by 0.3 um devices a side (8 um), placed as a cross-quad. The latch
pair gets as much area as the input pair because it passes its own mismatch
on at about 1.2 times the gain of the input pair. The PMOS latch pair is two
0.8 um by 0.2 um devices a side and is kept light because it slows the sag
of lp and ln. The tail is 9 um wide for the resolve time at ss and is
switched by sae. Four small PMOS reset lp, ln, sp and sn to VDD while sae is
low.

The SR latch loads lp and ln with one detect inverter each (lp_b, ln_b),
whose input load does not depend on q. Their threshold is above half supply
so that they catch the falling side early. Second inverters (lp_d, ln_d)
drive the set PMOS of q and qb, and lp_b and ln_b drive the clear NMOS. A
weak, long keeper holds q while the StrongARM is reset and never fights the
drivers. Near balance both sides sag to about 40% of VDD before they part,
so the detect inverter of the losing side fires too and pulls q toward the
other value until its side recovers. A driver that waited for the other side
to recover removed that dip but took 0.77 ns at ss, so the dip is accepted.

The trim code comes from five DICE latches of the trim store, which are
written like a memory row through the write lines gated by the timing block.
The ready latch in the timing block closes those write lines after the trim.

The subcircuit is ``sense_slice`` with the ports below.

======================  =====================================================
port                    function
======================  =====================================================
bl0, blb0, bl1, blb1    bitlines of column 0 and column 1
pre_n                   low: precharge and equalize of both columns on
sel0_n, sel1_n          low: the column's bl to the + input, blb to the -
sae                     high: evaluate, low: StrongARM reset
t4 .. t0                trim code from the trim store, t4 the MSB,
                        offset-binary (16 adds nothing)
half                    high: half-step unit on, during the search only
q                       1 when the + input was the higher, held while sae is low
vdd, vss                supply
======================  =====================================================

2 Trim DAC
==========

The DAC is a set of PMOS accumulation capacitors with the gate on lp or ln
and source, drain and well on a code line. While its line is low the unit is
in accumulation and loads its node, and that load stays flat as the node
falls to 0 V. While its line is high the unit is depleted and nearly off. A
loaded node falls more slowly. A set bit loads ln and a clear bit loads lp,
so the total load is the same at every code and a higher code makes q = 1
more likely. Each finger is a unit of 0.15 um by 0.26 um, and one unit
is half a step. The length is set for a step of 2.6 mV at sf. The DAC draws
no bias current.

The elements of the DAC are listed in the following table.

=========  ===================  ===============================================
element    units                connected
=========  ===================  ===============================================
bit i      2^i on each side     ln while the bit is set, lp while it is clear
fixed      1                    lp always, cancels the excess of code 16
half       1                    lp while half is high
balance    2, held off          ln, so both nodes carry 17 off units at code 16
=========  ===================  ===============================================

Bits 3 and 4 are built of separate 4-finger devices to average the length
mismatch. Each code line and its units sit in a well of their own. The code
lines are driven by inverters scaled with the units on each line and made
three times wider than holding the line needs. A line that bounces when lp
and ln fall feeds the next inverter and couples ln back onto lp. With
inverters of one times that width the step across the mid code was 1.3 mean
steps, and with three times it is 1.15.

With no mismatch the half step moves the offset by half a step toward
q = 0, so the mid code with half on never presents an exact balance. The
search takes the largest code whose decision is q = 0 with half on, and the
residual with half off is then centred within half a step.

3 Trim testbench
================

The trim bench (``huiret.trim_bench``) makes two ngspice runs for each
sample. The sense run measures the offsets and runs the search on the
slice. The store run then makes the search's writes through the timing block
into a trim store.

The sense run keeps one slice in one ngspice session, so every measurement
sees the same mismatch draw. Column 0 is selected, and its bitlines are
driven from sources at VDD through about 100 ohm of rsil. Every digital
input comes from a source through the bench driver. q is loaded with 5 fF
and a two-inverter buffer. The deck carries ``.option rshunt=1e12
noopiter``, for the reason given in the note on the singular matrix with
the DAC weight fault, sections 2 and 3.

Each firing is a transient of 1.6 ns with a largest step of 10 ps that
starts from reset. q, qb, lp and ln must sit at a rail at 0.15 ns, before
sae rises, and q is read at 1.6 ns while sae is still high. A q between
10% and 90% of VDD is fired again with sae held for 3 ns, as the controller
holds it for a whole cycle. A q still undecided after that is taken at half
supply, as the controller's input bridge takes it, and a bisection stops at
that input because it is the balance point.

The sense run takes the steps below in order. Each bisection lowers one
bitline source by the tried difference.

==========  =========  ====  ===============================================
step        code       half  method
==========  =========  ====  ===============================================
untrimmed   16         off   bisection over +-80 mV to 0.1 mV, after
                             firings at -80 mV and +80 mV that must give
                             q = 0 and q = 1
search      trial      on    three firings a bit at zero input, precharge off
final       searched   off   bisection over +-80 mV to 0.1 mV
end         31 or 0    off   bisection over +-200 mV to 0.5 mV, code 31 for
                             a positive untrimmed offset
==========  =========  ====  ===============================================

The final and end bisections skip the bracket-end firings. A result at a
bracket end fails the run instead, so a dead or inverted latch cannot pass.

The search is the controller's algorithm written in the ngspice control
script, and it is the bench's method. From bit 4 down to bit 0 the slice
fires three times at the trial code. A majority of q = 1 means the code is
too high and clears the trial bit, and the next bit is then set as the next
trial. The controller's own search runs in the whole-macro bench rw, which
counts every trim latch that differs from the code the controller meant.

The store run replays the search's decisions as row writes. The controller's
mid-code write comes first (rows 3 to 0 with td = 0, then row 4 with
td = 1). For each bit the trial row is rewritten with its decision and the
next trial row is set, and last the end code is written to every row in one
slot. Each write is a slot of 6 ns in which td moves at 0.2 ns, while every
write line is low, and the write line is high from 1 ns for 4 ns. The write
lines pass the gates that the ready latch closes. The ready latch starts set,
as after a trim, so the reset must clear it. Each write line also carries
the access gates of seven other trim stores and 14.4 fF of wire, as in a
macro of eight slices. The trim latches start from 01111 on odd samples,
where a search that skipped the mid-code write would end at 15, and from
10011 on even ones, a previous code whose low bits such a search would keep.
The store run fails if the reset leaves ready set or the timing block out of
trim mode, if td moves while a write line is high, or if after any write a
latch node lies between 10% and 90% of VDD or the latches hold other than
the code meant.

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

At tt a run takes about 34 s of CPU, of which the sense run takes about
19 s (49 firings) and the store run about 15 s (schematic, ``signoff sim
signoff/huiret.toml trim --corner tt --samples 2``).

4 Results
=========

The present slice was run at every corner over the 20 fixed-seed samples of
the offset rows in the whole CI run (``.ci/run`` on a clean clone, schematic),
and at sf and fs with 200 samples each in the offset tail runs (see the
note on the offset tail at sf and fs, section 2). Offsets are in mV.

======  =======  ==============  ================  ===========  ===============  ======
corner  samples  untrimmed, rms  untrimmed, worst  after trim,  range margin,    codes
                                                   worst        least
======  =======  ==============  ================  ===========  ===============  ======
tt      20       6.30            13.40             2.62         37.70            12..19
ss      20       6.17            12.77             1.91         33.79            12..20
ff      20       6.64            14.73             2.23         35.74            12..20
sf      20       5.71            10.98             1.52         27.54            12..20
fs      20       7.44            16.99             2.15         44.34            12..19
sf      200      4.90            14.88             3.40         25.59            10..21
fs      200      6.24            18.95             3.48         43.95            11..20
======  =======  ==============  ================  ===========  ===============  ======

The figures below are of the earlier slice (single-device pairs and NMOS
DAC units on sp and sn) and are kept for history. The trim bench was run at
each corner over the 20 fixed-seed samples of the offset rows, on the
schematic, with the successive-approximation search that the bench used
then. Offsets are in mV.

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

On the earlier slice the untrimmed offset had a sigma of 7.3 mV to 8.8 mV
over the 20 samples, with about -2.6 mV of it systematic at tt. The least
reach over the samples was 40.3 mV toward code 31 and 43.5 mV toward code 0,
both at sf. The mean step is the measured reach divided by 16 toward code 0
or 15 toward code 31.

Other figures of the earlier slice, with no mismatch, are given in the
following table.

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

- The resolve time from 30 mV at ss was 0.31 ns against 0.25 ns on the
  earlier slice. No resolve time of the present slice is recorded yet.
- The mean step of the present slice is about 2.43 mV at sf, a little under
  the budget line of 2.6 mV, and 3.78 mV at fs (see the note on the spread
  of the trim step over corners).
- The standby current was 7.0 nA on the earlier slice, above the aim of a
  few nA. No standby figure of the present slice is recorded yet.
- A run takes about 34 s of CPU at tt against about 20 s planned.
