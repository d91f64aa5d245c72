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

The table below gives the figures of the specification's rows as they stand.
Every figure is on the schematic (no block is drawn yet) and names the run
that made it. Runs named `rw` are `signoff sim signoff/huiret.toml rw --corner C`;
the others are the benches of the same name.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| function_tt (errors) | 0 bits | 0 in every sample | tt, 3 samples | schematic | rw (CI run) |
| function (errors) | 0 bits | 0 at every corner | tt ss ff sf fs | schematic | rw (CI run) |
| access | 4.0 ns at ss | 1.802 ns (stretch 2.5 ns met) | ss | schematic | rw (CI run) |
| supply_current | 300 uA at tt | 154.1 uA | tt | schematic | rw (CI run) |
| offset (after trim) | 5 mV | 4.41 mV worst | 5 corners x 20 samples | schematic | trim |
| trim_range | 0 mV | 16.2 mV least | 5 corners x 20 samples | schematic | trim |
| offset_untrimmed (reported) | none | 31.8 mV worst | 5 corners x 20 samples | schematic | trim |
| hold_snm | 200 mV | 408.5 mV worst | 5 corners x 20 samples | schematic | snm |
| read_snm_stretch | 100 mV | 139.3 mV worst | 5 corners x 20 samples | schematic | snm |
| strike (flips) | 0 | 0 | 5 corners | schematic | strike |
| leakage | 2 nA a bit at ff 27 C | 3.92 nA (unmet) | ff, 27 C | schematic | leak --corner ff |
| leakage_hot (reported) | none | 2.60 nA at ss, 19.07 nA at fs | ss, fs | schematic | leak (CI run) |

The access time is 1.149 ns at tt, 1.456 ns at sf, 1.025 ns at fs and
0.772 ns at ff (rw, CI run). The offset rows come from the trim bench, whose search is
a successive approximation in the ngspice control script standing in for the
controller; the controller's own search runs in rw, which prints the eight
codes (10 to 22 over the tt samples, 15 or 16 without mismatch). The critical
read at tt, from the rw run at tt of the CI run, is plotted below.

![critical read](doc/critical_read.png)

The model, logic, reset and flow rows have no bench yet. Every open item,
with its reason and best figure, is listed in `signoff/pending`, which CI
prints.

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies.

## 3 Sign-off

The project needs the `signoff` command of this machine; it judges what the
project builds and is not part of it. Only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is in
`signoff/pending`.

## 4 Use

Two commands do all the set-up on a fresh machine:

| command | does |
|---|---|
| `make sim` | installs the Python packages, builds the sequencer, runs the whole macro at tt (rw bench) and writes `doc/critical_read.png` |
| `make check` | installs the Python packages, builds the sequencer and runs the Python and Icarus tests |

Both install the Python packages that the scripts and tests import from
`requirements.txt`, which `.ci/run` uses too. The test command that CI runs
is `make ci` (through `.ci/run`): it builds everything from source, runs
pytest and runs `signoff run signoff/huiret.toml` whole. ngspice with
d_cosim, Icarus Verilog and Yosys are used as installed.

Two longer records are make targets outside CI, and their results are in
the notes named below.

| command | does | note |
|---|---|---|
| `make offset-tail` | trim bench with 200 samples at sf and at fs | offset tail |
| `make ctl-power` | the synthesised sequencer through its trim on its power switch at ss | standby current of the controller |

## 5 Files

| folder | content |
|---|---|
| `spice/` | one block a file; `generate.py` types out the upper levels and the controller's interface |
| `rtl/` | trim controller and its d_cosim wrapper |
| `flow/` | Yosys synthesis of the controller onto sg13g2_stdcell |
| `benches/` | ngspice decks; `make_rw.py` and `make_leak.py` type out the long ones |
| `huiret/` | measurement scripts (SNM, strike threshold, offset, rw figures) |
| `tests/` | pytest; `cases/` written here, `faults/` planted test bugs |
| `doc/` | design review table and design notes |
| `signoff/` | configuration, locked limits and the pending list |

## 6 CI time

One whole CI run on a clean clone beside the project took about 51 minutes of
wall time on 8 cores (00:32 to 01:24 by the machine's clock), against the
plan's aim of 30 minutes. The specification check took 2,248 s, and the
longest bench is rw: each of its eight runs (tt with three mismatch samples,
ss, ff, sf, fs) took about 30 minutes on one thread, against the plan's
estimate of 8 CPU minutes. The planted faults took the remaining 15 minutes.
That run ended in SIGNOFF FAIL on the fault check of `dac_weight_swap`, which
is now in the pending list with its reason.
