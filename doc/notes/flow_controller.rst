Trim sequencer through the OpenROAD flow
========================================

The trim sequencer (``rtl/trim_ctrl.sv``) is placed and routed on
sg13g2_stdcell by the stock OpenROAD-flow-scripts flow of the ihp-sg13g2
platform, as installed in ``$FLOW_HOME``. ``flow/run_flow.sh`` runs the flow
in the folder that signoff gives the command bench ``flow`` (``build/flow``
when run by hand with ``make flow``), then times the routed block at each
corner and writes a power report at the typical corner. Nothing that it
writes is committed.

1 Clock gate cell
-----------------

The sequencer gates its own clock with ``done``. The gate is the module
``trim_clock_gate`` at the end of ``rtl/trim_ctrl.sv``. Under ``SYNTHESIS``
it is the kit cell ``sg13g2_lgcp_1``, and otherwise it is the latch and AND
that the sequencer used before, so Icarus (the rw cosimulation and
``tests/test_trim_ctrl.py``) runs the same logic as before.

The kit holds two gate cells, compared below from their typical Liberty.

================  ============================  ============  ==========
cell              clock_gating_integrated_cell  pins          area, um2
================  ============================  ============  ==========
sg13g2_lgcp_1     latch_posedge                 CLK GATE      27.2
sg13g2_slgcp_1    latch_posedge_precontrol      CLK GATE SCE  30.8
================  ============================  ============  ==========

sg13g2_lgcp_1 is used. It is the latch that is open while CLK is low,
followed by the AND, and its GATE pin carries setup and hold checks
against the rising CLK. sg13g2_slgcp_1 adds a scan enable that the
sequencer has no use for. Both cells are dont_use in the platform, which
stops the tools from inserting them but keeps an instance from the netlist.

``flow/synth.ys`` reads the typical Liberty as black boxes and the RTL with
``SYNTHESIS`` defined, so the gate netlist of ``make synth`` holds the same
cell. The flow reads the RTL through slang, to which ORFS passes
``SYNTHESIS``.

2 Flow settings
---------------

The settings are in ``flow/config.mk`` and ``flow/trim_ctrl.sdc`` and are
listed below. Anything not listed is the platform's default.

========================  ==========================================================
setting                   value
========================  ==========================================================
clock                     10 ns on clk
corners                   CORNERS = slow fast (1.08 V, 125 C and 1.32 V, -40 C)
derate                    set_timing_derate -early 0.95 and -late 1.05 in the SDC
hold margin               HOLD_SLACK_MARGIN = 0.1 ns
input delay, q            7 ns (clock fall at 5 ns, then up to 2 ns for the slices)
input delay, rst_n        2 ns
output delay              2 ns on every output
utilisation               CORE_UTILIZATION = 30, PLACE_DENSITY = 0.6
clock tree                CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100
routing tracks            ``flow/tracks.tcl``, 0.48 um by 0.42 um on Metal1 to Metal5
frontend                  SYNTH_HDL_FRONTEND = slang
threads                   NUM_CORES from ``nproc`` (the process's affinity)
========================  ==========================================================

The derate is given in the SDC, so the flow repairs against it and
``6_final.sdc`` carries it into the reports. The cluster size follows the
Liberty's fanout limit of 8, which binds the clock tree as well.

3 Figures
---------

After the flow, the script opens ``6_final.odb`` with its ``6_final.spef``
in one OpenROAD session per corner, each with that corner's Liberty alone
(``flow/report.tcl``), so that no clock latency of one corner enters the
other. It prints the figures below and fails if any step fails or any
figure is missing. The violations are the sum of:

- routing DRC errors after the last detailed-routing iteration
  (``detailedroute__route__drc_errors`` in ``5_2_route.json``),
- antenna violations (``check_antennas``), at each corner,
- max slew, max capacitance and max fanout violations, at each corner.

The figures of ``signoff sim signoff/huiret.toml flow --out
build/runs/flow`` at commit a639f67 are given below (routed layout,
OpenRCX parasitics). Every flow row passed.

=====================  ========  ======
figure                 value     limit
=====================  ========  ======
violations             0         0
route_drc_errors       0         none
setup_slack_slow_ns    2.732     0
hold_slack_slow_ns     0.450     0
setup_slack_fast_ns    2.906     0
hold_slack_fast_ns     0.189     0
controller_power_uw    409.9     none
=====================  ========  ======

The worst setup path runs from q to td at both corners, so the setup slack
is set by the 7 ns input delay. The worst hold path at the fast corner is a
vote register's feedback. The clock-gating check on the GATE pin of
sg13g2_lgcp_1 is met with 8.98 ns of setup slack and 0.85 ns of hold slack
at the slow corner, and 9.57 ns and 0.35 ns at the fast corner
(``gate_slow.rpt`` and ``gate_fast.rpt`` in the run folder).

The routed block is 127.6 um square (CORE_MARGIN of the platform, 17.5 um,
holds the power rings) and contains the cells listed below, from
``6_report.json`` of the same run.

============================  =====
cells                         count
============================  =====
flip-flops                    30
clock gate (sg13g2_lgcp_1)    1
clock buffers and inverters   11
timing repair buffers         38
other logic                   101
fill                          557
============================  =====

``make flow-picture`` writes the view of the final GDS in
``doc/controller_layout.png``.

4 Power
-------

The power report is ``power_typ.rpt`` in the run folder, with the typical
Liberty (1.20 V, 25 C) and the routed parasitics. It gives the power while
the trim runs: the clock toggles every cycle at 100 MHz, q is given a
default of 0.5 transitions a cycle, because its decisions follow the
offsets being trimmed, and rst_n is held. The other nets take the activity that OpenSTA
derives from these. The groups of the report are listed below, in uW.

=============  ========  =========  =======  =====
group          internal  switching  leakage  total
=============  ========  =========  =======  =====
sequential     223.6     16.8       0.01     240.5
combinational  46.4      59.7       0.01     106.1
clock          36.9      26.2       0.32     63.4
total          306.9     102.7      0.35     409.9
=============  ========  =========  =======  =====

The trim lasts 42 cycles, so this power is drawn for about 0.42 us at each
power-up. Once ready is set the sequencer is switched off, and its standby
share belongs to the leak bench.

5 CPU time
----------

The run above took 60.6 s of user and 12.2 s of system time (72.7 s in
all) and 70 s of wall time, pinned to two cores (``taskset -c 6,7
/usr/bin/time -v signoff sim signoff/huiret.toml flow --out
build/runs/flow``). ``make flow-picture`` by hand, with the same pinning,
took 75.0 s of CPU time. Both are within the 3 CPU minutes that CI gives
the flow. Almost all of it is ORFS, and the three report sessions take a
few seconds.

6 Gate netlist on the kit's SPICE
---------------------------------

The gate netlist of ``make synth`` has 133 cells on main and with the kit
gate, 30 of them flip-flops. On main the gate was a latch (sg13g2_dlhq_1)
whose AND was merged into the logic.

The benches that simulate the gate netlist were run at commit aec59ea and
on a clone of main at 1cde0e1, after ``make rtl synth layout``
(schematic), with ``signoff sim signoff/huiret.toml leak --corner ff --out
build/runs/leak_ff`` and ``signoff sim signoff/huiret.toml ctl_power
--corner ss --out build/runs/ctl_ss``. The results are listed below.

=========================================================  ========  ==========
figure                                                     main      kit gate
=========================================================  ========  ==========
leakage a bit, ff 27 C, nA (limit 2)                       1.3515    1.3515
sequencer and switch, ff 27 C, nA                          5.045     5.042
leakage a bit, ff -40 C, nA                                0.3002    0.3001
done, rising edge after the reset release, ss              42        42
largest drop of the rail while running, ss, mV             110.06    110.07
reset release after the rail passes VDD/2, ss, ns          0.888     0.885
done at the sequencer while powering up, ss, mV            360.7     357.1
done after the isolation while powering up, ss, mV         6.84      6.84
rail once the ready latch is set, ss, mV                   0.180     0.172
switch and sequencer current after that, ss, nA            13.52     13.63
=========================================================  ========  ==========

Every figure moves by 1% or less, apart from the rail once the ready latch
is set, which moves from 0.180 mV to 0.172 mV. ``make all`` and ``python3
-m pytest -q tests`` (263 tests) passed at commit a639f67. The rw bench, which cosimulates the RTL in Icarus, gave the same
figures as before at tt (``signoff sim signoff/huiret.toml rw --corner tt
--samples 0 --out build/runs/rw_tt`` at commit 0ccbf52, reported by signoff
as schematic): no error, ready on the 42nd edge, every code 15, 1.549 ns
access, 179.4 mV split and 302.8 uA, which still misses the supply_current
row as listed in ``signoff/pending``. It was not run at the other corners.

7 Tool fault
------------

In this OpenROAD (26Q2), ``sta::max_fanout_violation_count`` stops with a
segmentation fault in ``sta::CheckFanouts::check`` when it is the first
fanout check of a session. ``flow/report.tcl`` writes ``report_check_types
-max_slew -max_capacitance -max_fanout -violators`` first, after which the
count is read without fault.
