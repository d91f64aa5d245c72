Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the plan and the locked limits, and who worked concrete cases
through it. The findings below were accepted and the plan was fixed. A second
reading of the plan later added finding 13. The first whole macro was then
read as a landing, and the plan that changed after it (trim store, ready
latch, sequencer, replica word line) went to a reviewer who saw only the
specification and the changed plan. Findings 14 to 29 come from that round.
The drawn macro was read as a landing in its turn (findings 30 to 35 and 41),
and the plan that changed after it went to one more reviewer who saw only the
specification and the changed plan (findings 36 to 40). Finding 42 was met
while the CI time was cut. The sequencer then came to fire once a cycle with
the register clock gated until ready, and that change went to a reviewer who
saw only the specification and a description of the change (findings 43 and
44). That reviewer found no failing case in the gated clock, the ready
sampler's clock pair or the new sense-enable gate: no runt above 10% of VDD
on sae, ck, ready_s, busy, the word-line enable or the column selects at tt,
ss and sf, the first access on the first edge after ready, a reset with the
clock running that starts no access before the next ready, a 10 fC strike on
either node of the ready sampler at tt that flips nothing, and every code
right under 109 single upsets of fire in the sequencer's Icarus bench. Finding
45 came from a whole-macro run of the offset that the trim leaves, and its
fix (the precharge released for each trim firing, column 0 selected between
accesses) went to a reviewer who saw only the specification and a
description of the change (findings 46 to 48). That reviewer found no read
error and no trim that balanced more than 2.2 mV of input split away from a
read, at ss, 1.08 V, -40 C and fs, and no path that releases the precharge
after ready. The whole CI of the change then failed the model bench, whose
timing deck's operating point met a singular matrix; that deck now starts
the timing block's registers at their levels after the trim. The last column names the test or run that covers
each finding. Since the bitcell and the sense slice are drawn, every bench of
the macro that names them simulates their extracted netlists. The planted
faults in both cells patch the layout script as well as the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sweeping one DICE node alone leaves its partner floating, so the hold
       butterfly square is zero or set by leakage at every corner.
     - serious
     - Each half's input is swept with its same-value partner (a with c, b with
       d), so each half is a whole inverter.
     - ``tests/test_snm.py`` known squares; snm bench at five corners with 20
       samples on the extracted bitcell; butterfly plot read once.
   * - 2
     - A 100 mV split plus 0.2 ns of margin reads right with a broken trim, and
       the trim bench never passes the timing block's trim path.
     - serious
     - The sense enable fires at a 30 mV split at the slowest corner; the trim
       bench drives the slice through the timing block with the controller.
     - trim bench (``huiret/trim_bench.py``); rw prints the eight codes,
       ``split_mv`` and ``ready_cycle``.
   * - 3
     - A half-closed MSB switch at ss gives 20 mV of reach; a derived margin
       passes while the real one is negative.
     - serious
     - The trim bench bisects the offset at the end code on the offset's side;
       ``range_margin_mv`` is that measured shift less the untrimmed offset.
     - trim bench, row trim_range; fault ``dac_weight_swap`` (schematic and
       layout).
   * - 4
     - Noiseless runs start cells and latches at their metastable point, so a
       leak or supply figure carries crowbar current.
     - serious
     - Initial conditions or writes before any figure; a bench fails where a
       storage node lies between 10% and 90% of the supply when its window
       opens.
     - rw (``huiret/rw_post.py`` guard, ``tests/test_rw_post.py``); strike and
       snm guards; leak deck initial conditions.
   * - 5
     - With no mismatch the first trim decision is an exact tie, the latch
       hangs and an unknown enters the controller.
     - serious
     - Half-step element on during the search; input bridges with both
       thresholds at half the supply.
     - rw at tt without mismatch prints all eight codes; trim bench at every
       corner.
   * - 6
     - The DAC step moves with the input pair's overdrive, and a whole-step
       residual plus DNL reaches 5.5 mV at fs.
     - serious
     - Half-step centring, a step window of 2.6 to 4.5 mV and mid-code DNL
       under 0.3 step.
     - trim bench, row offset, 20 samples at each corner.
   * - 7
     - ready reaches the timing block inside the register window at one corner
       and after it at another, so the hand-over access is taken or lost.
     - serious
     - ready is sampled on the falling clock edge; bridge delays follow the
       kit's clock-to-Q per corner; rw attempts a write before ready.
     - rw at every corner of row function (early word lines count as errors).
   * - 8
     - Offset-binary spans -16 to +15 steps, so 2.5 mV reaches only 37.5 mV.
     - minor
     - Step of at least 2.6 mV, reach of at least 40 mV on each side.
     - trim bench, ``range_margin_mv``.
   * - 9
     - The leak figure missed the controller's flip-flops and counted access
       leakage twice.
     - minor
     - The leak deck simulates the controller's gate netlist and counts every
       cell once.
     - leak bench (``benches/leak.sp``).
   * - 10
     - A write drives eight selected columns and the registers cost more than
       budgeted.
     - minor
     - Supply table corrected to 2.3 pJ a cycle.
     - rw ``idd_ua`` at tt.
   * - 11
     - The register line of the access budget was below the kit's Liberty.
     - minor
     - 0.45 ns for clock buffer and register; 1.75 ns in total.
     - rw ``access_ns`` at ss.
   * - 12
     - The CPU table left out build, extraction and fault runs.
     - minor
     - Corrected to 188 CPU minutes.
     - CI wall time recorded in the README.
   * - 13
     - A particle strike on a trim register moves one amplifier's offset by
       16 steps, 42 to 72 mV against a 30 mV split, so one data bit reads
       wrong in every word until a reset; a strike on ready stops all access.
     - serious
     - First fixed with three voted copies and a scrub, which cost 766 nA of
       standby current (finding 14). The codes and ready now live in DICE
       latches of the bitcell (``spice/trim_store.sp`` and the ready latch in
       ``spice/timing.sp``), which ride out a single-node strike, and the
       controller keeps no state that matters after ready.
     - strike bench on the extracted bitcell (the trim and ready latches are
       the bitcell); core configuration, row cell_strike; guard bench, row
       guard.
   * - 14
     - Hold leakage was 3.92 nA a bit at ff 1.32 V 27 C against 2 nA, 766 nA
       of it in the synthesised controller's 155 flip-flops.
     - serious
     - Codes and ready in DICE latches; the controller is a sequencer of
       about 40 flip-flops with its clock gated after done, budget 200 nA.
     - leak bench at ff (row leakage) with the gate netlist and its power
       switch, in the state after the trim. Inside the macro the sequencer
       drew 202.5 nA, so it is switched off once ready is set
       (``spice/ctl_power.sp``, the leak controller note); ``make ctl-power``
       runs it through its trim on the switch at ss.
   * - 15
     - Each rw run took about 30 CPU minutes, so CI needs over 200 minutes
       on two cores and never lands.
     - serious
     - rw profiled (the rw profile note) and run at reltol 1e-3; the trim,
       leak and fault benches shortened.
     - ``.ci/run`` prints its wall and CPU time; the README records them.
   * - 16
     - A 16-cell bitline rises about 1.5 mV a picosecond at ss, so a 30 mV
       split cannot be timed by a delay chain; the build fires at 615 to
       924 mV and keeps the word line on after the sense enable.
     - serious
     - A replica word line that fires the sense enable from its far end. The
       access and supply rows are met without it, so it is the first step
       beyond the specification and is not built yet.
     - rw prints ``split_mv`` at five corners for review.
   * - 17
     - The DAC weight-swap copy hit ngspice's singular-matrix warning, the
       bench errored and the fault check found no row that failed.
     - serious
     - Cause found by rerunning the faulted deck: the direct Newton attempt
       of every firing diverges, and in one firing it met a zero pivot. The
       benches skip that attempt (``noopiter``), the run wrapper forgives a
       singular matrix only inside a stepping that completes, and the fault
       is aimed at the project's own row offset_typical (the DAC fault note).
     - signoff's fault check in CI.
   * - 18
     - The critical-read plot reads a 0 onto a dout that is already 0.
     - minor
     - The datasheet's read curve toggles dout at ss with the clock-to-data
       time marked.
     - ``doc/read_ss.png``, made by ``huiret/plot_read.py`` from the
       CI run's rw folder at ss: a read that toggles dout7, with the clock
       to data time marked.
   * - 19
     - The untrimmed offset had an rms of about 12 mV and the step ran from
       2.7 mV at sf to 6.6 mV at fs, so the sf reach was under four sigma
       and the fs residual reached 4.41 mV.
     - serious
     - Input and latch pairs resized for a smaller sigma, and the DAC step
       sized so that the sf reach covers four sigma with the fs residual well
       under 5 mV.
     - trim bench, rows offset and trim_range; ``make offset-tail`` with 200
       samples at sf and fs on the schematic and on the drawn slice,
       recorded in the offset tail note, and the sizing note of the sense
       slice; the note on the drawn slice's wiring offset.
   * - 20
     - Trim latches power up with any code and a search that never clears
       them ends five steps off.
     - serious
     - The sequencer writes the mid code first (rows 3 to 0 with td = 0,
       row 4 with td = 1).
     - rw starts every trim latch from a hostile code and counts each latch
       that differs from the code the controller meant; trim bench starts
       from 01111; ``tests/test_trim_ctrl.py``.
   * - 21
     - td returned to 1 for the next trial on the edge that ended a row
       write, so a slice that said too high was set back to 1.
     - serious
     - td is set up before tw rises and held until tw has fallen; a cycle
       with every tw low separates a write from the next change of td.
     - ``tests/test_trim_ctrl.py`` write rule; trim bench writes through
       the ready gate with the load of 8 slices; rw's latch count.
   * - 22
     - With a split of hundreds of millivolts a broken trim reads every bit
       right, so no bench noticed it.
     - serious
     - The cosimulation wrapper logs the code the controller meant; rw counts
       every latch that differs and every code pinned at 0 or 31 as errors.
     - rw (rows function_tt and function); ``tests/test_rw_post.py``
       known answers.
   * - 23
     - After done a strike that sets the fire flip-flop holds every amplifier
       in evaluation, if fire reaches the sense enable ungated.
     - serious
     - tw, fire and done pass gates that the ready latch closes; half follows
       the ready latch, and the sequencer's rail is switched off and clamped.
     - guard bench, row guard at five corners (fails with the gates removed).
   * - 24
     - A fault reruns its row at every corner and sample, so the DAC fault on
       offset cost 100 trim runs and CI about 205 CPU minutes.
     - serious
     - The DAC fault is aimed at offset_typical (tt, 20 samples).
     - CPU time printed by ``.ci/run``.
   * - 25
     - The search alone is 40 cycles, about 49 with the clear and write
       spacing, and 40 flip-flops at 4.9 nA exceed 190 nA.
     - minor
     - Done within 52 cycles of the reset release; a 200 nA budget. With
       one firing a cycle done now comes on the 42nd edge.
     - ``tests/test_trim_ctrl.py`` cycle count; rw ``ready_cycle``; leak
       bench; ``make ctl-power`` counts done on the 42nd edge on the gate
       netlist.
   * - 26
     - A replica driven straight from the word-line enable leads the real
       word line by one NOR delay.
     - minor
     - A row NOR with its decode inputs tied active in the replica path.
     - With the replica, after the specification.
   * - 27
     - 10 fC on the ready latch's node a just before a falling edge makes the
       sampler read 0, and the next access is ignored.
     - minor
     - ready is observed through a C-element of the nodes a and c.
     - guard bench strikes node a 0.15 ns before a falling edge and counts
       drops of the sampled ready.
   * - 28
     - The sequencer is unvoted during its 0.5 us search, so a strike there
       can end the trim early.
     - minor
     - None in the circuit; the exposure is stated in the datasheet.
     - datasheet radiation section (pending).
   * - 29
     - The bitline line of the supply table assumed a 100 mV swing.
     - minor
     - Table corrected to 2.40 pJ a cycle (200 uA).
     - rw ``idd_ua`` at tt.
   * - 30
     - On a machine of two cores the whole CI took about 193 minutes (386 CPU
       minutes: rw 8 runs of about 26, trim 100 samples of about 75 s, guard
       5 runs of 222 s, the DAC fault 20 trim samples) against the 120 that
       CI allows.
     - serious
     - A CPU budget by bench (188 CPU minutes); the trim bench's firings
       chained in one transient a search; the guard bench on the smallest
       circuit that shows the guard; rw's devices, cycles and rejected steps
       cut; the last CI of a change pinned to two cores.
     - The two-core CI run in the README (section 7) with its wall and CPU
       time. The budget is not met yet, and ``signoff/pending`` keeps
       ci_cpu_time with its best figure and attempts.
   * - 31
     - The drawn slice is 35.62 um wide and 159.28 um tall under two columns
       of 10.68 um and an array of 58.6 um, and its 414 fF of wiring took
       the access at ss from 1.954 ns to 2.468 ns and the supply current at
       tt from 235.2 uA to 290.1 uA.
     - serious
     - The slice redrawn at its column pitch, at most 80 um tall, with at
       most 15 fF on lp and on ln; a cell ``core_slice`` of two slices under
       two tiles for DRC and LVS.
     - Not built yet: the slice at its column pitch is the next change of
       the drawn core, and ``signoff/pending`` keeps the row slice_pitch.
   * - 32
     - The sense enable rises 10% to 90% in 0.64 ns and falls in 1.49 ns at
       ss, so the eight tails turn on along the ramp and the access carries
       it.
     - serious
     - A driver sized for the eight tails, their reset devices and the wire,
       or a local inverter in each slice, with rise and fall within 0.15 ns
       at the far slice at ss.
     - Not built yet: comes with the slice at its column pitch (rw figures
       sae_rise_ns and sae_fall_ns).
   * - 33
     - For a read the word line stays on about 0.8 ns after the sense
       enable, so column 15 swings 810 mV at tt and all 16 columns pay for
       it in the supply current.
     - serious
     - The read word line falls within 0.3 ns of the sense enable; supply
       current at most 270 uA at tt and its samples.
     - Not built yet: comes with the slice at its column pitch (rw figure
       read_swing_mv).
   * - 34
     - The rule rows stood as tool rows in the drawn core's configuration,
       where a command bench must name a cell and read its netlist, although
       the macro's configuration lets a command bench name none.
     - serious
     - The rule bench and its rows lu_b and wide_spacing are in the macro's
       configuration with no corners, and the tile fault is aimed at the
       LU.b row.
     - signoff's spec check (rows lu_b and wide_spacing) and its fault check
       (``tests/faults/tile_no_ties.patch``) in CI.
   * - 35
     - One offset-tail sample at sf stopped in its store run with a time
       step too small at td, and the standby current at ss, 1.08 V, -40 C
       with the sequencer asleep was never measured.
     - minor
     - The store run's loading slice starts with its output latch at a rail
       and column 0 selected, and the run fails where q or qb is mid-rail
       after the reset. The sleeping outputs were traced to gates that the
       ready latch or the reset hold keeps closed, and the standby current
       was measured.
     - The trim bench's store-run check and ``make offset-tail`` (note on
       the offset tail); ``signoff sim benches/crossings.toml leak --corner
       ss_cold`` (note on the sequencer outputs while it sleeps, 0.0076 nA
       a bit).
   * - 36
     - At tt the sense enable fires at a split of about 177 mV and the
       bitline falls about 0.9 mV a picosecond, so a word line cut 0.3 ns
       after the sense enable still leaves about 450 mV, not 300 mV.
     - serious
     - With the delay chain the read swing target at tt is 450 mV; 300 mV
       waits for the replica.
     - Not built yet: comes with the slice at its column pitch.
   * - 37
     - A slice whose well, wide rail or a track across the cell stops short
       of its side edge passes DRC and LVS alone and fails when eight
       slices abut.
     - serious
     - ``core_slice`` is two slices side by side under two tiles, with a
       schematic that joins the nets across the seam, checked by DRC, LVS
       and the rule bench.
     - Not built yet: comes with the slice at its column pitch.
   * - 38
     - A falling sense enable of 1.49 ns leaves tails and reset devices on
       together, and a local inverter on a slow global line meets the rise
       target but fires late.
     - minor
     - Rise and fall each within 0.15 ns at the far slice at ss, and the
       access row carries the delay.
     - Not built yet: comes with the slice at its column pitch.
   * - 39
     - rw was budgeted at 12 CPU minutes a run against 15 to 19 measured on
       the schematic and 25 on the drawn macro, so the eight runs alone fill
       100 minutes on two cores.
     - minor
     - rw is budgeted at 15 CPU minutes a run with its levers named; the
       two-core CI of each change is the check, and a miss stays listed
       with its best figure.
     - rw's profile and attempts on the drawn macro (note on where the rw
       bench's time goes, sections 3 and 4) and the CPU time of the rw
       runs in the two-core CI.
   * - 40
     - Inside a larger cell the slice's ties lie within 20 um of the tile's
       N+, so the tile without ties passes if only the larger cell is
       measured.
     - minor
     - The rule bench measures ``bitcell_tile`` on its own, and the fault's
       build remakes the GDS in its copy.
     - rules bench (its command lists the tile's GDS) and the fault
       ``tile_no_ties`` with ``make layout`` as its build.
   * - 41
     - The read mux stays open while the amplifier evaluates, so the input
       pair's kickback pulls the reference bitline down 315 mV at ss, and a
       sharper sense enable then read 7 to 16 bits wrong.
     - serious
     - For a read the mux opens as the sense enable rises, so the amplifier
       resolves from the split held on its inputs.
     - Not built yet: comes with the slice at its column pitch (rw figure
       ref_drop_mv under 50 mV at every corner).
   * - 42
     - The supply window opened with the first read after the trim, whose
       outputs toggled only where the trim's last firing had left the
       other value, so the figure at tt moved by 13 uA with the trimmed code
       (290.1 uA at code 16, 303.4 uA at code 15).
     - serious
     - A read of the critical row's second word precedes the window, so
       both of its reads toggle all eight outputs. The row is then missed
       at 302.1 uA and listed as open until the read swing is cut.
     - rw ``idd_ua`` at tt (note on the supply current window, section 4).
   * - 43
     - The tail node of the StrongARM has no reset device, and with one
       firing a cycle the amplifier resets for only 4.3 to 4.6 ns, so the
       second and third firings of a trial bit start from a lower tail
       (0.92 V against 1.08 V at rest, tt sample 1) and agree with each
       other at an offset 0.47 to 0.94 mV below the first (four samples at
       tt, ss and sf). The majority then always follows them. The trim
       bench fires from rest, so at tt sample 1 the sequencer's search ends
       at code 15 with 2.11 mV of residual where the bench ends at 16 with
       0.30 mV, and the reach shrinks by 0.6 to 0.8 mV. No residual over
       5 mV was found.
     - medium
     - A reset device on the tail (a PMOS to VDD on sae, as on sp and sn), so
       that every firing starts from the same state, or a search in the
       bench that fires at the sequencer's rate.
     - Not built yet: the tail reset comes with the slice at its column
       pitch (note on the tail memory in the trim). The case was shown by a
       review deck that fires the extracted
       slice three times a bit in one transient at 10 ns (not in the
       project). rw trims at the sequencer's rate and reads every bit right
       at every corner and sample.
   * - 44
     - The slice's offset depends on how sae is driven. At tt sample 17 and
       code 16 it was -14.61 mV with the bench driver (one slice on a
       1.68 um / 0.84 um buffer) and -2.42 mV from a stiff source, while in
       the macro xsae2 drives eight slices and 113 fF of wire. The trim
       bench's untrimmed offset and reach therefore rest on a driver that
       is not the macro's.
     - medium (not shown to fail)
     - Drive the bench's sae as the macro does (the timing block's buffer
       with the load of eight slices, or a local sense-enable inverter in
       each slice), and compare each slice's balance code in rw with the
       bench's for the same draw.
     - Not built yet: comes with the sharp sense enable of the slice at its
       column pitch. rw trims with the macro's own driver and reads every
       bit right, with codes 6 to 20 over the tt samples.
   * - 45
     - Trim fired with precharge on, reads with it off, so reads
       balanced 5.2 to 5.7 mV off at ff and fs.
     - serious
     - Precharge released for each trim firing, column 0 selected between
       accesses.
     - Rows offset_macro, offset_macro_tt; ``make offset-macro``.
   * - 46
     - Column 0's select now switches around every write and every read of
       column 1, 170 to 190 fC a write and 290 to 330 fC a read of column 1
       at tt, about 20 uA more in the rw window (319.1 against 307.0 uA in
       a short access deck of the reviewer's).
     - medium (a listed miss moves 6% further)
     - Hold the amplifier's inputs at VDD with two small PMOS on pre_n in
       each slice and select column 0 for its reads only, so no select
       switches for writes.
     - Not built yet: a change of the drawn slice, which comes with the slice
       at its column pitch. rw ``idd_ua`` at tt, listed in pending.
   * - 47
     - Column 1's mux turns on about 0.12 ns before the sense enable at ss,
       so a read of column 1 meets 17 to 69 mV at the amplifier's inputs at
       the sense enable's midpoint (bits 0 and 7), against about 190 mV for
       column 0. Before the change it met -12 to 235 mV, by what the
       previous read had left on the floating inputs.
     - medium (no read error shown)
     - Select the column from the address register ahead of c01, or sense
       later, so the inputs follow the selected bitlines first.
     - Not built yet: comes with the sense timing of the replica word line.
       rw reads every bit right at five corners and three samples; the
       offset rows read column 0 only.
   * - 48
     - At ss, 1.08 V, -40 C rw stops with a time step too small 5.6 ns into
       the first offset read, as the sense enable ends its fall, after the
       pattern read every bit right (2.312 ns access).
     - medium (no offset figure at that crossing)
     - None in the circuit: it stops alike with a 0.13 mV start split, and
       5.6 ns into the second read without the bisection's switches or with
       the timing block before the change, and runs through (0.81 mV) with
       the solver's default xtrtol in place of 7.
     - Listed in pending (crossing_rw_ss_cold); not a CI corner.
   * - 49
     - Slice 7's read of word 0 balances over 5 mV off when the critical
       column's row-0 cell discharges blb1 (coupling into inn).
     - medium
     - None: a neighbouring column's read disturbance.
     - Datasheet section 4 states it.
