=======================================
Periphery: decoder, drivers and timing
=======================================

1 Design
========

The periphery of the macro is five hand-written subcircuits on sg13_lv
devices, one a file in ``spice/``. The macro uses them as counted below.

================  ============  =========================================
subcircuit        instances     content
================  ============  =========================================
timing            1             input registers, access pulse, trim mode
row_decoder       1             two NAND2 predecoders, 16 NOR3 rows
wl_driver         16            two-inverter word-line buffer
write_driver      8             cross-coupled driver, NMOS column mux
dout_buffer       8             two-inverter output buffer
================  ============  =========================================

NMOS are at L = 0.13 um everywhere, because the kit's lv NMOS leaks more as
its channel gets longer. PMOS that are off in standby are at 0.15 um to
0.2 um, and stay at 0.13 um only where an edge is on the access path or
(in the row NOR) where the off device is in a stack.
Junction areas assume a 0.34 um diffusion end on each side of a device with
no sharing.

2 Row decoder and word-line driver
==================================

The registered address bits ra1 to ra4 (addr[4:1]) and their complements
feed two 2-to-4 NAND2 predecoders, one for a2:a1 and one for a4:a3. Row k is
a NOR3 of one output of each predecoder and of the inverted word-line enable,
so it is high only while wle is high and addr[4:1] = k. The enable input is
the PMOS nearest the output, since it arrives last.

The subcircuit ports are listed below.

=================  =====  =============================================
port               dir    function
=================  =====  =============================================
a1, a2, a3, a4     in     registered addr[4:1], true polarity
wle                in     word-line enable from the timing block
row0 to row15      out    row select, one wl_driver each
vdd, vss                  supply
=================  =====  =============================================

The word-line driver ``wl_driver in wl vdd vss`` is two inverters. The first
has a 1 um NMOS for the rising word line and a 1.2 um PMOS for the falling
one. The output stage is a 4.5 um PMOS at 0.2 um and a 1.8 um NMOS. Its load
in the testbenches is 64 access gates of 0.15 um (as in the bitcell) and
60 um of Metal1 at 0.2 fF/um, in four RC sections of 12.5 ohm and 3 fF.

3 Write driver
==============

``write_driver d wen0 wen1 bl0 blb0 bl1 blb1 vdd vss`` makes both polarities
of d and pulls one of two internal nodes low with a 1.2 um NMOS. Two
cross-coupled 0.5 um PMOS hold the other node high. Four 1.2 um NMOS pass the
pair to column 0 while wen0 is high and to column 1 while wen1 is high, so
the bitline on the 0 side is pulled to ground and the other is held high.
With both enables low the mux is off and the columns are left to the
precharge and the read path.

4 Output buffer
===============

``dout_buffer in out vdd vss`` is two inverters. The first is 0.3 um NMOS and
0.6 um PMOS, because its input is the latch node of the sense slice's SR
latch. The second (1 um and 2 um) drives the 20 fF load.

5 Timing block
==============

5.1 Ports
---------

The subcircuit ``timing`` has the ports below.

=====================  =====  ===============================================
port                   dir    function
=====================  =====  ===============================================
clk                    in     clock, rising edge
rst_n                  in     asynchronous reset of every register, low active
en, we                 in     access enable and write select
a0 to a4               in     address
d0 to d7               in     write data
ready                  in     trim done, from the controller
fire                   in     sense enable request in trim mode
ra1 to ra4             out    registered addr[4:1] to the row decoder
wle                    out    word-line enable to the row decoder
pre_n                  out    precharge and equalize, low active
sel0_n, sel1_n         out    read mux select of column 0 and 1, low active
wen0, wen1             out    write enable of column 0 and 1
sae                    out    sense enable
dr0 to dr7             out    registered data to the write drivers
vdd, vss                      supply
=====================  =====  ===============================================

5.2 Registers
-------------

Fifteen master-slave registers take en, we, a0 to a4 and d0 to d7 on the
rising clk edge, and a sixteenth takes ready on the falling edge (ready_s).
rst_n low clears all of them in either clock phase. The en register is the
access register. It takes en AND ready_s, so an access starts only on a
rising edge for which ready_s was already high half a period earlier. The
registers on the access path (access, we, a0 to a4) have a wider slave path
and output stage than the data and ready registers.

5.3 Modes
---------

The outputs in each mode are given in the following table.

===========  ============  ===  ==============  ==============  ===========  ==========
mode         pre_n         wle  sel0_n          sel1_n          wen0, wen1   sae
===========  ============  ===  ==============  ==============  ===========  ==========
trim         1 with fire   0    0               1               0            fire
idle         0             0    0               1               0            0
read         1             1    0 if a0 = 0     0 if a0 = 1     0            chain
write        1             1    1               1               wen<a0> = 1  0
===========  ============  ===  ==============  ==============  ===========  ==========

Trim mode holds while ready_s is low, which includes reset, and every
access is ignored. In trim mode sae is fire through four gates and a
buffer, and the precharge is released through three gates from the same
point, so each trim firing sees released bitlines as a read does. Column 0
is selected except past c01 of a write or of a read of column 1, so the
amplifier's inputs rest on precharged bitlines.

5.4 Access sequence
-------------------

The access register output (busy) starts a delay chain of NAND2-inverter
stages c01 to c15. The first stage is gated by busy and every other stage by
a common enable, so the whole chain clears two gates after busy falls. busy raises pre_n and wle at
once. The read and write decisions use c01, so that we and a0, which change
on the same edge as busy, have settled first.

In a read, sae rises from stage c03. wle falls as sae rises, because it is
stopped by the node ahead of the sae buffer. A tail of three stages after
sae lets the amplifier resolve, and then busy is cleared, so pre_n and sae
fall together and the SR latch in the slice holds the data.

In a write, wen<a0> rises after c01 and the word line is held until c10.
wen falls at c14, after the far end of the word line has closed, and busy is
cleared at c15, after which the precharge returns.

The sense time is set by the chain stage named on the ``xsae_r`` line of
``spice/timing.sp`` (c03). Moving the tap by one stage moves sae by about
0.12 ns at ss and 0.05 ns at ff.

6 Results
=========

6.1 How they were run
---------------------

These five decks were deleted once the whole-macro benches (rw, leak and
guard) came to exercise every periphery block in CI. The figures below are
kept as the record of the blocks' first design. No current run reproduces
them, and the timing block has since gained the ready latch and its gates.

The five testbenches are plain ngspice decks written for ``signoff sim``.
They are not yet entries of the signoff configuration, so they were run by
hand in a folder of their own, with the kit's ``.spiceinit`` beside the deck,
PDK=ihp-sg13g2, and these lines placed after the title line: the corner's
section of ``cornerMOSlv.lib`` (for example ``.lib cornerMOSlv.lib mos_ss``),
``.param vdd``, ``.temp``, ``.option klu method=gear reltol=1e-4`` and an
``.include`` of each of the five subcircuit files. ``$ROOT`` was replaced by
the project root. Every input comes from a PWL source with 100 ps edges
through ``benches/lib/drive.sp``. Only the MOS corner is applied, with no
resistor or capacitor corner, since the periphery uses none of the kit's
passives. No mismatch run was made. periphery_dout (ss), periphery_timing
(tt) and periphery_leak (ff, 27 C) were also run through ``signoff sim`` from
a configuration outside the project, and printed the same figures.

The testbenches are listed below.

=================================  =====================================================
testbench                          content
=================================  =====================================================
benches/periphery_timing.sp        timing block with the decoder, 16 word-line drivers,
                                   8 write drivers and the slice loads; reset, trim mode
                                   with fire, an access tried before ready, then a write
                                   and a read on row 15 column 1 and on row 0 column 0
benches/periphery_decoder.sp       decoder and 16 word-line drivers with their word lines
benches/periphery_write.sp         one write driver with its two columns
benches/periphery_dout.sp          one output buffer into 20 fF
benches/periphery_leak.sp          standby current of every periphery block as in the
                                   macro, at a supply and ground of its own
=================================  =====================================================

6.2 Figures
-----------

The figures below were printed by the testbenches at each corner, in ns. The
target column gives the figure that each one is held to, where there is one.

============================  ==================================================  =======  =======  =======  =======  =======  ===============
figure                        meaning                                             tt       ss       ff       sf       fs       target
============================  ==================================================  =======  =======  =======  =======  =======  ===============
decode_ns                     address to selected row, wle high                   0.178    0.281    0.120    0.226    0.161    0.3 at ss
deselect_ns                   address to previous row low, wle high               0.174    0.276    0.116    0.226    0.152
wle_to_row_ns                 wle to row                                          0.102    0.159    0.068    0.125    0.092
wl_delay_ns                   row to far-end word line, 50 %                      0.122    0.190    0.082    0.150    0.110
wl_rise_ns                    far-end word line rise, 10 to 90 %                  0.085    0.126    0.060    0.088    0.088    0.15 at ss
write_swing_ns                wen to bitline at 10 % of vdd                       0.164    0.265    0.117    0.223    0.151    0.4 at sf
dout_ns                       in to out into 20 fF, slower edge                   0.151    0.232    0.102    0.182    0.138    0.25 at ss
clk_to_busy_ns                clk to access register output                       0.234    0.361    0.159    0.291    0.213
clk_to_wle_ns                 clk to wle                                          0.343    0.533    0.233    0.436    0.307
clk_to_wl_ns                  clk to far-end word line of row 15, 50 %            0.566    0.879    0.383    0.710    0.508    0.95 at ss
pre_off_before_wl_ns          pre_n rise ahead of the far-end word line           0.149    0.234    0.100    0.187    0.133
clk_to_sae_ns                 clk to sae                                          0.768    1.188    0.523    0.952    0.698
sae_after_wl_ns               sae after the far-end word line                     0.202    0.308    0.141    0.242    0.191    about 0.3 at ss
wle_off_after_sae_ns          wle fall after sae rise                             0.077    0.132    0.047    0.111    0.061    above 0
read_idle_ns                  clk to precharge back on, read                      1.457    2.279    0.984    1.842    1.303    well within 5
write_wl_ns                   far-end word line high, write                       1.013    1.597    0.681    1.287    0.907    about 1 at sf
write_swing_ns                wen1 to bitline at 10 %, in the timing testbench    0.200    0.318    0.140    0.267    0.180
wen_off_after_wl_ns           wen fall after the far-end word line fall           0.103    0.149    0.080    0.139    0.096    above 0
write_idle_ns                 clk to precharge back on, write                     2.034    3.181    1.379    2.590    1.819    well within 5
fire_to_sae_ns                fire to sae in trim mode                            0.259    0.399    0.178    0.316    0.240
============================  ==================================================  =======  =======  =======  =======  =======  ===============

Every corner printed 0 for sequence_errors, midrail_nodes, decode_errors and
write_errors. The sequence checks cover the trim levels and sae following
fire, an access tried on the edges before ready_s is high (pre_n and wle stay
below 0.1 mV), the order of wle, sae, wen and pre_n, the column selects of a
read and the idle levels after en falls.

The shortest testbenches were also run once at two crossings of the
specification's ranges, ss at -40 C and ff at 125 C with a 1.08 V supply.
Neither came close to its target. decode_ns was 0.281 and 0.185,
write_swing_ns (ss at -40 C only) 0.247, and dout_ns 0.219 and 0.158.

6.3 Standby current
-------------------

The standby current of each block is its ground return, averaged over 10 ns
after the clock has stopped low with ready_s high and no access. It is given
below in nA for all the instances that the macro holds.

=========================  ============  ===========  ===========
block (instances)          ff, 27 C      ss, 125 C    fs, 125 C
=========================  ============  ===========  ===========
timing (1)                 30.1          31.6         162.8
row_decoder (1)            12.3          9.9          54.1
wl_driver (16)             14.6          24.8         102.3
write_driver (8)           10.0          8.8          120.2
dout_buffer (8)            3.9           4.3          25.6
periphery                  71.0          79.4         465.0
=========================  ============  ===========  ===========

The current drawn from the blocks' own supplies is 68.0 nA at ff, 27 C. The
difference is the leakage that enters the write-driver mux from the
precharged bitlines. The word lines carry their wire only, since the access
gates' own leakage belongs to the cells.

7 Open points
=============

- The periphery standby current at ff, 1.32 V, 27 C (71.0 nA) is above the
  aim of about 60 nA, though about half of the 0.5 nA a bit that the leakage
  budget gives the whole periphery. The timing block, with its 16 registers
  and output drivers, is the largest part.
- The loads of the sense slice (precharge, equalize, mux and StrongARM tail
  and reset devices) are lumped kit devices sized as in the slice, not the
  slice itself, and its bitlines carry no cells. The split and the read
  result are judged by the macro testbench.
- The sense tap gives 0.31 ns from the far-end word line at ss. Whether the
  critical cell's split has reached 30 mV by then is not shown here.
- The testbenches print pass counts and figures but carry no limits of
  their own. A broken block shows as a nonzero count or as a failed measure,
  which is an ngspice error that voids the run.
