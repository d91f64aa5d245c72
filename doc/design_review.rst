Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the plan and the locked limits, and who worked concrete cases
through it. The findings below were accepted and the plan was fixed. A second
reading of the plan later added finding 13. The first whole macro was then
read as a landing, and the plan that changed after it (trim store, ready
latch, sequencer, replica word line) went to a reviewer who saw only the
specification and the changed plan; findings 14 to 29 come from that round.
The last column names the test or run that covers each finding. Since the
bitcell and the sense slice are drawn, every bench of the macro that names
them simulates their extracted netlists. The planted faults in both cells
patch the layout script as well as the schematic.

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
     - ``doc/critical_read.png``, made by ``huiret/plot_read.py`` from the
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
     - Done within 52 cycles of the reset release; a 200 nA budget.
     - ``tests/test_trim_ctrl.py`` cycle count; rw ``ready_cycle``; leak
       bench; ``make ctl-power`` counts done on the 52nd edge on the gate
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
