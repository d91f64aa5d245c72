# huiret

Huiret is a 256-bit radiation-hardened SRAM macro for the IHP SG13G2 process,
organised as 32 words of 8 bits, for a microcontroller flown in satellite
avionics. Each bit is a 12T DICE cell that holds its state on four nodes and
rides out a strike on any one of them. Each of the eight sense amplifiers is
a StrongARM latch whose offset is trimmed by a 5-bit DAC at every power-up.
The trim codes are held in DICE latches of the same cell (the trim store, five
a slice), and so is ready (the ready latch in the timing block). A
SystemVerilog sequencer writes the mid code, runs the successive-approximation
search of all eight amplifiers after reset, sets the ready latch and gates its
own clock. The ready latch then closes every path from the sequencer to the
analog blocks and switches the sequencer's supply off. The macro runs from a single 1.08 V to 1.32 V supply between
-40 C and 125 C, one access per clock at up to 100 MHz.

The datasheet is [doc/datasheet.md](doc/datasheet.md): pins, timing, the
results over corners, the main curves, radiation, noise and area.

## 1 Block diagram

The blocks and their main signals are shown below.

```
 clk rst_n en we addr[4:0] din[7:0]
   |                                       +--------------------------+
   v                                       |  16 x 16 DICE array      |
 +-------------+  ra[4:1], wle +---------+ |  (row 15 and column 15   |
 | timing      |-------------->| row dec |-+-> transistors, the rest  |
 |  input regs,|               | + 16 wl | |   lumped load)           |
 |  pulse,     |               | drivers | +------------+-------------+
 |  ready latch|  pre_n, sel_n, sae, wen, din           | 8 x (bl, blb) pairs
 |  (DICE) and |--------------------------------------->+-------------------+
 |  C-element, |  twg[4:0] (gated), half                | 8 sense slices,    | q[7:0]
 |  gates      |--------------------------------------->| trim stores (DICE),|--+--> dout buffers --> dout[7:0]
 +-------------+                                        | write drivers      |  |
   ^   ^  ^ tw[4:0], fire, done                         +-------------------+  |
   |   |  |                           td[7:0]                   ^              |
   |   |  +-----------+------------------------------------------+             |
   |   |              |                                                        |
   |   |        +-----------+  q[7:0]                                          |
   |   +--------| trim_ctrl |<-----------------------------------------------+
   |            +-----------+  (SystemVerilog sequencer; Icarus in the benches)
   |                  ^ vdd_ctl, rst_n_ctl
   |            +-----------+
   |            | ctl_power |<-- half (ready latch clear), rst_n
   |            +-----------+  (header switch, rail clamp, reset hold)
   +-- ready (sampled on the falling clock edge)
```

## 2 Results

The table below gives the figures of the specification's rows and of the
project's own rows as they stand. The bitcell and the sense slice are
simulated from their extracted netlists wherever the macro uses them, and
every other block from its schematic. The figures come from the whole CI
run pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of
commit 0bbc12b beside the project, empty HOME, 2026-12-26), which ended with
exit 0. Its macro check was SIGNOFF OPEN with 24 of 25 rows met, the one
failed row being listed in `signoff/pending`, its fault check caught all
four planted faults, and the drawn core's check was SIGNOFF PASS.

| row | limit | figure | corners | source | run |
|---|---|---|---|---|---|
| function_tt (errors) | 0 bits | 0 in every sample | tt, 3 samples | extracted | CI |
| function (errors) | 0 bits | 0 at every corner | tt ss ff sf fs | extracted | CI |
| access | 4.0 ns at ss | 2.388 ns (stretch 2.5 ns met) | ss | extracted | CI |
| supply_current | 300 uA at tt | 321.8 uA, missed and listed | tt | extracted | CI |
| offset (after trim, trim bench) | 5 mV | 1.70 mV worst (ff sample 9) | 5 corners x 20 samples | extracted | CI |
| trim_range | 0 mV | 9.75 mV least (sf sample 17) | 5 corners x 20 samples | extracted | CI |
| offset_untrimmed (reported) | none | 17.5 mV worst | 5 corners x 20 samples | extracted | CI |
| hold_snm | 200 mV | 419.2 mV worst (ss sample 19) | 5 corners x 20 samples | extracted bitcell | CI |
| read_snm_stretch | 100 mV | 128.6 mV worst (fs sample 14) | 5 corners x 20 samples | extracted bitcell | CI |
| strike (flips) | 0 | 0 at every corner | 5 corners | extracted bitcell | CI |
| leakage | 2 nA a bit at ff 27 C | 1.366 nA | ff, 27 C | extracted bitcell | CI |
| leakage_hot (reported) | none | 1.10 nA at ss, 11.72 nA at fs | ss, fs | extracted bitcell | CI |
| offset_typical (own) | 5 mV | 1.5 mV worst (sample 9) | tt, 20 samples | extracted | CI |
| offset_macro (own, after trim in the macro) | 5 mV | 3.65 mV worst (ff, slice 7) | tt ss ff sf fs | extracted | CI |
| offset_macro_tt (own) | 5 mV | 2.56 mV worst (sample 3) | tt, 3 samples | extracted | CI |
| guard (own) | 0 events | 0 at every corner | tt ss ff sf fs | extracted slice | CI |
| lu_b (own) | 0 areas | 0 | no corner | drawn GDS | CI |
| wide_spacing (own) | 0 gaps | 0 | no corner | drawn GDS | CI |
| slice_offset (core) | 5 mV | 0.1 mV | tt | extracted slice | CI |
| cell_strike (core) | 0 | 0 | tt | extracted bitcell | CI |
| trim_cycles | 64 cycles | 42 | logic bench | model | CI |
| logic_bench (errors) | 0 | 0 | logic bench | model | CI |
| reset_test (unknown outputs) | 0 | 0 | Icarus | model | CI |
| model_icarus | 15% at tt | 4.60% | tt | model, extracted | CI |
| model_verilator | 15% at tt | 4.60% | tt | model, extracted | CI |
| flow_violations | 0 | 0 | slow, fast | routed sequencer | CI |
| flow_setup_slow / flow_hold_slow | 0 ns | 2.732 / 0.450 ns | 1.08 V, 125 C | routed sequencer | CI |
| flow_setup_fast / flow_hold_fast | 0 ns | 2.906 / 0.189 ns | 1.32 V, -40 C | routed sequencer | CI |

The last eight rows come from the model bench, the logic and reset benches
around the real-number model, and the OpenROAD flow of the sequencer
(datasheet, section 8).

The planted faults were each built in a copy of their own and caught by
their rows in the same run: the DICE cell that loses its feedback by 1 upset
at ss (strike), the DAC weight swap by 16.64 mV in 4 of 20 samples
(offset_typical), the tile without ties by 10 areas (lu_b), and the
sequencer's inverted comparator decision by 48 errors (logic_bench).

The supply window opens after a read of the critical row's second word, so
both of its reads toggle all eight outputs, as a steady alternation of the
checkerboard does. The row is missed by 21.8 uA and is listed as open (note on
the supply current window, section 4). It was 302.8 uA before column 0 was
kept selected between accesses, whose select now switches around every
write and every read of column 1 (note on the trim decided away from a
read, section 3).

The rw figures at each corner are listed below (CI run). Every run read
every bit right, and every trim latch held the code that the sequencer
meant, with done on the 42nd edge after the reset release. The offset is
that of the worst of the eight amplifiers after the sequencer's own trim.

| corner | access_ns | idd_ua | split_mv | offset_mv | codes |
|---|---|---|---|---|---|
| tt | 1.512 | 321.8 | 220.9 | 0.78 | all 18 |
| ss | 2.388 | 282.4 | 173.3 | 2.12 | all 17 |
| ff | 1.008 | 364.4 | 255.1 | 3.65 | 18, slice 7 17 |
| sf | 1.881 | 285.1 | 169.4 | 1.48 | all 18 |
| fs | 1.372 | 371.3 | 276.2 | 0.77 | all 18 |
| tt, samples 1 to 3 | 1.506 to 1.528 | 320.8 to 321.7 | 195.6 to 231.9 | 1.89 to 2.56 | 13 to 23 |

The offset_macro rows take the offset that the sequencer's trim leaves in
the macro. After the rw pattern, word 0 is read six times with a split held
on column 0's bitlines while the precharge is on and released with it, so
the bitlines float through each read as in any read, and a bisection finds
where each amplifier's read balances to 0.25 mV. The trim fires on released
bitlines as a read does; when it fired with the precharge on, the reads
balanced 5.2 mV to 5.7 mV off at ff and fs (note on the trim decided away
from a read). The whole-macro run has room for mismatch at tt alone in CI;
`make offset-macro` took three samples at ff and at fs, 1.22 mV to 2.54 mV
and 0.99 mV to 1.64 mV.

The specification's offset row comes from the trim bench, which trims one
slice alone with its bitlines on sources and, as the macro's trim does,
releases the precharge for each firing of its search. Its search is the
sequencer's algorithm, a successive approximation MSB first, written in the bench's
ngspice control script. Each firing starts from its own operating point and
repeats itself exactly, so the bench fires once a trial bit and counts that
firing for each of the sequencer's three votes. Each of its row writes goes
through the ready latch's gates (`timing_guard` of the timing block) into a
trim store loaded as by eight slices. Each firing ends once the latch has
resolved, and each bisection starts in a narrow bracket and stops at the
resolution that its figure needs (note on the trim bench's firings and CPU
time). The sequencer's own search runs in rw, which counts every trim latch
that differs from the code the sequencer meant as an error. Its three
firings a bit follow each other at the clock rate, and the amplifier's tail
keeps part of the previous firing, so its result can lie one code away from
the bench's (design review, finding 43). The offset tail (`make offset-tail`,
section 7 of the offset tail note) ran 108 samples at sf and 111 at fs with
the bench before these changes, with no failure, a largest residual of
0.86 mV and 1.95 mV and a least range margin of 6.84 mV at sf. The other
samples of the 200 a corner were not run.

The sequencer is switched off once ready is set, and its outputs then
float into gates that the ready latch or the reset hold keeps closed. At
ss, 1.08 V, -40 C they reach 166.6 mV, over the leak bench's own 10%
check, and the standby current there is 0.0076 nA a bit (note on the
sequencer outputs while it sleeps).

The critical read at ss of the CI run above, a read that toggles dout7, is
plotted below (`make datasheet-plots`, which runs `python3 -m
huiret.plot_read` on the run's folder).

![critical read](doc/read_ss.png)

Every open item, with its reason, is listed in `signoff/pending`, which CI
prints.

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies.

## 3 Drawn core

The drawn core is one column slice: the sense slice and a 2 x 2 tile of
bitcells, drawn by `layout/core.py` from the kit's PCells and checked by
`signoff run signoff/core.toml` (DRC in the kit's KLayout deck, LVS by
Magic and netgen, capacitance extraction). The cells are listed below with
the figures of that check.

| cell | size, um | devices | DRC | LVS | wiring, fF |
|---|---|---|---|---|---|
| bitcell | 5.34 x 3.66 pitch (5.40 x 4.25 with its tie overhang) | 12 | 0 | match | 9.58 |
| bitcell_tile | 10.74 x 7.70 | 48 | 0 | match | 37.37 |
| sense_slice | 35.62 x 159.28 | 103 (147 fingers) | 0 | match | 414.0 |

The bitcell keeps a and c, and b and d, in different halves, 2.26 um apart
at their nearest diffusions. The tile mirrors its upper row about the vdd
rail, so DRC and LVS check the abutment. The sense slice draws the input
pair and the NMOS latch pair as cross-quads over two rows, the two halves of
the DAC as mirror images with one well a code line, and every pair's tracks
nested and guarded alike (see the note on the drawn slice's wiring offset).
The project's own script measures the kit's LU.b rule and the wide-metal
spacing on the three cells' GDS. It is the rules bench of the macro's
configuration, with no corners, and signoff holds both of its rows (lu_b,
wide_spacing) at 0. The tile is measured on its own as well, and a tile
without substrate ties is a planted fault aimed at the LU.b row.

![bitcell tile](doc/bitcell_tile.png) ![sense slice](doc/sense_slice.png)

The macro's benches simulate the extracted bitcell and the extracted sense
slice. The slice's rows are ordered so that lp, ln, inp and inn span as few
rows as their devices allow, and vss spines shield lp from ln. Its first
arrangement carried 580.4 fF of wiring, 52.6 fF of it on lp, and missed the
read access at ss (4.168 ns), the function at sf and the supply current at
tt (note on the drawn slice's read access); the present one carries
414.0 fF, 32.7 fF on lp. Without mismatch its offset before trim is
2.15 mV at tt, against 0.12 mV on the schematic (note on the drawn slice's
wiring offset).

The slice is 35.62 um wide, where the two bitcell columns that it serves
are 10.68 um wide. The array is not drawn, so no bench depends on the
pitch, but an array of these slices would need a fan-out of the bitlines
or a slice redrawn at the column pitch; `signoff/pending` keeps that open.

## 4 Sign-off

The project needs the `signoff` command of this machine; it judges what the
project builds and is not part of it. Only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is in
`signoff/pending`.

## 5 Use

Two commands do all the set-up on a fresh machine:

| command | does |
|---|---|
| `make sim` | installs the Python packages, builds the sequencer, runs the whole macro at tt (rw bench) and plots its critical read into `build/critical_read.png` |
| `make check` | installs the Python packages, builds the sequencer and runs the Python and Icarus tests |

Both install the Python packages that the scripts and tests import from
`requirements.txt`, which `.ci/run` uses too. The test command that CI runs
is `make ci` (through `.ci/run`): it builds everything from source, draws
the core, runs pytest, and runs `signoff run` whole on
`signoff/huiret.toml` and on `signoff/core.toml`. ngspice with
d_cosim, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts
and KLayout are used as installed.

Six longer records are make targets outside CI, and their results are in
the documents named below.

| command | does | note |
|---|---|---|
| `make offset-tail` | trim bench with 200 samples at sf and at fs | offset tail |
| `make offset-macro` | rw with three mismatch samples at ff and at fs | trim decided away from a read |
| `make ctl-power` | the synthesised sequencer through its trim on its power switch at ss | standby current of the controller |
| `make crossings` | each block's shortest bench at the corners that cross the ranges | `doc/crossings.rst` |
| `make trim-coverage` | trim of 10,000 amplifiers a corner on the model | trim coverage of the model |
| `make datasheet-runs` | leak bench over temperature at ff and the noise estimate at five corners | datasheet |

The drawn cells are built by `make layout` into `build/gds`, and
`make layout-rules` runs the project's own LU.b and wide-metal spacing
script on them while designing (CI takes the two rule rows from signoff).
`make pictures` redraws the two layout pictures in `doc/`, `make
flow-picture` the routed sequencer's, and `make datasheet-plots RUN=FOLDER`
the datasheet's curves from a whole sign-off run's folder and the runs of
`make datasheet-runs`. `make model` builds the real-number model in Icarus
and Verilator, and `make flow` runs the OpenROAD flow of the sequencer by
hand.

## 6 Files

| folder | content |
|---|---|
| `spice/` | one block a file; `generate.py` types out the upper levels and the controller's interface |
| `layout/` | KLayout script that draws the bitcell, its 2 x 2 tile and the sense slice from the kit's PCells; picture script |
| `rtl/` | trim sequencer with its clock gate, and its d_cosim wrapper |
| `model/` | real-number model of the macro, its access, logic, reset and coverage testbenches |
| `flow/` | Yosys synthesis of the sequencer onto sg13g2_stdcell, and its OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice decks; `make_rw.py`, `make_leak.py` and `make_guard.py` type out the long ones |
| `huiret/` | measurement scripts (SNM, strike threshold, offset, rw figures, layout rules), the model and logic benches, datasheet curves |
| `tests/` | pytest; `cases/` written here, `faults/` planted test bugs |
| `doc/` | datasheet, design review table and design notes |
| `signoff/` | configurations of the macro and of the drawn core, locked limits and the pending list |

## 7 CI time

The last whole CI ran pinned to two cores (`taskset -c 0,1 bash .ci/run` on
a clean clone of commit 278ecd2 beside the project, empty HOME, 2026-12-26,
on a quiet machine). Its circuits and benches are those of 0bbc12b, and it
gave the figures of section 2 again. It ended with exit 0 and printed
6,612 s (110 minutes) of wall time and 12,884 s of CPU time: within the 120
minutes that CI allows on a machine of two cores, over the 100 minutes aimed
at. signoff gave the macro's row check 6,224 s and its fault check 347 s of
wall time. The rw runs took 1,140 s to 1,335 s each, and the trim bench's
100 samples 1,685 s (14.1 s to 21.2 s a sample), both as wall time read
from their folders' file times.

The whole CI before it was run pinned to two cores (`taskset -c 0,1 bash
.ci/run` on a clean clone of commit 0bbc12b beside the project, empty HOME,
2026-12-26). It ended with exit 0 and printed 7,490 s (125 minutes) of wall
time and 14,577 s of CPU time. That is over the 120 minutes that CI allows
on a machine of two cores and over the 100 minutes aimed at, and
`signoff/pending` keeps the CPU budget open with its attempts. One or two
single-thread simulations of the project's ran on other cores of the
machine for about 70 of its minutes. signoff gave the macro's row check
7,018 s and its fault check 422 s of wall time, and the drawn core's checks
under a minute. The benches took the CPU times below, read from the run's
folders.

| bench | runs | CPU time | content |
|---|---|---|---|
| rw | 8 | 10,925 s (1,285 s to 1,497 s a run) | whole macro, two runs at a time |
| trim | 100 | 2,056 s (15.9 s to 34.5 s a sample) | |
| leak | 3 | 329 s | |
| model | 1 | 300 s | block runs, critical read, Icarus and Verilator |
| guard | 5 | 203 s | |
| flow | 1 | 82 s | OpenROAD flow of the sequencer on two threads |
| snm, strike | 105 | 118 s | |
| logic, reset | 2 | under 1 s | |

The faults' 422 s are mostly the DAC weight fault's 20 trim samples, run one
at a time. The CI of b112061 took 6,702 s on a quiet machine, with rw at
1,125 s to 1,261 s a run. The six offset reads that rw gained add about
90 s to a run (1,478 s against 1,388 s at tt for the deck without them,
both run beside this CI); how the rest of the rise splits between the
column select that now switches around accesses and the machine's load was
not measured. rw stays over its budget of 900 s a run (note on where the rw
bench's time goes, section 6) and the trim bench over its 15 s a sample
(note on the trim bench's firings and CPU time, section 5). The largest
lever left is the extracted slice's 147 devices, 92 of them in the DAC and
its code lines, which the slice redrawn at its column pitch takes up.
