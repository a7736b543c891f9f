Control logic implementation
============================

The control logic ``betsi_ctrl`` (``rtl/betsi_ctrl.sv``) is built from sg13g2_stdcell cells at
1.2 V by the PDK's stock OpenROAD-flow-scripts on the ihp-sg13g2 platform. It holds 32 flip-
flops, all on one clock ``clk`` at 1 MHz and all reset asynchronously by ``en``, and about 90
gates of next-state and output logic. The routed block is a core of 60.0 by 56.7 um inside a
die of 95.4 by 95.4 um, whose margin carries the platform's power ring.

Running the flow
----------------

``make flow`` runs ``flow/run.tcl``, which drives the flow from synthesis to the final
database, times the routed design in OpenSTA at the slow and the fast corner and prints four
figures. The ``flow`` bench of ``signoff/betsi.toml`` runs the same script once, with no analog
corner, and its rows ``flow_route``, ``flow_setup``, ``flow_hold`` and ``flow_derate`` judge
those figures. To run the bench alone, use
``signoff sim signoff/betsi.toml flow --out build/flow-check``.

Every run starts from an empty ``build/flow/`` and writes nothing into ``$FLOW_HOME``. It
leaves these files there:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``betsi_ctrl.v``
     - routed gate-level netlist with the supply pins ``VDD`` and ``VSS`` on every cell and on
       the module, without fill cells, for transistor-level simulation with the PDK's
       sg13g2_stdcell SPICE
   * - ``betsi_ctrl.odb``, ``betsi_ctrl.def``, ``betsi_ctrl.gds``
     - final database, DEF and merged GDS
   * - ``betsi_ctrl.spef``
     - parasitics extracted by OpenRCX from the routed design
   * - ``flow.log``, ``sta_slow.log``, ``sta_fast.log``
     - the flow's output and each timing run's paths
   * - ``results/``, ``reports/``, ``logs/``
     - the flow's own work areas

The flow's own ``6_final.v``, which OpenSTA reads, has no supply pins. Note that the flow's
``make lvs`` fails as installed, so the script does not call it, and no DRC or LVS of the GDS
is run. The netlist with supply pins was run on the PDK's stdcell transistors for the
power figure. With the Gear method ngspice stopped with 'timestep too small' within 12 us; with
the trapezoidal method it ran, at a cost that the sign-off run cannot carry (see the design
notes, Logic on transistors in the power bench).

Flow settings
-------------

``flow/config.mk`` sets the design and these variables. Everything else is the platform's
default.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - reads SystemVerilog with the read_slang command built into Yosys
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 70 %, 0.8
     - smallest core that routes cleanly within the CPU budget
   * - ``CORNERS``
     - ``slow fast``
     - repairs at both Liberty corners, not at typical
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - leaves room for the 5 % derate, which the flow does not apply
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - global routing capacity reduced by 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells, which break the PDK's rule M1.b
   * - ``PRE_DETAIL_ROUTE_TCL``
     - ``flow/fill_before_route.tcl``
     - places the fill cells before detailed routing, so the router's final report covers them
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/supply_netlist.tcl``
     - writes the netlist with supply pins

The core size was found with trial runs of the same flow, with ``CORE_UTILIZATION`` given on the
make command line (not kept). At 75 % the core was 3,293 um2 and routed cleanly, but the
detailed router needed six iterations and the flow took 272 CPU-seconds up to routing, against
162 at 70 %, which leaves no room within 5 CPU-minutes. At 80 % the core was 52.9 um square and
the platform's power grid did not fit on it (PDN-0185 on the TopMetal2 straps).

Constraints
-----------

``flow/constraint.sdc`` serves both the flow and the final timing runs.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Port
     - Constraint
     - Reason
   * - ``clk``
     - 1000 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold
     - bench clock of the channel
   * - ``integrate``
     - input delay of 250 ns (min) to 750 ns (max) against ``clk``
     - the array controller must change it at least a quarter period away from a rising edge
   * - ``cmp``
     - input delay of 0 ns (min) to 500 ns (max) against ``clk``
     - the comparator's latch holds its decision until the next strobe. Half a period is the
       budget for the comparator and its level shifter after the strobe edge, not a measured
       delay, and no credit is taken for the strobe's own delay.
   * - ``en``
     - ``set_max_delay -ignore_clock_latency`` of 500 ns, ``set_false_path -hold``
     - asynchronous clear, see below
   * - every output
     - output delay of 0 ns (min) to 500 ns (max), load of 20 fF
     - an estimate of one level shifter's input, dominated by its 10 by 0.45 um HV NMOS gate,
       and its wire
   * - every input
     - driven by ``sg13g2_buf_4``
     - a mid-size cell, as for a signal from a neighbouring block

``en`` reaches only the asynchronous clears. Its release is synchronised by ``en_sync``, and
every other register keeps its reset value until ``bias_en`` rises two edges after the
release, so the removal check says nothing and is dropped. The release must still reach every
register well before then, which the 500 ns bound on the path from the port guarantees.
Because ``en`` has no input delay on purpose, the timing runs check the constraints with
``check_setup`` without its missing input delay check.

Timing check
------------

After the flow, ``flow/sta.tcl`` runs in OpenSTA once for each corner, with one Liberty file
loaded: ``sg13g2_stdcell_slow_1p08V_125C`` and ``sg13g2_stdcell_fast_1p32V_m40C``. It reads the
routed netlist, the constraints with propagated clocks and the SPEF, and applies a derate of
0.95 early and 1.05 late to every cell and net delay. It stops with an error if any driver is
not annotated or if ``check_setup`` finds an unclocked register, an unconstrained endpoint, a
loop or a missing output delay. It then writes the constraints back out with ``write_sdc`` and
reads the derates from that file, so ``derate_pct`` is the derate that OpenSTA applied, not a
typed number.

``flow/figures.tcl`` turns the reports into figures. It counts the violations in the detailed
router's final report and checks the count against the router's metrics, takes the worst setup
and hold slack over both corners and the least derate, and fails on a missing report, an
unparsed line or a corner without a timed path. ``tests/flow_figures.test`` covers it and runs
with ``make test-meas``.

Note that the SPEF is extracted once, with the platform's single set of RC rules, so both
corners use the same parasitics.

Results
-------

The figures below come from ``signoff sim signoff/betsi.toml flow --out build/flow-check``, on
the routed layout with its extracted parasitics. A run of ``make flow`` gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 46

   * - Figure
     - Value
     - Row limit
     - Where
   * - ``route_violations``
     - 0
     - at most 0
     - the detailed router's final report, fill cells included
   * - ``setup_slack_ns``
     - 249.356 ns
     - at least 0
     - slow corner, ``integrate`` to ``rst``, set by the input delay of 750 ns
   * - ``hold_slack_ns``
     - 0.103 ns
     - at least 0
     - fast corner, ``seen[0]`` to ``seen[1]``
   * - ``derate_pct``
     - 5
     - at least 5
     - both corners, early and late

At the slow corner the worst hold slack is 0.318 ns, and at the fast corner the worst setup
slack is 249.629 ns. The block has 152 cells in 2,789 um2, 82 % of the core: the 32
flip-flops, 9 clock buffers, 2 hold buffers (on ``cmp`` and in the ``en`` synchroniser) and the
port and repair buffers the flow adds. The detailed router reached zero violations in its
fourth iteration.

The bench run took 151 s and 186 CPU-seconds (user and system, measured with
``/usr/bin/time``) on a shared 8-core machine, with ``NUM_CORES`` set to 2. Global and
detailed routing, each with its own pin access, took 103 of those CPU-seconds. The ``make flow``
run before it, under a heavier load from other jobs, took 164 s and 201 CPU-seconds.
