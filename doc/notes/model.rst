Real-number model
=================

``model/huiret.sv`` is the macro written as its read equations around the
real sequencer ``rtl/trim_ctrl.sv``. It holds the array of 32 words, the
eight amplifiers with their offsets and DACs, the trim store, the ready
latch with the gates that it closes, and the output buffers. It runs in
Icarus and in Verilator, and its ports are those of the macro.

1 Parameters
------------

The parameters are listed below. The defaults are round values near the
typical corner and are not measurements; every bench sets the ones it uses.

================  =======  ====================================================
parameter         default  meaning
================  =======  ====================================================
VDD_V             1.20     supply (V)
I_CELL_UA         25.0     read current of the accessed cell into its bitline
C_BL_FF           70.0     bitline capacitance seen by the read current
T_WL_NS           0.55     clk rise to far-end word line, both at 50%
T_SAE_NS          1.05     clk rise to sense enable at the far slice
T_0_NS            0.12     latch resolve time at an input of VDD / 2
TAU_NS            0.03     latch regeneration time constant
T_OUT_NS          0.20     latch decision to dout at 50% into 20 fF
DAC_STEP_MV       3.5      offset change from code 15 to code 16
DAC_REACH_MV      50.0     half the offset change from code 0 to code 31
OFFSET0_MV to     0.0      untrimmed offset of amplifiers 0 to 7
OFFSET7_MV
================  =======  ====================================================

Icarus 13 rejects an unpacked real array as a parameter (``sorry: unpacked
array parameters are not supported yet``), so the offsets are eight scalars.
``huiret.model_run.run`` takes them either as ``OFFSET_MV``, a list of
eight, or as the eight scalars.

2 Read
------

An access is taken on a rising clk edge with en high once ready has been
sampled high, so every access before ready is ignored. A write stores din
in the addressed word at that edge. In a read, amplifier s sees the input

``x = OFFSET_MV[s] + shift(code[s]) +/- I_CELL_UA (T_SAE_NS - T_WL_NS) / C_BL_FF``

with the split added for a stored 1 and removed for a stored 0 (uA, ns and
fF give V), and a split of zero if the sense enable comes before the word
line. The decision q is 1 when x is above zero. It is taken at
``T_SAE_NS + T_0_NS + TAU_NS ln(VDD_V / 2 / |x|)`` after the edge, and dout
follows ``T_OUT_NS`` later and holds until the next decision.

An input of exactly zero is decided 0, as any input that is not above zero,
and is resolved as an input of 1 uV, so a tie ends after about 13 tau. An
unknown code or stored bit gives an unknown decision.

3 Trim
------

Bits 3 to 0 of the DAC weigh 1, 2, 4 and 8 units of
``2 DAC_REACH_MV / 31``, and bit 4 weighs ``DAC_STEP_MV`` plus 15 units.
The shift is centred between codes 15 and 16. While the ready latch is
clear the half step (half of bit 0's weight, as the one half-step device
of the drawn DAC) lowers the shift, so each trial decides at the middle of a unit step.
Once the ready latch is set the half step is off.

The trim store holds five latches a slice and starts unknown, as the DICE
latches power up in any state, so a search that skips the mid-code write
ends with an unknown code. Row k follows td while tw[k] is high and the
ready latch is clear. In trim mode an amplifier fires on each falling clk
edge with fire high and the ready latch clear, decides on its offset and
shift alone, and reaches q within the low half of the clock, before the
sequencer's next rising edge. dout follows each firing as it follows a
read, so dout is unknown until the first firing.

The ready latch is cleared while rst_n is low and set by done while rst_n
is high. It closes the gates of tw and fire and turns the half step off,
and the ready port is the latch sampled on each falling clk edge.

4 Simulators
------------

The same source builds in both simulators (``make model``) with no warning
from ``iverilog -Wall`` or from ``verilator --lint-only -Wall``. Every sense
delay is computed, so the model turns Verilator's ZERODLY warning off, which
would otherwise stop the build. In Verilator 5.046 a delayed nonblocking
assignment to q[s] inside a loop over s updated the wrong bits, so each
amplifier has a generate block of its own. Verilator holds no unknown
value, so the unknown trim store and the reset test apply in Icarus alone.

5 Benches
---------

The benches around the model are listed below. ``logic`` and ``reset`` are
command benches of ``signoff/huiret.toml`` with no corners, run by
``python3 -m huiret.logic_bench logic`` and ``reset``.

====================  ===========================================================
testbench             content
====================  ===========================================================
``access_tb.sv``      write and read of 55 and AA on word 31, four reads at
                      100 MHz, printing access_ns and errors for
                      ``huiret.model_run``
``logic_tb.sv``       three macros, 24 amplifiers over both ends of the reach,
                      ties at trial codes, the mid code and values between,
                      trimmed from an unknown store and again with the offsets
                      moved between the macros, starting from the codes of the
                      first trim, each code checked against a reference search;
                      accesses tried before ready; a checkerboard and its
                      inverse in every word; each of the 31 sequencer register
                      bits inverted after ready with the codes, ready and four
                      reads checked
``reset_tb.sv``       unknown values on tw, td, fire, done and ready at every
                      clk edge from the reset's assertion on, and on dout from
                      the first firing on, through a reset at power-up, one
                      after ready and one in the middle of the search
``coverage_tb.sv``    trims of drawn offsets for ``make trim-coverage`` (note on
                      the trim coverage)
====================  ===========================================================

The figures of ``signoff sim signoff/huiret.toml logic reset --out
build/runs/logic`` at commit f9db93c are given below. trim_cycles counts
the rising clk edges from the reset release to ready, so done on edge 42
sets ready on the falling edge that follows.

===============  ======  =====
figure           value   limit
===============  ======  =====
errors           0       0
trim_cycles      42      64
unknown_outputs  0       0
===============  ======  =====

The planted fault ``tests/faults/inverted_decision.patch`` inverts the
sequencer's decision. ``signoff run signoff/huiret.toml --only faults``
on a copy of commit 5fef464 whose configuration held that fault alone caught
it with errors = 48 (every one of the 24 amplifiers in both trims).

The reset test was run on copies of the sequencer, each with the reset of
one register removed. It counted unknown outputs for armed (1298), step
(7811), bit_count (14056), tw (1352), td (1984), fire (8) and done (90),
and none for vote. The first firing step of every bit clears vote before any
decision uses it, so its reset value never reaches an output.
