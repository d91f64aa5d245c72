# Huiret datasheet

Huiret is a 256-bit radiation-hardened synchronous SRAM macro for IHP
SG13G2, organised as 32 words of 8 bits, for a microcontroller flown in
satellite avionics. Each bit is a 12T DICE cell that holds its state on four
nodes and rides out a particle strike on any one of them. Each of the eight
sense amplifiers is a StrongARM latch with a 5-bit offset DAC, trimmed by
successive approximation at every power-up. The trim codes and the ready flag
are held in DICE latches of the same cell, so once the trim is over no state
that matters sits in an ordinary flip-flop. The macro performs one read or
write per clock at up to 100 MHz from a single 1.08 V to 1.32 V supply
between -40 C and 125 C.

## 1 Pins

The macro has the pins below. Inputs are sampled on the rising edge of clk
and are driven with ordinary CMOS levels.

| pin       | direction | function                                                            |
|-----------|-----------|---------------------------------------------------------------------|
| clk       | in        | clock, rising edge                                                  |
| rst_n     | in        | asynchronous reset, active low; its release starts the trim         |
| en        | in        | access enable                                                       |
| we        | in        | 1 writes din, 0 reads                                               |
| addr[4:0] | in        | word address; addr[0] selects one of the two columns of a bit       |
| din[7:0]  | in        | write data                                                          |
| dout[7:0] | out       | read data, held until the next read                                 |
| ready     | out       | high once the trim is over; accesses are ignored while it is low    |
| VDD, VSS  | supply    | 1.08 V to 1.32 V                                                    |

## 2 Timing

An access is taken on the rising clk edge when en is high and ready is high.
A read drives dout within the access time after that edge and holds it until
the next read; a write stores din in the same cycle and leaves dout unchanged.
Every bench drives the inputs on the falling clk edge, so they are set up and
held for half a period (5 ns at 100 MHz). The setup and hold times of the
input registers have not been characterised, and no Liberty view is shipped.

The diagram below shows the power-up trim, then a write and a read of word
31.

```
           reset release          edge 42          first access
                 |                    |                   |
clk      _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
rst_n    ________|‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
ready    _________________ ... _____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
en       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
we       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___/‾‾‾
addr     =================.... ============X=== 31 ==X=== 31 ==X====
din      =================.... ============X=== 55 ==X=====================
dout     xxxxxxxxxxxxxxxxx ... xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxX== 55 ==
                                                 write      read  |<->|
                                                                  t_access
```

dout follows the last trim decisions until the first read. The access
times over the corners are in section 4; the read at ss is plotted in
section 5.

## 3 Function and power-up trim

The array has 16 rows of 16 columns. Bit b of a word lives in columns 2b and
2b+1, addr[0] picks one of them through a 2:1 PMOS mux, and addr[4:1]
selects the row through a NAND-NOR decoder and a word-line driver a row. A
read precharges the bitlines, raises the word line, fires the eight sense
amplifiers and latches their decisions into SR latches that drive dout. A
write drives the selected bitline pair to the rails through a cross-coupled
write driver.

After rst_n is released, the sequencer (SystemVerilog, `rtl/trim_ctrl.sv`)
clears every trim latch to the mid code, then searches each of the eight
DAC codes MSB first. Column 0's mux holds the amplifier inputs on its
bitlines, and each trial bit is decided by the majority of three firings,
one a clock cycle. Each firing releases the precharge and the equalize, as
a read does, so the trimmed code balances the amplifier where a read
balances. The sequencer writes each decision into the
trim store through write lines that the ready latch gates. It sets the ready
latch on the 42nd rising edge after the reset release (limit 64 cycles), then
gates its own clock and is switched off by a header PMOS. From then on the
ready latch closes every path from the sequencer to the analog blocks, so an
upset in the sequencer can no longer change a code, ready or a read.

## 4 Results over corners

The corners are those of the specification: tt (1.20 V, 27 C), ss
(1.08 V, 125 C, worst passives), ff (1.32 V, -40 C, best passives), sf
(1.08 V, -40 C) and fs (1.32 V, 125 C). The bitcell and the sense slice are
simulated from their extracted netlists wherever the macro uses them, and
every other block from its schematic (source "extracted" below). The
figures come from the whole CI run named in section 10. The mismatch rows use
signoff's fixed seeds.

The rows of the specification are given first.

| row                          | limit                 | figure                          | corners                | source            |
|------------------------------|-----------------------|---------------------------------|------------------------|-------------------|
| checkerboard and inverse     | 0 bit errors          | 0                               | 5 corners, 3 samples   | extracted         |
| read access, clock to data   | 4.0 ns at ss          | 2.388 ns (stretch 2.5 ns met)   | ss                     | extracted         |
| supply current, 100 MHz      | 300 uA at tt          | 321.8 uA, missed                | tt                     | extracted         |
| offset after trim, in macro  | 5 mV                  | 3.65 mV worst (ff, slice 7)     | 5 corners, 3 at tt     | extracted         |
| offset after trim, slice     | 5 mV                  | 1.70 mV worst (ff sample 9)     | 5 x 20 samples         | extracted         |
| offset before trim, reported | none                  | 17.5 mV worst                   | 5 x 20 samples         | extracted         |
| trim range margin            | 0 mV                  | 9.75 mV least (sf sample 17)    | 5 x 20 samples         | extracted         |
| hold SNM                     | 200 mV                | 419.2 mV worst (ss sample 19)   | 5 x 20 samples         | extracted bitcell |
| read SNM, stretch            | 100 mV                | 128.6 mV worst (fs sample 14)   | 5 x 20 samples         | extracted bitcell |
| 10 fC strike on b then a     | 0 upsets              | 0                               | 5 corners              | extracted bitcell |
| hold leakage a bit           | 2 nA at ff, 27 C      | 1.366 nA                        | ff, 1.32 V, 27 C       | extracted         |
| hold leakage a bit, 125 C    | none                  | 1.10 nA (ss), 11.72 nA (fs)     | ss, fs                 | extracted         |
| trim cycles                  | 64                    | 42                              | logic bench            | model             |
| model against transistors    | 15% at tt             | 4.60% (Icarus and Verilator)    | tt                     | model, extracted  |

The offset after trim in the macro is that of each of the eight amplifiers
after the sequencer's own power-up trim, where its read of word 0 balances:
the split on column 0's bitlines is set while the precharge is on and
floats through the read as in any read, and a bisection finds it to
0.25 mV. Slice 7's figure is for the data that the rw pattern leaves in the
critical column's row-0 cell. With that cell discharging blb1, the slice's
coupling of blb1 into inn moves where slice 7's read of word 0 balances by
more than 5 mV. That is a read disturbance from the neighbouring column,
not the amplifier's offset, and the trim does not remove it. In a full
array every slice meets it. The slice figure is that of the trim bench, one
slice trimmed and measured alone with its bitlines on sources. Three
mismatch samples at ff and at fs (`make offset-macro`, outside CI) gave
1.22 mV to 2.54 mV and 0.99 mV to 1.64 mV.

The whole-macro figures at each corner are listed below. Every run read
every bit right and every trim latch held the code that the sequencer meant.
The split is the smallest bitline split of the critical column at the sense
enable, and the offset the worst of the eight amplifiers.

| corner             | access, ns     | supply, uA     | split, mV      | offset, mV   | codes          |
|--------------------|----------------|----------------|----------------|--------------|----------------|
| tt                 | 1.512          | 321.8          | 220.9          | 0.78         | all 18         |
| ss                 | 2.388          | 282.4          | 173.3          | 2.12         | all 17         |
| ff                 | 1.008          | 364.4          | 255.1          | 3.65         | 18, slice 7 17 |
| sf                 | 1.881          | 285.1          | 169.4          | 1.48         | all 18         |
| fs                 | 1.372          | 371.3          | 276.2          | 0.77         | all 18         |
| tt, samples 1 to 3 | 1.506 to 1.528 | 320.8 to 321.7 | 195.6 to 231.9 | 1.89 to 2.56 | 13 to 23       |

The supply figure is that of the transistors alone, because the sequencer
runs in Icarus in the whole-macro bench. The sequencer draws 409.9 uW at
100 MHz while the trim runs, for 42 cycles (0.42 us) after each reset
release, by the typical power report of the OpenROAD flow (section 8). Once
ready is set it is switched off, and its standby share is in the leakage
figure.

## 5 Curves

The curves below were drawn by `make datasheet-plots` from the run folders
of whole CI runs: the read at ss and the offset from the run of section 10,
the butterfly and the strike from the run of commit b2c6ea6, whose bitcell
figures are those of section 4, and the leakage curve from the runs of
`make datasheet-runs`.

The read at ss that toggles dout7, with the clock-to-data time marked, is
plotted below (rw bench, row 15 column 15).

![read at ss](read_ss.png)

The offset of each of the eight amplifiers after the sequencer's power-up
trim in the macro is plotted below (rw bench, rows offset_macro and
offset_macro_tt: five corners without mismatch and three samples at tt).

![offset after trim in the macro](offset_trim.png)

The hold butterfly of the node pair a-b in the sample with the worst hold
margin is plotted below (snm bench). Each curve is one whole inverter half,
because the DICE cell's same-value nodes are swept together.

![hold butterfly](hold_butterfly.png)

The strike bench's 10 fC charge on node b and, 5 ns later, on node a of a
cell that holds a = 1 is plotted below at ss, the corner with the lowest
node-pair threshold. Each struck node recovers within about 1 ns and the
cell keeps its data.

![strike on b then a](strike.png)

The hold leakage a bit over temperature at ff and 1.32 V, with the
sequencer switched off, is plotted below. It rises from 0.30 nA at -40 C
through 1.35 nA at 27 C to 38.1 nA at 125 C (`make datasheet-runs`, leak bench at the corners
of `benches/datasheet.toml`, extracted bitcell, commit a2beba1).

![leakage over temperature](leakage_temperature.png)

## 6 Radiation

A strike on any single node of a DICE cell is restored by the cell's other
three nodes. The strike bench puts 10 fC (20 ps rise, 200 ps fall) on node b
and, after 5 ns of recovery, on node a, for both stored values, and no cell
lost its data at any corner. The trim latches and the ready latch are
instances of the same cell, so the same bench covers them.

A strike that upsets two nodes of the same value (a with c, or b with d)
flips the cell. These nodes are placed as far apart as the cell allows. The
charge on such a pair that flips the cell is listed below (strike bench, the
same charge on both nodes at once).

| corner | pair threshold, fC |
|--------|--------------------|
| tt     | 15.43              |
| ss     | 10.74              |
| ff     | 20.95              |
| sf     | 14.65              |
| fs     | 15.67              |

During the trim the sequencer's flip-flops are not voted. For the 42 cycles
after each reset release (420 ns at 100 MHz) a strike on the bit counter,
the step register or done can end the trim early or leave a code off by
more than one step until the next reset. The sequencer's majority vote
covers a single wrong decision of an amplifier. Once ready is set, every
output of the sequencer passes a gate that the ready latch closes, and the
guard bench shows that driving them to their worst values changes no code,
no ready and no sense enable at any corner.

The periphery's input registers (en, we, addr and din, 15 bits) and the
ready sampler are ordinary flip-flops. An upset of an input register can
drop or misdirect the access of that cycle, and a misdirected write
overwrites another word. A register is reloaded at every enabled edge, so
an upset matters only if it lands between the clock edge and the end of the
access. The word line of the critical row falls at most 2.64 ns after the
edge at ss, 1.68 ns at tt and 1.13 ns at ff (rw bench of the CI run of
b2c6ea6), so about a quarter
of the upsets of these registers at ss, and a sixth at tt, reach an
access, and only in cycles that take one. The ready sampler is reloaded on
every falling edge; an upset that clears it in the half period before a
rising edge gates that edge off, so the access of that cycle is dropped and
the next one is taken. A 10 fC strike on either node of the ready sampler
at tt flipped nothing in the design review's run (finding 27 and the review
of the gated clock). The upset rate of a kit flip-flop in orbit was not
simulated here; the corrupted accesses are that rate times the registers'
count times the fraction above.

## 7 Noise

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the amplifier's noise is an estimate. A `.noise` analysis of
the input pair and tail, sized as in the slice and biased as in the
integration phase, gives the input-referred white density. It is spread
over the noise bandwidth of the integration, 1 / (2 t_int), where t_int runs
from the sense enable at half supply until lp or ln has fallen by a tenth of
the supply in a firing of the drawn slice from equal inputs (`benches/noise.sp`,
`signoff sim benches/datasheet.toml noise --corner tt,ss,ff,sf,fs` through
`make datasheet-runs` at commit a2beba1, extracted slice for t_int,
schematic devices for the density).

| corner | density, nV/rtHz | gm, mS | t_int, ps | input noise, uV rms |
|--------|------------------|--------|-----------|---------------------|
| tt     | 2.89             | 3.90   | 74.7      | 237                 |
| ss     | 4.20             | 2.37   | 124.3     | 266                 |
| ff     | 2.20             | 5.48   | 45.7      | 230                 |
| sf     | 2.47             | 3.89   | 104.8     | 170                 |
| fs     | 3.77             | 3.24   | 51.3      | 372                 |

The estimate leaves out the latch pair's noise during regeneration and
flicker noise. Its largest value, 0.37 mV rms at fs, is a sixth of the
DAC step measured at tt (2.30 mV, section 8), so noise moves a trim decision
only within a fraction of a step of its threshold, and the majority of three
firings narrows that further.

## 8 Model, logic and flow

The real-number model (`model/huiret.sv`) follows the read's equations. The
word line rises at t_wl after the clock edge, the split grows as
I_cell (t - t_wl) / C_bl, the sense enable fires at t_sae, the latch resolves
in t_0 + tau ln(VDD / 2 / |dV - V_os|) and dout follows t_out later. Each
amplifier has its own offset and a binary DAC of the measured step and reach,
the trim store's write lines are gated by the ready latch, and the real
sequencer runs inside it. The model bench measures every parameter on its
own block and simulates the transistors' critical read in the same run
(the model bench of the CI run of section 10, extracted bitcell and sense
slice). Its figures at tt are listed below.

| parameter      | value     | block                                                   |
|----------------|-----------|---------------------------------------------------------|
| I_cell         | 106.2 uA  | column 15 with its 16 cells, read current over 200 mV   |
| C_bl           | 86.4 fF   | the same column, AC at the slower bitline (blb)         |
| t_wl           | 0.622 ns  | timing block, decoder, drivers, row 15's cells          |
| t_sae          | 0.884 ns  | the same run, sense enable at the far slice             |
| t_0            | 0.332 ns  | sense slice on column 15, fit over 10 mV to 300 mV      |
| tau            | 0.054 ns  | the same fit (worst residual 0.014 ns)                  |
| t_out          | 0.163 ns  | output buffer into 20 fF and the next stage             |
| DAC step       | 2.30 mV   | offset at code 16 less offset at code 15                |
| DAC reach      | 30.3 mV   | half the offset change from code 0 to code 31           |

The model's read access is 1.413 ns in Icarus and in Verilator against
1.481 ns on the transistors, an error of 4.60% (limit 15%). The DAC weight
fault moves the measured step from 2.30 mV to -31.35 mV (note on the model
bench's parameters). A trim of 10,000 amplifiers a corner on the model, their
offsets drawn from the spread that the CI's trim bench measured, left no
residual above 2.26 mV and no offset outside the reach (`make
trim-coverage`, note on the trim coverage of the model).

The logic bench trims amplifiers across the whole DAC range around the
model with the sequencer, checks that no access is taken before ready,
writes and reads every word, and after done inverts each of the sequencer's
31 register bits in turn. It found 0 errors, and ready came 42 cycles after
the reset release (limit 64). The reset test found no unknown output. The
sequencer's inverted comparator decision, planted as a fault, gave 48
errors.

The sequencer goes through the stock OpenROAD flow on sg13g2_stdcell with
a 10 ns clock and a 5% derate (`flow/run_flow.sh`, the flow bench of the
same CI run). Its clock gate is the kit's sg13g2_lgcp_1, whose gating check the
timing sees. The results are listed below. The violations count routing DRC errors,
antenna violations and slew, capacitance and fanout violations.

| figure                     | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|----------------------------|----------------------|----------------------|
| setup slack                | 2.732 ns             | 2.906 ns             |
| hold slack                 | 0.450 ns             | 0.189 ns             |
| violations                 | 0                    | 0                    |

![routed sequencer](controller_layout.png)

## 9 Area

The drawn cells measure as below, from the GDS that `make layout` writes,
and the sequencer from the flow's routed GDS.

| cell         | size, um                                               | area, um2 |
|--------------|--------------------------------------------------------|-----------|
| bitcell      | 5.34 x 3.66 pitch (5.40 x 4.25 with its tie overhang)  | 19.5      |
| bitcell_tile | 10.74 x 7.70 (2 x 2 cells)                             | 82.7      |
| sense_slice  | 35.62 x 159.28                                         | 5,674     |
| sequencer    | 127.6 x 127.6, routed, with its power rings (181 cells) | 16,282    |

The array alone is 85.4 um by 58.6 um at the cell pitch. The slice is wider
than the two columns that it serves (10.68 um) and is being redrawn at that
pitch, so no macro outline is given yet.

## 10 Verification

Every row above is held to its limit by the project's sign-off command,
`signoff run`, on `signoff/huiret.toml` (the macro, kind models) and on
`signoff/core.toml` (the drawn core, kind analog, with DRC, LVS and
extraction). CI (`.ci/run`) builds everything from source, runs the tests
and both sign-off runs. Rows that are not met are listed with their reasons
in `signoff/pending`, which CI prints. The supply current at tt is one of
them, and the slice at its column pitch is another.

The whole CI run that made the figures of sections 4, 6 and 8 was pinned to
two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of commit
0bbc12b, 2026-12-26) and ended with exit 0. Its macro check was SIGNOFF
OPEN with 24 of 25 rows met, the supply current being the listed miss. It
took 7,490 s of wall time and 14,577 s of CPU time, over the 120 minutes
that CI allows on two cores and the 100 minutes aimed at, which
`signoff/pending` keeps open. The model bench took 300 CPU s of it, the
flow 82 s and the logic and reset benches under 1 s. All four planted
faults were caught: a DICE cell that loses its feedback (1 upset at ss), a
swapped DAC weight (16.64 mV in 4 of 20 samples at tt), a bitcell tile
without substrate ties (10 areas against LU.b) and an inverted comparator
decision in the sequencer (48 logic bench errors). The whole CI of commit
278ecd2, whose circuits and benches are those of 0bbc12b, gave the same
figures on a quiet machine, pinned to two cores, with exit 0 after 6,612 s
(110 minutes) of wall time and 12,884 s of CPU time: within CI's 120
minutes and over the 100 aimed at.
