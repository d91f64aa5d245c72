Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the plan and the locked limits, and who worked concrete cases
through it. The findings below were accepted and the plan was fixed. A second
reading of the plan later added finding 13. The last column names the test or
run that covers each finding.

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
       samples; butterfly plot read once.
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
     - trim bench, row trim_range; fault ``dac_weight_swap``.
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
     - The trim codes, half and ready are held three times with majority
       votes, and after ready the gated clock opens one cycle in sixteen so
       every copy is rewritten from the vote. The sequencer is not
       triplicated, because it is frozen once ready is set.
     - ``tests/test_trim_ctrl.py``: every bit of every copy is flipped after
       ready, with outputs checked unchanged and the copies checked equal
       after the next scrub.
