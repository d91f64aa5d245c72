=====================================
Model bench: parameters and accuracy
=====================================

1 Design
========

The model bench (``model`` in ``signoff/huiret.toml``, run by
``python3 -m huiret.model_bench``) measures every parameter of the
real-number model on the block that sets it, at the corner that signoff
gives it. In the same run it simulates the critical read on the datapath's
transistors, runs the model through ``huiret.model_run`` in Icarus and in
Verilator with the measured parameters, and prints each simulator's error
against the transistors (100 abs(model - transistors) / transistors). Every
deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the bitcell
and the sense slice are simulated extracted. A failed simulation, measure or
parse, a wrong read bit in either the transistors or the model, a trim latch
that moves and a DAC that does not rise with its code each end the bench
with exit 1.

2 Parameters
============

Each parameter comes from a short run of its block with its real next stage
or an equivalent load, as listed below.

==============  ===========================================  =================================================
parameter       block and load                               definition
==============  ===========================================  =================================================
I_CELL_UA       column 15: its 16 extracted cells and wire,  mean read current over the first 200 mV of the
                the slice's precharge, mux and sense input,  bitline's fall (DC sweep, word line at VDD), on
                its write driver                             the bitline whose current over capacitance is
                                                             smaller
C_BL_FF         the same column, word lines low, precharge   capacitance of that bitline by an AC run at
                off, column 15 selected                      100 MHz, 100 mV below VDD
T_WL_NS         timing block, row decoder, 16 word-line      clk rise at 50% to word line 15 at 50%, on a read
                drivers, row 15's 16 extracted cells and     of word 31 that follows a write of it
                wire, lumped load on rows 0 to 14
T_SAE_NS        the same run, sae loaded by one extracted    clk rise at 50% to sae at 50%
                slice and the tail and reset devices and
                extracted sae wiring of seven more
T_0_NS, TAU_NS  extracted slice at its trimmed code on       least-squares fit of sae at 50% to q at 50%
                column 15's cells and wire, fired through    against ln(VDD / 2 / abs(split - balance)) over
                the timing block's two sae inverters with    10 mV to 300 mV, for the slower decision
                the load above, q into dout_buffer
T_OUT_NS        the same run, dout into 20 fF and a          q at 50% to dout at 50%, mean over the firings of
                two-inverter next stage                      the slower decision
DAC_STEP_MV     extracted slice, bitlines through 100 ohm,   offset(16) - offset(15), half step off
                q into 5 fF and a buffer (as the trim
                bench)
DAC_REACH_MV    the same                                     (offset(31) - offset(0)) / 2
OFFSET_MV       the same                                     offset(16) - DAC_STEP_MV / 2, the same for all
                                                             eight slices at a nominal corner
==============  ===========================================  =================================================

The offsets follow the model's sign convention: offset(code) is the value
that adds to the split, so q = 1 where split + offset(code) is above zero.
The bisection of ``huiret.offset`` gives the split at which the slice
balances, and offset(code) is that split with its sign turned. The DAC must
rise with the code (a positive step and reach), else the model's DAC cannot
describe it and the bench fails.

Two definitions take the slower of two paths, because the access is the
worst over the outputs. The blb bitline of column 15 carries 86.4 fF against
80.4 fF on bl for the same cell current, so its split grows about 7% slower.
The SR latch raises q through one inverter more than it lowers it, so a
decision of 1 resolves about 0.08 ns later than a decision of 0 from the
same split. The bench prints the other path's figures beside the chosen
ones.

3 Critical read
===============

The critical read is a deck of the datapath (``spice/datapath.sp`` with its
array and columns), typed out by the bench at run time because it holds the
measured trim code. Every trim latch starts at the code that the
sequencer's search gives for the measured offset on the model's DAC (half
step on, a decision of 1 clears the trial bit), every transistor cell and
the slices' output latches start at a rail, and the ready latch starts
clear. Reset is low until 4 ns and done, through a bench driver, sets the
ready latch from 5 ns to 8 ns, as in the guard bench. The controller's other
outputs are held low through bench drivers. At 100 MHz, with the inputs
changing on the falling clock edge, word 31 (row 15, column 15 for bit 7)
is written with 8'h55, read, written with 8'hAA and read. Every output
carries 20 fF and a next stage. The outputs start at 8'hAA, so both reads
change all eight outputs, and the access is taken as rw takes it
(``rw_post.access_time``, the worst clk-rise-to-dout over the outputs that
change). A wrong bit, a trim latch that does not hold its code at the end, or
a storage node between 10% and 90% of VDD at the first access fails the
bench.

With reset high from the start, the operating point of the unreset
registers failed every stepping, and the transient operating point took
several minutes. The deck also sets ``rshunt=1e12 noopiter``, as the offset
bisection does, because the direct Newton attempt met a singular matrix
before gmin stepping. The timing path's deck starts the masters and slaves
of the timing block's registers at their levels after the trim (the ready
sampler high, every other register low), from the helper that the leak
bench uses too. With the clock still their loops hold only by their own
feedback, and once the timing block released the precharge
for each trim firing and kept column 0 selected between accesses (note on
the trim decided away from a read), the operating point met a singular
matrix in the direct Newton attempt and in both gmin steppings.

4 Results at tt
===============

The figures of the run below come from
``signoff sim signoff/huiret.toml model --corner tt --out build/runs/model_tt``
at commit 7c314ce, with the bitcell and the sense slice extracted and every
other block from its schematic. The timing block changed after it (note on
the trim decided away from a read), and the model bench of the whole CI run
of commit 0bbc12b gave the figures of the last column.

======================  ========  ========  =====================================
figure                  7c314ce   0bbc12b   note
======================  ========  ========  =====================================
i_cell_ua               106.17    106.17    blb; bl gives the same current
c_bl_ff                 86.40     86.40     blb; bl 80.41 fF
t_wl_ns                 0.6153    0.6220
t_sae_ns                0.8691    0.8842
t_0_ns                  0.3322    0.3322    decision 1; decision 0 0.2563
tau_ns                  0.0539    0.0539    decision 1; decision 0 0.0414
resolve_residual_ns     0.0138    0.0138    worst residual of the fit
t_out_ns                0.1631    0.1631    decision 1; decision 0 0.1785
dac_step_mv             2.30      2.30
dac_reach_mv            30.31     30.31
offset_mv               1.00      1.00      offset(15) -0.15 mV, offset(16) 2.15 mV
trim_code               15        15        all eight slices
transistor_access_ns    1.5065    1.4810
icarus_access_ns        1.3996    1.4129
verilator_access_ns     1.3996    1.4129
icarus_error_pct        7.10      4.60      limit 15
verilator_error_pct     7.10      4.60      limit 15
======================  ========  ========  =====================================

The run used 280 s of CPU on one core (278 s user and 3 s system, from
``/usr/bin/time`` around the command above), within the 6 minutes allowed.
The run folder's file times give the parts listed below.

=================================  =======
part                               wall, s
=================================  =======
column (read current, AC)          2
timing path                        45
DAC offsets (four bisections)      25
resolve and output stage           30
critical read                      164
model in Icarus and Verilator      11
=================================  =======

5 Error
=======

The analysis below is of the run at 7c314ce. In the CI run of 0bbc12b the
model is 0.068 ns early (1.413 ns against 1.481 ns): with the timing
block's change, T_WL_NS and T_SAE_NS moved 7 ps and 15 ps later and the
transistors' critical read 25 ps earlier. How that difference splits over
the parts below was not measured again.

The model is 0.107 ns early. The critical read measured the word line at
0.614 ns and the sense enable at 0.870 ns after the clock, so the timing
parameters hold to 2 ps. The model's split at the sense enable is
I_CELL_UA (T_SAE_NS - T_WL_NS) / C_BL_FF = 312 mV, where the transistors
reached 174 mV on blb, because the word line rises over about 0.15 ns and
the cell draws its full current only at its top. With TAU_NS that accounts
for about 0.03 ns. The remaining 0.08 ns lie in the resolve and the output
stage, which take 0.637 ns from the sense enable to dout in the critical
read against 0.53 ns in the model. The one difference of the slice's
surroundings that was measured is the sense enable's edge, which rises over
0.43 ns (10% to 90%) in the datapath against 0.38 ns in the resolve run,
whose sae load holds one extracted slice and the devices and wiring of seven
more. How much of the 0.08 ns it explains was not measured.

The definitions were changed once. The first definitions took I_CELL_UA and
C_BL_FF on bl, fitted T_0_NS and TAU_NS over both decisions with the slice's
inputs on stiff sources through 100 ohm, and the critical read ran at the
reltol of rw (1e-3). That gave a model access of 1.366 ns against 1.540 ns,
11.3% in Icarus (Verilator was not run on those parameters). The present
definitions take the slower bitline and the slower decision, and the
resolve run holds the slice's inputs on column 15's cells and wire, which
keeps the kickback of the amplifier on the real load.

The critical read keeps the corner's reltol of 1e-4. At 1e-3 the word line
and the sense enable came 20 ps and 28 ps later and the access 33 ps later
(1.540 ns against 1.507 ns) in the same deck, so the rw bench's access
figures, taken at 1e-3, read about 2% late at tt.

6 Planted DAC fault
===================

The DAC weight swap (``tests/faults/dac_weight_swap.patch``) was applied to
a copy of commit 7c314ce, built with ``make layout`` and run with
``signoff sim signoff/huiret.toml model --corner tt --out
build/runs/fault_tt`` in that copy. dac_step_mv moved from 2.30 mV to
-31.35 mV and dac_reach_mv from 30.31 mV to 30.70 mV, and the bench ended
with exit 1 because the DAC does not rise from code 15 to code 16.
