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

Every block is on transistors. The core (the OTA with its feedback and trim MIMs in one
common-centroid array) is drawn in Magic and signed off on its own, and the channel benches
simulate its extracted netlist; the other blocks are schematics. A real-number model of the
channel, driven by the control logic itself, is fitted to block runs at every corner and images
a frame of 36 by 80 channels. The logic goes through the kit's stock OpenROAD flow. What is not
built or not met stands in `signoff/pending`, which every test run prints. The datasheet,
written as a user guide with its plots, is `doc/datasheet.rst`.

## Results

The figures below come from the last whole sign-off run, `signoff run signoff/betsi.toml` as
`make test` runs it in a clean clone (`.ci/run` on commit 52285fd), over the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot. The transistor benches simulate the core as extracted from its
layout and every other block from its schematic; the model rows come from the real-number model
fitted to block runs at the same corner. The worst value is given with where it occurred. The
run leaves the whole table in `build/signoff/betsi/spec/table.md`, and the datasheet gives every
row at every corner.

| Row | Worst | Where | Limit | Status |
|---|---|---|---|---|
| Gain error after calibration (`channel`, cf_skew -15, 0, +15) | 2.19 % | ss_cold, 0 | 3 % | met at all 15 points |
| Main function at typical (`channel`) | 0.40 % | tt, code 11 | 3 % | met |
| Main function at every corner (`channel`, cf_skew 0) | 2.19 % | ss_cold | 3 % | met |
| Gain error under mismatch (`channel`, 8 seeds) | 2.03 % | tt, sample 1 | 3 % | met |
| Calibration time (`channel`) | 123.5 us | every corner | 200 us | met |
| Power, both supplies (`power`) | 53.7 uW | tt | 60 uW | met; 1.0 uW of it is the logic on its cells' transistors, an upper bound from its start-up count |
| Gain error before trim, code 12 (`pretrim`) | 20.3 % | ff_cold, -15 | reported | |
| INL over 1.4 V (`inl`, eight held integrations) | 0.11 % | ff_cold | 0.5 % | met |
| Read noise after CDS, estimate from .noise (`noise`) | 0.65 mV | ss_hot | 1 mV | met |
| Phase margin in reset (`loop`) | 62.1 deg | ff_hot | 60 deg | met |
| Phase margin in integration (`loop`) | 90.6 deg | ff_hot | 60 deg | met |
| Model against transistors, calibrated gain (`model`) | 0.16 % | ss_hot | 1 % | met; same code as the transistors at every corner |
| Gain spread over a 36 x 80 frame (`frame`, model) | 1.24 % | tt | 1.5 % | met |
| Failed checks of the logic bench (`logic`) | 0 | | 0 | met |
| Unknown outputs after reset (`logic`) | 0 | | 0 | met |
| Routing violations (`flow`) | 0 | | 0 | met |
| Setup and hold slack, slow and fast, 5 % derate (`flow`) | 249.4 ns, 0.103 ns | slow, fast | 0 ns | met |
| Reference settled at the first trial (`cal_isrc_block`) | 0.073 % | ff_hot | 0.1 % | met |
| Wrong comparator decisions (`comparator_block`) | 0 | every corner | 0 | met |
| OTA DC gain, extracted core (`ctia_core_gain`, `signoff/core.toml`) | 105 dB | ff_hot | 70 dB | met |

The search ends at these codes, with these gain errors (`channel`, same run):

| Corner | cf_skew -15 | cf_skew 0 | cf_skew +15 |
|---|---|---|---|
| tt | 15, +0.75 % | 11, -0.40 % | 6, +0.96 % |
| ss_cold | 12, +0.07 % | 7, +2.19 % | 3, +1.82 % |
| ss_hot | 12, +0.03 % | 7, +2.18 % | 3, +1.81 % |
| ff_cold | 19, +1.02 % | 14, +1.12 % | 9, +1.45 % |
| ff_hot | 19, +0.99 % | 14, +1.08 % | 9, +1.40 % |

The worst point, 2.19 %, is within the 2.4 % that was aimed for. At tt and ss_cold the held step
at the deciding trial lies within a millivolt of VREF, so the clamp and sample pedestals at the
compare decide the code, and mismatch at tt splits a frame between codes 10 and 11; the model
reproduces this (see the design notes). The step is settled to within 0.36 mV at the CTIA
output 2 us after each last trial's sample (settle_mv, worst at ss_hot). The stretch rows
(1.5 % and 0.5 mV) are missed. The power figure holds both supplies of the channel, with the
logic in Icarus, and the logic's own supply from a run of its synthesised cells on the kit's
transistors over six cycles of its start-up count, which toggles more than integration does
(52.71 uW from VDD, 1.1 nW from VLOGIC in the channel, 1.01 uW for the logic).

The drawn core is 251.7 by 95.5 um (24,075 um2) and passes the kit's DRC and LVS
(`signoff run signoff/core.toml`). Its extracted fixed capacitor is 71.2 fF at tt and its bit
steps are 2.45, 4.90, 9.55, 19.10 and 37.96 fF (`ctia_core_caps`), so code 12 gives 99.9 fF.
The control logic is 152 cells in a core of 60.0 by 56.7 um (`flow`).

The last whole clean-clone run of `.ci/run` (e807a1a) took 20.2 minutes on 8 cores and 124.8
CPU-minutes (user 123.5 min, system 1.3 min), with both configurations at SIGNOFF PASS and every
figure as in the table above. CPU time on these machines changes with the machine's state more
than with the work: on the same machine a copy of one `channel` deck took 71, 142 and 91
CPU-seconds at three times of the day, the tree before these cuts (e5de68f) took 85.8 CPU-minutes
when it ran alone and 136.0 when it ran beside 945b288, which does the same work as e807a1a and
took 133.8, and the same tree took 119.6 and 67.7 on two other machines. The run is therefore over
the 100 CPU-minutes that keep a 2-core machine well inside CI's 120 minutes whenever the machine
is slow, and the item stands on the pending list; on 2 cores it would take about 40 to 70 minutes
(an estimate: the CPU time over two cores). In a timed `make test` of e5de68f (81.8 CPU-minutes),
the 23 `channel` runs took 34 of them, the model 9.5, `frame` and its rerun under the mirror fault
11.7, `inl` 7.9, `comparator_block` 4.4, `pretrim` 4.0 and `power` 3.5. Each whole-channel run
spends most of its time on the level shifters' edges (design notes, CPU time of a sign-off run).

## Use

You need the machine's EDA tools on PATH (ngspice 45, xschem, Icarus Verilog, Magic, Netgen,
KLayout, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Tcl), a Python with the
klayout module (`$PYTHON_EXE`, else `python3`) and the IHP SG13G2 PDK under `$PDK_ROOT`. You
also need `signoff`, the sign-off command of this kind of machine: `make test` runs it on every
configuration in `signoff/`, and only a run whose last line is `SIGNOFF PASS` is signed off.
Both configurations now end with `SIGNOFF PASS`. The pending list still holds the CPU time of a
whole run, a project requirement that signoff does not check.

```
make typical      # build, then the whole channel at typical: calibration, then integrations
make test         # build, the own tests, then signoff run on every configuration
```

`.ci/run` installs the Debian packages that these use and runs `make test`.

| Target | What it does |
|---|---|
| `make typical` | the `channel` bench at tt with the fixed capacitor nominal; prints the code, cal_time_us and gain_error_pct |
| `make cal CF_SKEW=-15` | the same with the fixed feedback capacitor off by CF_SKEW percent |
| `make model` | the `model` bench at tt (or `CORNER=ss_cold`): block runs, the model fitted to them, and the whole channel on transistors; prints both gains and error_pct |
| `make frame` | the `frame` bench at tt (or `CORNER=...`): block mismatch runs, then 36 x 80 channels in the model; prints gain_spread_pct and the code histogram |
| `make model-typical` | the model alone with the parameters in `tests/cases/model_tt.params` |
| `make logic` | the logic bench: the search bench around the model and the reset test in Icarus |
| `make flow` | the control logic through the kit's OpenROAD flow and OpenSTA at slow and fast (about 3 CPU-minutes) |
| `make plots` | the datasheet's plots in `doc/` from the last `signoff run signoff/betsi.toml` (installs gnuplot if missing) |
| `make layout` | draws the core with `layout/ctia_core.tcl` in Magic, then DRC, LVS and extraction through `signoff` |
| `make picture` | redraws `doc/ctia_core_layout.png` from the drawn core |
| `make netlists` | netlists `cells/*.sch` with xschem into `build/cells/` |
| `make rtl` | compiles the control logic for ngspice's d_cosim into `build/ctrl/` |
| `make test-rtl` | the self-checking Icarus testbench of `betsi_ctrl` |
| `make test-meas` | the Tcl tests of the measurement scripts |
| `make crossed` | each leaf cell's block bench at six crossed corners (`signoff/crossed/`), outside CI |
| `make test` | the builds and the own tests, then `signoff run` on every configuration and the pending list |

To run one bench at one corner while you work, use
`signoff sim signoff/betsi.toml BENCH --corner tt`.

## Interface

| Port | Level | Function |
|---|---|---|
| `vdd`, `vss` | 3.0 to 3.6 V | analog supply |
| `vlogic` | 1.08 to 1.32 V | logic supply of the level shifters and the comparator output |
| `ibias` | 1 uA, pushed in | bias reference; every bias current is mirrored from it |
| `iref` | 40 nA, drawn out, pin at 1.2 to 2.2 V | calibration reference; it must flow whenever VDD is up |
| `vcm`, `vclamp`, `vref` | 1.8 V, 1.5 V, 0.293 V | summing-node level, CDS clamp level, comparator reference |
| `inn` | | photodiode anode (p+ in an n-well at VDD) |
| `out` | 0.8 to 2.3 V | column output, falling with charge |
| `*_lv` | VLOGIC | control inputs from `betsi_ctrl`: rst, clamp, sample, cal_on, strobe, bias_en, cmp_en, trim4 to trim0 |
| `cmp` | VLOGIC | comparator decision, 1 when OUT is above the replica of VREF |

VREF is one value at every corner. It starts from VCLAMP - 1.2 V / g_sf plus half a trim step,
less the sample pedestal at the compare level (g_sf = 0.999, half step 14.5 mV, pedestal
8.5 mV in `cds_block` at tt), and was then centred on the codes that `channel` measures at tt
with the three skews, which moved it down by 12 mV.

The photocurrent and the calibration current both flow into `inn`, so the CTIA output starts at
VCM after reset and falls. The array controller must keep the excitation off and the photodiode
current at or below 50 pA from EN until `cal_done` rises, because the photocurrent adds to the
120 fC reference charge during the search; the `channel` bench calibrates at that limit. EN may
come as soon as 2.5 us after VDD: the calibration source's gate is driven by a follower that
works from the moment VDD is up, and it has settled to within 0.1 % by the
first trial (`cal_isrc_block` from power-up).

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
pedestal on `hold` is 6 to 10 mV and changes by at most 2.3 mV over the swing at every corner,
crossed corners included (`cds_block`). T_int is measured to the fall of that gate.

## Files

| Path | Contents |
|---|---|
| `cells/*.sch` | leaf cells: `ctia_core`, `cds`, `colbuf`, `cal_isrc`, `comparator`, `lvlup`, `bias` |
| `layout/` | `ctia_core.tcl`, the Magic script that draws the core, and the scripts that mark its resistor and draw its picture |
| `top/betsi_channel.spice` | the channel: the leaves, twelve level shifters and estimated wire loads of the blocks that are not drawn |
| `rtl/` | `betsi_ctrl.sv` and its d_cosim wrapper |
| `model/` | the real-number model, one module a file, its frame top and their Tcl drivers |
| `flow/` | the OpenROAD flow script for `betsi_ctrl`, its configuration, constraints and timing scripts |
| `benches/` | the transistor benches, their fixture, `blocks/` for each leaf cell, the model's block runs (`fit.tcl`, `model/`), the model, frame and logic benches, and the power bench with the logic's own deck |
| `benches/meas/` | measurement scripts in Tcl |
| `signoff/` | the locked limits, the channel's configuration, the core's (`core.toml`), the crossed corners (`crossed/`) and the pending list |
| `tests/` | Tcl tests of the measurements and drivers, the logic testbenches, and the planted faults |
| `doc/` | the datasheet and its plots (`plots.tcl`), the model and logic-flow documents, the design review table, the design notes, the crossed-corner runs and the picture of the core |

## Verification

`signoff run signoff/betsi.toml` runs every bench at the five corners of the limits file (tt,
ss_cold, ss_hot, ff_cold, ff_hot), the `channel` bench also with the fixed capacitor skewed by
-15 and +15 % and in eight seeded mismatch samples at tt, the logic and flow benches once, and
the planted faults. The core (`ctia_core`) is simulated as extracted from its layout, with its
own wiring; the other cells are schematics with estimated wire loads. The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis: the CTIA's output noise in
integration is weighted by the CDS transfer 4 sin^2(pi f T) with T = 1 ms, the track-mode noise
of `hold` is added, and the dark current's shot noise enters as a resistor of 2kT/(qI) from
`inn` to VCM. The logic in `channel` and `power` runs in Icarus through d_cosim, its outputs
driven straight from the bridges into the level shifters; `power` then runs the logic alone,
synthesised by Yosys onto the kit's cells, on their transistors, and adds its supply.

`signoff run signoff/core.toml` judges the drawn core alone: zero errors in the kit's DRC deck, an
LVS match of the extracted layout against `cells/ctia_core.sch`, and the OTA's DC gain on the
extracted netlist. Its planted fault wires one trim unit to the wrong bit in the layout script,
which LVS must catch.

| Bench | What it does | Figures |
|---|---|---|
| `channel` | from zero, with the supplies, bias lines and calibration source preset near their levels, EN at 2.5 us, bias start-up, calibration at 50 pA, then a 1 nA and a dark integration of 100 us, each time-gated after an excitation pulse | gain_error_pct (at OUT, from the difference of the two held values over the measured T_int), cal_time_us, code, t_int_us, settle_mv (the CTIA output's change in the 2 us after the last trial's sample) |
| `pretrim` | the same integrations at code 12, with no calibration | gain_error_pct |
| `power` | calibration, then one integration, both supplies with the bias reference; then the logic synthesised onto the kit's cells (`benches/gates_to_spice.tcl`), on transistors over six cycles of its start-up count (`power_logic.sp`) | power_uw (the sum), power_vdd_uw, power_vlogic_uw, power_logic_uw |
| `inl` | eight integrations from 0 to 1.42 nA, each read after the sample switch opens; best-fit line | inl_pct |
| `noise` | .noise in integration and in track mode, with the dark current's shot noise | noise_mv, out_op_v |
| `loop` | loop gain by Tian's method at the OTA output, in reset and in integration at codes 0 and 31, with the calibration source on `inn` | pm_reset_deg, pm_int_deg, out_op_v |
| `model` | block runs at the corner (OTA gain and input per ramp rate, trim capacitances, calibration current, the CDS driven by the core, follower, comparator offset), the model fitted to them, and the whole channel on transistors | error_pct, both codes and gains |
| `frame` | the same block runs, mismatch runs of 40 feedback units, 40 calibration sources and 16 comparators, then 36 x 80 channels in the model | gain_spread_pct, the sigmas, the code histogram |
| `logic` | the search bench around the model and the reset test, compiled from source in Icarus | failures, unknown_outputs |
| `flow` | the kit's stock OpenROAD flow on `betsi_ctrl` at 1 MHz, then OpenSTA at the slow and fast Liberty with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns, derate_pct |
| `cal_isrc_block` | the calibration source from power-up (supply ramped in 5 us), read at the first trial, and a 1 % step of IREF | settle_error_pct (row `reference_settled`), step_overshoot_pct, cal_na |
| `comparator_block` | the comparator strobed as in the channel: 1 and 2 mV after decisions of the other sign, small, -250 mV or +500 mV, then a 0.5 mV staircase | wrong_decisions (row `comparator_memory`), offset_mv |
| `ctia_core_gain` (core) | the OTA's open-loop DC gain, in reset, on the extracted core | gain_db (row `ota_gain`, at least 70 dB) |

The rows `reference_settled` and `comparator_memory` are the project's own, beside the locked
rows. Three planted faults guard the channel's configuration, each a patch that a test applies
to a copy: `miller_on_diode_node.patch` returns the OTA's Miller branch to the mirror's diode
node in both the schematic and the layout script, so that LVS still matches, and `loop` must
fail its phase margin in reset; `small_mirror_devices.patch` draws the calibration mirror's
stacks from units of a hundredth of the area, and `frame` must find the gain spread over its
limit; `search_keeps_wrong_decision.patch` keeps a trial bit on the wrong comparator decision,
and `logic` must count failures.
