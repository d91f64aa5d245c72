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
every other block from its schematic. The figures come from the last whole
CI run (`.ci/run` on a clean clone of commit ac8ee00, empty HOME,
2026-12-24), unless the run column names another. That run ended in SIGNOFF
FAIL for two reasons: the supply current at tt was 303.5 uA, because the
sequencer's output clamps of that commit moved every slice's trim code at tt
from 16 to 15, and the layout hunk of the DAC fault no longer applied to the
reordered slice. The clamps were taken back and the patch redone afterwards
(section 7), and no whole CI run has been made since.

| row | limit | figure | corners | source | run |
|---|---|---|---|---|---|
| function_tt (errors) | 0 bits | 0 in every sample | tt, 3 samples | extracted | CI |
| function (errors) | 0 bits | 0 at every corner | tt ss ff sf fs | extracted | CI |
| access | 4.0 ns at ss | 2.468 ns (stretch 2.5 ns met) | ss | extracted | CI |
| supply_current | 300 uA at tt | 290.1 uA (303.5 uA in CI with the clamps) | tt | extracted | clean-spec run of `signoff run signoff/huiret.toml --only faults`, clean clone of dc13412 |
| offset (after trim) | 5 mV | 1.76 mV worst (fs sample 14) | 5 corners x 20 samples | extracted | CI |
| trim_range | 0 mV | 9.57 mV least (sf sample 17) | 5 corners x 20 samples | extracted | CI |
| offset_untrimmed (reported) | none | 16.99 mV worst (fs sample 7) | 5 corners x 20 samples | extracted | CI |
| hold_snm | 200 mV | 419.2 mV worst | 5 corners x 20 samples | extracted bitcell | CI |
| read_snm_stretch | 100 mV | 128.6 mV worst (fs sample 14) | 5 corners x 20 samples | extracted bitcell | CI |
| strike (flips) | 0 | 0 at every corner | 5 corners | extracted bitcell | CI |
| leakage | 2 nA a bit at ff 27 C | 1.343 nA (with the clamps) | ff, 27 C | extracted bitcell | CI |
| leakage_hot (reported) | none | 1.09 nA at ss, 11.69 nA at fs (with the clamps) | ss, fs | extracted bitcell | CI |
| offset_typical (own) | 5 mV | 1.52 mV worst | tt, 20 samples | extracted | CI |
| guard (own) | 0 events | 0 at every corner | tt ss ff sf fs | extracted | CI |
| slice_offset (core) | 5 mV | 0.12 mV | tt | extracted slice | `signoff run signoff/core.toml`, clean clone of dc13412 |
| cell_strike (core) | 0 | 0 | tt | extracted bitcell | `signoff run signoff/core.toml`, clean clone of dc13412 |

Against the CI run on the schematic slice (commit 5066ffc), the extracted
slice moved the access at ss from 1.954 ns to 2.468 ns (+26%), the supply
current at tt from 235.2 uA to 290.1 uA (+23%), the least range margin from
27.54 mV to 9.57 mV and the worst residual after trim from 2.62 mV to
1.76 mV. The supply current is the row with the least margin, and it moves
with the trim code: the three mismatch samples at tt drew 295.5 uA to
300.7 uA in the CI run (only the nominal tt is a row). The leak figures
were taken with the clamps and were not rerun without them.

The rw figures at each corner are listed below (CI run, tt and its samples
from the fault check's clean run on commit dc13412, without the clamps). Every run read every bit right, and every trim latch
held the code that the sequencer meant, with done on the 52nd edge after the
reset release.

| corner | access_ns | idd_ua | split_mv | codes |
|---|---|---|---|---|
| tt | 1.544 | 290.1 | 177.0 | all 16 |
| ss | 2.468 | 268.1 | 136.9 | all 15 |
| ff | 1.024 | 329.1 | 236.5 | all 16 |
| sf | 1.923 | 269.0 | 109.3 | all 15 |
| fs | 1.384 | 350.0 | 264.5 | all 15 |
| tt, samples 1 to 3 | 1.564 to 1.572 | 295.5 to 300.7 | not listed | not listed |

The offset rows come from the trim bench. Its search is the sequencer's
algorithm, a successive approximation with the majority of three firings a
bit, written in the bench's ngspice control script, and each of its row
writes goes through the timing block's ready gate into a trim store loaded
as by eight slices. That is the bench's method, because 100 runs of the
whole macro with the sequencer would not fit CI. The sequencer's own search
runs in rw, which counts every trim latch that differs from the code the
sequencer meant as an error. The offset tail over 200 samples at sf and at
fs (`make offset-tail` on the extracted slice, section 6 of the offset tail
note) left 0.98 mV and 1.99 mV at most, with a least range margin of
6.84 mV at sf. One sample at sf (sample 37) gave no figure, because its
store run stopped on a time step too small, and `signoff/pending` lists it.
On the schematic slice the same tail left 3.40 mV and 3.48 mV, with a least
margin of 25.59 mV.

The supply current is taken over the read and the write of the critical
row's two words, where every bit is a transistor cell (see the note on the
supply current window). The sequencer is switched off once ready is set, and
its rail is clamped, so with its switch it adds 5.0 nA to the standby
current at ff, 27 C (leak bench, CI run). Its done output reaches the ready
latch through an isolation gate, so the pulse that its done flip-flop gives
while the rail comes up never does (see the note on the standby current of
the controller).

The critical read at ss from the CI run, a read that toggles dout7, is
plotted below (made by `python3 -m huiret.plot_read` from the run's folder).

![critical read](doc/critical_read.png)

The model, logic, reset and flow rows have no bench yet. Every open item,
with its reason, is listed in `signoff/pending`, which CI prints.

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
d_cosim, Icarus Verilog, Yosys and KLayout are used as installed.

Three longer records are make targets outside CI, and their results are in
the notes named below.

| command | does | note |
|---|---|---|
| `make offset-tail` | trim bench with 200 samples at sf and at fs | offset tail |
| `make ctl-power` | the synthesised sequencer through its trim on its power switch at ss | standby current of the controller |
| `make crossings` | each block's shortest bench at the corners that cross the ranges | `doc/crossings.rst` |

The drawn cells are built by `make layout` into `build/gds`, and
`make layout-rules` runs the project's own LU.b and wide-metal spacing
script on them while designing (CI takes the two rule rows from signoff).
`make pictures` redraws the two layout pictures in `doc/`.

## 6 Files

| folder | content |
|---|---|
| `spice/` | one block a file; `generate.py` types out the upper levels and the controller's interface |
| `layout/` | KLayout script that draws the bitcell, its 2 x 2 tile and the sense slice from the kit's PCells; picture script |
| `rtl/` | trim sequencer and its d_cosim wrapper |
| `flow/` | Yosys synthesis of the controller onto sg13g2_stdcell |
| `benches/` | ngspice decks; `make_rw.py`, `make_leak.py` and `make_guard.py` type out the long ones |
| `huiret/` | measurement scripts (SNM, strike threshold, offset, rw figures, layout rules) |
| `tests/` | pytest; `cases/` written here, `faults/` planted test bugs |
| `doc/` | design review table and design notes |
| `signoff/` | configurations of the macro and of the drawn core, locked limits and the pending list |

## 7 CI time

The last whole CI run (`.ci/run` on a clean clone of commit ac8ee00 with an
empty HOME, 2026-12-24) ran from 22:23 to 23:17, about 3,200 s of wall time
on 8 cores, while two single rw runs shared the machine. It stopped after
`signoff/huiret.toml` with SIGNOFF FAIL (section 2), so `.ci/run` printed
no times and `signoff/core.toml` was not reached. After the clamps were
taken back and the fault patch redone, `signoff run signoff/core.toml`
ended in SIGNOFF OPEN with its fault caught, and the macro's faults were
checked with `signoff run signoff/huiret.toml --only faults` (clean clones
of commit dc13412). The previous whole run that printed its times, on the
schematic slice, took 3,078 s of wall time and 17,846 s (297 minutes) of
CPU time, over the 30 minutes aimed at on 8 cores and the budget of 180 CPU
minutes, and a 2-core machine would need about 149 minutes, over the
120-minute limit of CI.

The longest bench is rw, eight runs of about 20 to 25 CPU minutes each
against a budget of 8 minutes a run. It was profiled and four rounds of
solver settings were tried (see the note on where the bench's time goes):
its tolerance went from 1e-4 to 1e-3, which halved the run, while 3e-3 gave
read errors and the trapezoidal method moved the access time by 8%, and the
absolute, voltage and charge tolerances and the iteration limit changed
nothing or stopped the run. The time is set by the deck's 2,913 MOS devices
over about 11,000 time points; `signoff/pending` keeps the budget open.
