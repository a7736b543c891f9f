# BETSI

BETSI is a self-calibrating capacitive transimpedance (CTIA) readout channel for one pixel of a
lens-free, time-gated fluorescence imager, on IHP SG13G2. It holds the photodiode's CTIA with a
trimmed MIM feedback array, a clamp-and-sample CDS and a PMOS source-follower column buffer. At
every enable it trims its own conversion gain to 10 mV per pA over a 1 ms integration: a
mirrored 40 nA reference charge (120 fC) is integrated, the CDS output is compared with VREF by a
StrongARM comparator, and a five-bit search in SystemVerilog sets the trim array. The analog
blocks are sg13_hv MOS at 3.3 V and the logic is sg13g2_stdcell at 1.2 V.

```
 IREF ->[cal_isrc]--+                       VCLAMP                 VREF
                    |   +--[trim 0..31]--+    |                      |
 photodiode ---- inn+---+--[Cf 71 fF]----+  [clamp]                  |
 (bench model)      |   +---[rst]--------+    |                      |
          VCM --(+)[OTA]------------- octa --||-- x --[sample]-- hold --[colbuf]-- OUT --[comparator]-- cmp
                                           Ccl            Csh                       (replica follower on VREF,
 IBIAS ->[bias]-> OTA, colbuf, comparator                                            StrongARM, latch, shift to 1.2 V)
 CLK, EN, INTEGRATE ->[betsi_ctrl, 1.2 V]-> lvlup x12 -> rst, clamp, sample, cal_on, strobe, bias_en, cmp_en, trim[4:0]
```

Every block is on transistors, and every leaf cell is drawn in Magic by a script of its own,
signed off alone (DRC, LVS and a row on its extracted netlist) and simulated in the channel's
benches as extracted. The cells are not yet assembled into one channel layout, so the routes
between them carry estimated loads. A real-number model of the
channel, driven by the control logic itself, is fitted to block runs at every corner and images
a frame of 36 by 80 channels. The logic goes through the kit's stock OpenROAD flow. What is not
built or not met stands in `signoff/pending`, which every test run prints. The datasheet,
written as a user guide with its plots, is `doc/datasheet.rst`.

## Results

The figures below come from a whole sign-off run, `signoff run signoff/betsi.toml` as `make
test` runs it in a clean clone (`.ci/run` on commit 1675cb4), over the five corners tt, ss_cold,
ss_hot, ff_cold and ff_hot. The transistor benches simulate every leaf cell as extracted from its
layout (parallel devices merged) and the kit's buffers from the kit's layout, with the routes
between cells as estimated loads; the model rows come from the real-number model fitted to block
runs at the same corner. The worst value is given with where it occurred, and the last column
gives the worst value of the clean-clone run on 9e2b640, whose benches simulated only the core
as extracted and the other cells from their schematics. The run leaves the whole table in
`build/signoff/betsi/spec/table.md`, and the datasheet gives every row at every corner with the
gain, noise and power budgets.

| Row | Worst, extracted | Where | Limit | Status | Schematic cells (9e2b640) |
|---|---|---|---|---|---|
| Gain error after calibration (`channel`, cf_skew -15, 0, +15) | 1.99 % | ss_hot, 0 | 3 % | met at all 15 points | 1.82 % |
| Main function at typical (`channel`) | 0.59 % | tt, code 11 | 3 % | met | 0.39 % |
| Main function at every corner (`channel`, cf_skew 0) | 1.99 % | ss_hot | 3 % | met | 1.14 % |
| Gain error under mismatch (`channel`, 8 seeds) | 0.74 % | tt, sample 3 | 3 % | met | 0.60 % |
| Gain error, stretch | 1.99 % | ss_hot, 0 | 1.5 % | missed at 3 of 15 points (pending list) | 1.82 % |
| Calibration time (`channel`) | 123.5 us | every corner | 200 us | met | 123.5 us |
| Power, both supplies (`power`) | 56.5 uW | tt | 60 uW | met; 1.0 uW of it is the logic on its cells' transistors, an upper bound from its start-up count | 56.5 uW |
| Gain error before trim, code 12 (`pretrim`) | 19.9 % | ff_cold, -15 | reported | | 20.3 % |
| INL over 1.4 V (`inl`, eight held integrations) | 0.19 % | ss_hot | 0.5 % | met | 0.10 % |
| Read noise after CDS, estimate from .noise (`noise`) | 0.62 mV | ss_hot | 1 mV | met; stretch 0.5 mV missed (pending list) | 0.65 mV |
| Phase margin in reset (`loop`) | 62.4 deg | ff_hot | 60 deg | met | 62.1 deg |
| Phase margin in integration (`loop`) | 91.3 deg | ff_hot | 60 deg | met | 90.6 deg |
| Model against transistors, calibrated gain (`model`) | 0.15 % | ss_hot | 1 % | met; same code as the transistors at every corner | 0.16 % |
| Gain spread over a 36 x 80 frame (`frame`, model) | 1.19 % | ss_hot | 1.5 % | met | 0.82 % |
| Failed checks of the logic bench (`logic`) | 0 | | 0 | met | 0 |
| Unknown outputs after reset (`logic`) | 0 | | 0 | met | 0 |
| Routing violations (`flow`) | 0 | | 0 | met | 0 |
| Setup and hold slack, slow and fast, 5 % derate (`flow`) | 249.4 ns, 0.103 ns | slow, fast | 0 ns | met | same |
| Reference settled at the first trial, 0.2 and 10 pF on the pin, from power-up and after an EN cycle (`cal_isrc_block`) | 0.035 % | ss_hot, 10 pF, power-up | 0.1 % | met | 0.039 % |
| Pin loop's phase margin, 0.2 pF (`cal_isrc_loops`) | 88.9 deg | ff_cold | 60 deg | met | 95.4 deg |
| Gate follower loop's phase margin (`cal_isrc_loops`) | 63.8 deg | ff_cold | 60 deg | met | 63.8 deg |
| Wrong comparator decisions (`comparator_block`) | 0 | every corner | 0 | met | 0 |
| Search at code 0 or 31 (`channel`) | 0 | every point | 0 | met | 0 |
| Static power of the blocks in integration (`power_blocks`) | 55.3 uW at tt, 60.9 uW at ff_cold | | reported; ss_cold not valid (pending list) | | 55.3, 60.9 uW |
| Leakage into the summing node, reset open (`ctia_core_leak`) | +0.23 pA | ff_hot | reported | | +0.23 pA |

The search ends at these codes, with these gain errors, calibrating in the dark (`channel`, same
run; the codes of 9e2b640 in brackets where they differ). cf_skew is a percentage of the
nominal fixed capacitance, 71.2 fF, at every corner.

| Corner | cf_skew -15 | cf_skew 0 | cf_skew +15 |
|---|---|---|---|
| tt | 15, +0.57 % | 11, -0.59 % | 6, +0.75 % |
| ss_cold | 12, -0.11 % | 8, -0.47 % | 3 (4), +1.67 % |
| ss_hot | 12, -0.14 % | 7 (8), +1.99 % | 3, +1.62 % |
| ff_cold | 19 (20), +0.79 % | 14, +0.89 % | 10, -1.11 % |
| ff_hot | 19, +0.74 % | 14, +0.82 % | 9 (10), +1.15 % |

VREF is 0.303 V at every corner, where the model and the transistors end on the same code at
every corner. At 0.307 V every point was within the 1.5 % stretch limit, but the fast corners'
nominal points then change code on transistors about 2.5 mV of VREF before they do in the model,
and `model_match` failed at ff_hot; the three attempts are in the design notes (Search centred
in the dark); with every cell extracted, the model now places the 1.5 % window at 0.307 to
0.311 V, and VREF was not moved (design notes, Rows with every cell extracted). The CTIA output
moves by 1.7 to 3.8 mV in the 2 us after each last trial's sample (settle_mv, worst at ff_hot),
most of it a disturbance at the comparator's strobe, and OUT moves by 2.3 to 2.9 mV between
0.5 us after the sample switch opens and the read 5 us later, from the kick on `hold` when reset
and clamp close (design notes, Hold disturbed after the sample). The power figure holds both supplies of the channel, with the logic
in Icarus, and the logic's own supply from a run of its synthesised cells on the kit's
transistors over six cycles of its start-up count, which toggles more than integration does
(55.44 uW from VDD, 1.2 nW from VLOGIC in the channel, 1.01 uW for the logic). The calibration
source's pin stage, biased whenever VDD is up, draws about 0.8 uA of it.

Every leaf cell is drawn and passes the kit's DRC and LVS in its own configuration. The areas
are the cells' bounding boxes of the drawn layouts (signoff's CELL.area_um2 in the clean-clone
run on 1675cb4; the logic's from `flow` in that run); the channel's cells are not yet placed
together, so the routes between them are not drawn.

| Cell | Size | Area | Aim |
|---|---|---|---|
| `ctia_core` | 137.5 x 75.4 um | 10,369 um2 | 8,000 um2 |
| `cal_isrc` | 28.5 x 101.7 um | 2,898 um2 | 3,000 um2 |
| `comparator` | 117.6 x 26.9 um | 3,164 um2 | 2,500 um2 |
| `cds` | 58.1 x 41.2 um | 2,395 um2 | 3,000 um2 |
| `colbuf` | 58.5 x 5.3 um | 311 um2 | 400 um2 |
| `bias` | 30.9 x 15.3 um | 474 um2 | 600 um2 |
| `lvlup`, twelve | 12.4 x 7.7 um each | 1,140 um2 (95 each) | 1,200 um2 (100 each) |
| `betsi_ctrl` (`flow`) | 60.0 x 56.7 um | 3,402 um2 | |
| Total before the routes between cells | | 24,153 um2 | 25,000 um2 |

The core was redrawn in three strips beside its unchanged capacitor array (design notes,
Floorplan of the core); its extracted fixed capacitor is still 71.2 fF at tt and its bit steps
2.45, 4.90, 9.55, 19.10 and 37.96 fF (`ctia_core_caps`), so code 12 gives 99.9 fF. The step is
2.45 fF, not the specification's 2 fF, because the kit's smallest MIM is 2.15 fF before any
wiring (design notes, Trim step of 2 fF). The core stays over its aim, and the comparator, because its
latch PMOS keep their own rings (design notes, Drawn leaf cells). The space below the core's
array can't be reached without crossing the array's trunks or coming within Magic's 8 um
coupling halo of `inn`. The routes between the cells
will add to the total; the pending list holds the assembly.

The last clean-clone run of `.ci/run`, on bc8d993 (a copy of ../shared beside the clone, empty
HOME, CI=true), took 14.1 minutes and 83.5 CPU-minutes (user 82.2 min, system 1.3 min) on 8
cores, with every configuration at SIGNOFF PASS, the own tests at 106 passed, the logic bench at
4196 passed and signoff/betsi.toml's values.csv identical to that of the clean-clone run on
0eb495a just before it on the same machine, which took 11.7 minutes and 65.6 CPU-minutes. Those two trees change only documents
after 1f159ef, whose clean-clone run in an earlier session took 18.5 minutes and 111.1 CPU-minutes
(user 109.7 min, system 1.4 min) with every row's value as on 1675cb4. The clean-clone run of `.ci/run` on 1675cb4 (every cell drawn and extracted) took 19.3 minutes
and 113.5 CPU-minutes (user 112.1 min, system 1.4 min) on 8 cores, with every configuration at
SIGNOFF PASS, the own tests at 106 passed and the logic bench at 4196 passed. The unchanged tree
before it (95d126c, only the core drawn), run the same way on the same machine right after,
took 17.4 minutes and 105.3 CPU-minutes (user 104.1 min), with every row's value as in its
earlier run on 9e2b640, which had taken 81.0 CPU-minutes on an earlier day. The drawn cells
therefore cost about 8 % more CPU time than the schematics did, and the machine's own speed
moves the figure by more than that: on one machine a copy of one `channel` deck took 108 and
158 CPU-seconds on two days, and an earlier tree 67.7 and 119.6 CPU-minutes. The last run is
within the 100 CPU-minutes that keep a 2-core machine well inside CI's 120 minutes, but the same
circuits took 111.1 in an earlier session's run, so the item stands on the pending list;
on 2 cores 111.1 CPU-minutes would take about 57 minutes (an estimate: the CPU time over two
cores). The 23 `channel` runs are about half of it, each bound
by its level shifters' edges at the kit's tolerances; the extracted cells are simulated with
their parallel devices merged, which took a `channel` deck from 208 to 148 CPU-seconds (design
notes, CPU time with every cell extracted).

## Use

You need the machine's EDA tools on PATH (ngspice 45, xschem, Icarus Verilog, Magic, Netgen,
KLayout, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Tcl), a Python with the
klayout module (`$PYTHON_EXE`, else `python3`) and the IHP SG13G2 PDK under `$PDK_ROOT`. You
also need `signoff`, the sign-off command of this kind of machine: `make test` runs it on every
configuration in `signoff/`, and only a run whose last line is `SIGNOFF PASS` is signed off.
Every configuration ends with `SIGNOFF PASS`. The pending list holds what is still open, each
with its reason.

```
make typical      # build, then the whole channel at typical: calibration, then integrations
make test         # build, the own tests, then signoff run on every configuration
```

`.ci/run` installs the Debian packages that these use and runs `make test`.

| Target | What it does |
|---|---|
| `make typical` | the `channel` bench at tt with the fixed capacitor nominal; prints each phase as it runs, then the code, cal_time_us and gain_error_pct |
| `make cal CF_SKEW=-15` | the same with the fixed feedback capacitor off by CF_SKEW percent; also `CORNER=ss_hot` and `LIGHT=20e-12` (A of light during calibration, the dark by default) |
| `make model` | the `model` bench at tt (or `CORNER=ss_cold`): block runs, the model fitted to them, and the whole channel on transistors; prints both gains and error_pct |
| `make frame` | the `frame` bench at tt (or `CORNER=...`): block mismatch runs, then 36 x 80 channels in the model; prints gain_spread_pct and the code histogram |
| `make vref-window` | the model with each corner's parameters from the last whole sign-off run, at the three skews over a range of VREF; prints the worst gain error at each VREF |
| `make model-typical` | the model alone with the parameters in `tests/cases/model_tt.params` |
| `make logic` | the logic bench: the search bench around the model and the reset test in Icarus |
| `make flow` | the control logic through the kit's OpenROAD flow and OpenSTA at slow and fast (about 3 CPU-minutes) |
| `make plots` | the datasheet's plots in `doc/` from the last `signoff run signoff/betsi.toml` (installs gnuplot if missing) |
| `make layout` | draws every leaf cell with its script in `layout/` in Magic, then DRC, LVS and extraction of each through its configuration in `signoff/` |
| `make picture` | redraws `doc/CELL_layout.png` for every drawn cell |
| `make netlists` | netlists `cells/*.sch` with xschem into `build/cells/` |
| `make rtl` | compiles the control logic for ngspice's d_cosim into `build/ctrl/` |
| `make test-rtl` | the self-checking Icarus testbench of `betsi_ctrl` |
| `make test-meas` | the Tcl tests of the measurement scripts |
| `make crossed` | each leaf cell's block bench at six crossed corners (`signoff/crossed/`), outside CI |
| `make test` | the builds and the own tests, then `signoff run` on every configuration and the pending list |

`make typical`, `make cal`, `make model` and `make frame` check their variables before anything
runs (`CF_SKEW=abc`, `CORNER=nokit` and the like stop with a message), write each run into a
folder of its own under `build/` named by its start time, and print each phase of a channel run
as it happens. A search that ends on code 0 or 31 has run out of trim range; `make cal` then
fails with a message, and the row `trim_in_range` fails in sign-off.

To run one bench at one corner while you work, use
`signoff sim signoff/betsi.toml BENCH --corner tt`.

## Interface

| Port | Level | Function |
|---|---|---|
| `vdd`, `vss` | 3.0 to 3.6 V | analog supply |
| `vlogic` | 1.08 to 1.32 V | logic supply of the level shifters and the comparator output |
| `ibias` | 1 uA, pushed in | bias reference; every bias current is mirrored from it |
| `iref` | 40 nA, drawn out; the pin sits at 0.49 to 0.66 V and takes 0.2 to 10 pF | calibration reference; it must flow whenever VDD is up, from a sink that complies down to 0.45 V |
| `vcm`, `vclamp`, `vref` | 1.8 V, 1.5 V, 0.303 V | summing-node level, CDS clamp level, comparator reference |
| `inn` | | photodiode anode (p+ in an n-well at VDD) |
| `out` | 0.8 to 2.3 V | column output, falling with charge |
| `*_lv` | VLOGIC | control inputs from `betsi_ctrl`: rst, clamp, sample, cal_on, strobe, bias_en, cmp_en, trim4 to trim0 |
| `cmp` | VLOGIC | comparator decision, 1 when OUT is above the replica of VREF |

VREF is one value at every corner, placed in the dark with the model (`model/vref_window.tcl`)
and checked on transistors (design notes, Search centred in the dark).

The photocurrent and the calibration current both flow into `inn`, so the CTIA output starts at
VCM after reset and falls. The array controller must keep the excitation off and the photodiode
current at or below 20 pA from EN until `cal_done` rises, because the photocurrent adds to the
120 fC reference charge during the search: each pA moves the search's threshold as a gain
0.0083 % lower would. The `channel` bench calibrates in the dark. The calibration source's pin
stage is biased from IBIAS whenever VDD is up, through an always-on tap of the bias cell
(`ibias_on`), so the reference is settled whenever EN rises; EN may come as soon as 2.5 us after
VDD (`cal_isrc_block`, whose supply ramps over 5 us, and `channel`, whose supplies ramp over
1 us with every node at zero).

## Sequence

`betsi_ctrl` runs at the 1 MHz bench clock. EN is synchronised by two flip-flops; its low level
resets the logic at once.

| Phase | Cycles | rst clamp sample cal_on strobe |
|---|---|---|
| bias start-up after EN | 32 | 1 1 1 0 0 |
| each of five search steps: trial bit set, reset | 4 | 1 1 1 0 0 |
| release reset | 1 | 0 1 1 0 0 |
| release clamp | 1 | 0 0 1 0 0 |
| calibration charge | 3 | 0 0 1 1 0 |
| settle | 6 | 0 0 1 0 0 |
| open the sample switch | 1 | 0 0 0 0 0 |
| compare | 1 | 0 0 0 0 1 |
| keep or clear the bit | 1 | 0 0 0 0 0 |

The trim bits change only while reset is closed. A search step is 18 cycles, and calibration
ends 122 cycles after the synchronised EN (123.5 us after EN in `channel`). An integration then
follows INTEGRATE: reset is released on the first edge that sees it high and the clamp opens
one edge later; the sample switch opens one edge after the first edge that sees it low, and
reset and clamp close one edge after that. T_int is therefore exactly the number of cycles that
INTEGRATE was seen high. INTEGRATE must stay low for at least six cycles between integrations
to give the integrator the same four-cycle reset as the search. EN and INTEGRATE should change
between rising clock edges; the benches change them at the half cycle.

The sample switch turns off slowly, in about 50 ns: a local inverter pulls its gate down through
a 1 uA bias unit onto about 10 fF. Its channel charge then flows back into `x`, and the
pedestal on `hold` is 6 to 10 mV and changes by at most 2.66 mV over the swing at every corner
on the extracted cell (`cds_pedestal`), and by at most 2.3 mV at the crossed corners on the
schematic (`cds_block`). T_int is measured to the fall of that gate.

## Files

| Path | Contents |
|---|---|
| `cells/*.sch` | leaf cells: `ctia_core`, `cds`, `colbuf`, `cal_isrc`, `comparator`, `lvlup`, `bias` |
| `layout/` | one Magic script a leaf cell (`ctia_core.tcl`, `cal_isrc.tcl`, `cds.tcl`, `colbuf.tcl`, `bias.tcl`, `comparator.tcl`, `lvlup.tcl`), the kit steps that they share (`kit_steps.tcl`), and the scripts that mark resistors and draw the pictures |
| `top/betsi_channel.spice` | the channel: the leaves, twelve level shifters and estimated loads of the routes between cells |
| `rtl/` | `betsi_ctrl.sv` and its d_cosim wrapper |
| `model/` | the real-number model, one module a file, its frame top and their Tcl drivers, and the VREF window script |
| `flow/` | the OpenROAD flow script for `betsi_ctrl`, its configuration, constraints and timing scripts |
| `benches/` | the transistor benches, their fixture, `blocks/` for each leaf cell, the model's block runs (`fit.tcl`, `model/`), the model, frame and logic benches, the power bench with the logic's own deck, the calibration source's loop bench, and the make targets' variable check and run wrapper (`check_args.tcl`, `progress.tcl`) |
| `benches/meas/` | measurement scripts in Tcl |
| `signoff/` | the locked limits, the channel's configuration, one configuration a drawn cell (`core.toml` for the core, `CELL.toml` for the others), the crossed corners (`crossed/`) and the pending list |
| `tests/` | Tcl tests of the measurements and drivers, the logic testbenches, and the planted faults |
| `doc/` | the datasheet and its plots (`plots.tcl`), the model and logic-flow documents, the design review table, the design notes, the crossed-corner runs and a picture of each drawn cell |

## Verification

`signoff run signoff/betsi.toml` runs every bench at the five corners of the limits file (tt,
ss_cold, ss_hot, ff_cold, ff_hot), the `channel` bench also with the fixed capacitor skewed by
-15 and +15 % and in eight seeded mismatch samples at tt, the logic and flow benches once, and
the planted faults. Every leaf cell is simulated as extracted from its layout, with its own
wiring, and the routes between cells carry estimated loads at the top level (3 fF on `hold`,
20 fF on `vbp` and on `vbc`). The kit's buffers on EN and INTEGRATE are simulated from the
kit's netlist, which is why signoff labels the channel's rows "met on the schematic". The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis: the CTIA's output noise in
integration is weighted by the CDS transfer 4 sin^2(pi f T) with T = 1 ms, the track-mode noise
of `hold` is added, and the dark current's shot noise enters as a resistor of 2kT/(qI) from
`inn` to VCM. The logic in `channel` and `power` runs in Icarus through d_cosim, its outputs
driven straight from the bridges into the level shifters; `power` then runs the logic alone,
synthesised by Yosys onto the kit's cells, on their transistors, and adds its supply.

Each drawn cell has a configuration of its own, which judges it alone: zero errors in the kit's
DRC deck, an LVS match of the extracted layout against its schematic, and one row from a short
bench on Magic's extracted netlist at the five corners. The channel's benches simulate the same
extraction with its parallel devices merged into one device each (`layout/merge_parallel.py`,
built by make into `build/merged/`), which signoff matches against the schematic before it
simulates it.

| Configuration | Row on the cell alone (bench) | Limit | Worst, 1675cb4 |
|---|---|---|---|
| `signoff/core.toml` | OTA DC gain in reset, loaded by the clamp capacitor (`ctia_core_gain`) | at least 70 dB | 105.2 dB, ff_hot |
| `signoff/cal_isrc.toml` | output current at the first trial against its settled value, from power-up, 0.2 and 10 pF on the pin, bias tap ideal (`cal_isrc_first_trial`) | at most 0.1 % | 0.034 %, ss_hot, 10 pF |
| `signoff/comparator.toml` | wrong decisions for steps of 0.8 mV either side of VREF, alone and after large decisions (`comparator_decisions`) | 0 | 0 |
| `signoff/cds.toml` | change of the `hold` pedestal over the swing (`cds_pedestal`) | at most 4.2 mV | 2.66 mV, ff_hot |
| `signoff/colbuf.toml` | follower gain over the CDS swing (`colbuf_gain`) | at least 0.995 | 0.9990, ff_hot |
| `signoff/bias.toml` | worst error of the bias currents and the always-on tap against their design values (`bias_currents`) | at most 5 % | 4.2 %, ff_cold |
| `signoff/lvlup.toml` | delay, worst edge, at the corner's VLOGIC (`lvlup_delay`) | at most 10 ns | 2.09 ns, ss_hot |

Two planted faults guard the layouts: `trim_unit_on_wrong_bit.patch` wires one trim unit to the
wrong bit in the core's script, and `colbuf_well_on_vdd.patch` ties the column follower's n-well
to VDD instead of its source; LVS must catch each.

| Bench | What it does | Figures |
|---|---|---|
| `channel` | from zero, with the supplies ramped over 1 us and every node at zero, EN at 2.5 us, bias start-up, calibration in the dark, then a 1 nA and a dark integration of 100 us, each time-gated after an excitation pulse | gain_error_pct (at OUT, from the difference of the two held values over the measured T_int), cal_time_us, code, code_at_limit, t_int_us, settle_mv (the CTIA output's change in the 2 us after the last trial's sample), out_settle_200ns_mv and out_settle_500ns_mv (OUT after the sample switch opens) |
| `pretrim` | the same integrations at code 12, with no calibration | gain_error_pct |
| `power` | calibration, then one integration, both supplies with the bias reference; then the logic synthesised onto the kit's cells (`benches/gates_to_spice.tcl`), on transistors over six cycles of its start-up count (`power_logic.sp`) | power_uw (the sum), power_vdd_uw, power_vlogic_uw, power_logic_uw |
| `inl` | eight integrations from 0 to 1.42 nA, each read after the sample switch opens; best-fit line | inl_pct |
| `noise` | .noise in integration and in track mode, with the dark current's shot noise | noise_mv, out_op_v |
| `loop` | loop gain by Tian's method at the OTA output, in reset and in integration at codes 0 and 31, with the calibration source on `inn` | pm_reset_deg, pm_int_deg, out_op_v |
| `model` | block runs at the corner (OTA gain and input per ramp rate, trim capacitances, calibration current, the CDS driven by the core, follower, comparator offset), the model fitted to them, and the whole channel on transistors | error_pct, both codes and gains |
| `frame` | the same block runs, mismatch runs of 40 feedback units, 40 calibration sources and 16 comparators, then 36 x 80 channels in the model | gain_spread_pct, the sigmas, the code histogram |
| `logic` | the search bench around the model and the reset test, compiled from source in Icarus | failures, unknown_outputs |
| `flow` | the kit's stock OpenROAD flow on `betsi_ctrl` at 1 MHz, then OpenSTA at the slow and fast Liberty with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns, derate_pct |
| `cal_isrc_block` | the calibration source with the bias cell, 0.2 and 10 pF on the pin, from power-up (supply ramped in 5 us, EN 2.5 us later) and after an EN cycle, read at the first trial, and a 1 % step of IREF | settle_error_pct (row `reference_settled`), step_overshoot_pct, cal_na, iref_pin_v, cell_supply_ua |
| `cal_isrc_loops` | the pin loop and the gate follower loop, each split in a copy of the netlist and probed by Tian's method, at 0.2 and 10 pF on the pin | pin_loop_pm_deg (row `pin_loop_margin`, 0.2 pF), follower_loop_pm_deg (row `follower_loop_margin`, the worse pin) |
| `ctia_core_leak` | the core alone in DC, reset open, code 11, `inn` held at VCM through a probe that is the bench's ground, the output forced from 0.4 to 1.9 V | inn_leak_pa (row `inn_leakage`, reported) |
| `power_blocks` | the operating point in integration with each block and the level shifters on probes of their own | each block's supply current, blocks_uw (row `power_analog`, reported) |
| `comparator_block` | the comparator strobed as in the channel: 1 and 2 mV after decisions of the other sign, small, -250 mV or +500 mV, then a 0.5 mV staircase | wrong_decisions (row `comparator_memory`), offset_mv |
| `ctia_core_gain` (core) | the OTA's open-loop DC gain, in reset, on the extracted core | gain_db (row `ota_gain`, at least 70 dB) |

The rows `reference_settled`, `pin_loop_margin`, `follower_loop_margin`, `comparator_memory`
and `trim_in_range` are the project's own, beside the locked rows, and `power_analog` and
`inn_leakage` are reported only. Three planted faults guard the channel's configuration, each a patch that a test applies
to a copy: `miller_on_diode_node.patch` returns the OTA's Miller branch to the mirror's diode
node in both the schematic and the layout script, so that LVS still matches, and `loop` must
fail its phase margin in reset; `small_mirror_devices.patch` draws the calibration mirror's
stacks from units of a hundredth of the area, in the schematic and the layout script alike, and
`frame` must find the gain spread over its limit; `search_keeps_wrong_decision.patch` keeps a trial bit on the wrong comparator decision,
and `logic` must count failures.
