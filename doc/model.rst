Real-number model
=================

The model is the channel written as its equations in SystemVerilog ``real`` signals, one module
a file in ``model/``. It is driven by the control logic ``rtl/betsi_ctrl.sv`` as it is, so the
search that the model runs is the search on silicon, cycle by cycle. Icarus Verilog runs it
(``iverilog -g2012``). The testbench gives the 1 MHz clock, EN, INTEGRATE and the photocurrent.
Every parameter is read at run time from a text file, and no transistor result is looked up
inside the model.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Module
     - Contents
   * - ``betsi_channel_model``
     - the channel: ``betsi_ctrl`` and the blocks below, joined as on silicon
   * - ``betsi_ctia``
     - the integrator with finite OTA gain and input capacitance, and the trim array
   * - ``betsi_cal_source``
     - the calibration current, steered into ``inn`` while ``cal_on`` is high
   * - ``betsi_cds``
     - the clamp-and-sample CDS with its gain and sample pedestal
   * - ``betsi_follower``
     - the PMOS column follower
   * - ``betsi_comparator``
     - the comparator with its replica follower of VREF and its offset
   * - ``betsi_params``, ``betsi_value_file``
     - the parameter file reader
   * - ``betsi_sequence``
     - EN, calibration, then a signal and a dark integration on the channel bench's timetable
   * - ``betsi_model_tb``, ``betsi_frame``
     - the two top levels: one channel, and a frame of 36 by 80 channels

Equations
---------

The photocurrent ``i_photo``, the dark current ``i_dark`` and the calibration current ``i_cal``
(while ``cal_on`` is high) flow into the summing node ``inn``. While ``rst`` is high the CTIA
output ``octa`` sits at VCM and the charge is zero. Once reset opens, the charge Q is the
integral of that current, and the output falls:

.. code-block:: text

   octa   = VCM - Q / Cf_eff + v_inn * (Cin + Cf) / Cf
   Cf_eff = Cf + (Cf + Cin) / A
   Cf     = c_fixed + sum of c_bitK over the selected trim bits
   Cin    = c_in + sum of c_bitK over the parked trim bits
   v_inn' = (I - Cf * v_inn / ota_time) / (Cin + Cf)

A is the OTA's DC gain. A parked trim capacitor is switched to VCM, so it loads ``inn`` and not
the feedback. While the output ramps, the OTA needs an input v_inn that settles to
I * ota_time / Cf with the time constant (Cin + Cf) * ota_time / Cf, and the charge that it
leaves on Cin and Cf misses the output. ``ota_time`` is the inverse of the OTA's unity-gain
angular frequency, so the term vanishes once the current stops.

While ``clamp`` is high the CDS holds ``x`` at VCLAMP. When the clamp opens, ``x`` follows the
CTIA output from the level it had at that moment, and while ``sample`` is high ``hold`` follows
``x``. When ``sample`` falls, ``hold`` keeps ``x`` plus a pedestal that depends on the level:

.. code-block:: text

   x    = VCLAMP + clamp_pedestal + g_cds * (octa - octa at the clamp opening)
   hold = x + pedestal + pedestal_slope * (x - VCLAMP) + pedestal_curve * (x - VCLAMP)^2
   OUT  = g_sf * hold + v_sf

The comparator's replica follower copies VREF through the same follower, so the comparator
decides on ``hold`` against VREF plus its offset. At the rising edge of ``strobe`` it latches
``cmp = 1`` when ``hold > VREF + cmp_offset``, and it holds ``cmp`` low while ``cmp_en`` is low.
The logic keeps a trial bit when ``cmp`` is 0 at its decision.

A calibration trial integrates ``i_cal`` for the three cycles of ``cal_on``, and the CDS window
(clamp opening to sample opening) is ten cycles long. The search ends on the largest code whose
trial takes ``hold`` to VREF + ``cmp_offset`` or below. The calibrated gain is therefore close to
g_sf (VCLAMP - VREF) / Q_cal, and the CDS gain and the OTA's finite gain are trimmed out.

The gain is measured as the transistor bench does. A signal integration of 1 nA and a dark one
each last 100 cycles, T_int is taken from the clamp opening to the sample opening, and the gain
per 1 ms is (out_dark - out_signal) / (I T_int), given in mV per pA (1 pA for 1 ms is 1 fC, so
100 fF gives 10 mV).

Note that the CTIA is evaluated at every rising clock edge as well as at every change of its
inputs. The CDS switches move just after a clock edge and must read the output of that instant.
The model has no output swing limit, no settling of the loop beyond ``ota_time``, no noise and
no comparator kickback. The latch's own offset is not in ``cmp_offset``.

Parameters
----------

A parameter file holds one ``name value`` pair a line, in SI units. A ``#`` starts a comment,
and blank lines are ignored. Every name below must be given exactly once. An unknown name, a
missing one, a repeated one or a value that is not a finite number stops the run with a
non-zero exit. Gains, capacitances, ``i_cal`` and ``t_clock`` must be positive, and VCLAMP must
lie above VREF.

.. code-block:: text

   # feedback array
   c_fixed 71.199e-15
   c_bit0 2.4476e-15

.. list-table::
   :header-rows: 1
   :widths: 18 38 8 36

   * - Name
     - Meaning
     - Unit
     - Source
   * - ``vcm``, ``vclamp``, ``vref``
     - summing-node level, CDS clamp level, comparator reference
     - V
     - the bench fixture
   * - ``ota_gain``
     - OTA open-loop DC gain A
     - V/V
     - ``ctia_core_gain`` (gain_db), extracted core
   * - ``ota_time``
     - OTA input per output ramp rate
     - s
     - ``ctia_core_block`` (ota_time_ns, from ``inn`` in reset and while the output ramps)
   * - ``c_in``
     - capacitance at ``inn`` besides the array: photodiode, OTA input, wiring
     - F
     - the fixture's 0.5 pF photodiode; the OTA input and wiring are left out, as their
       share of the gain is below 0.001 %
   * - ``c_fixed``
     - fixed feedback capacitor
     - F
     - ``ctia_core_caps`` (cf_fixed_ff), extracted core, scaled by the large-signal ratio from
       ``cds_in_loop``
   * - ``c_bit0`` to ``c_bit4``
     - step of each trim bit
     - F
     - ``ctia_core_caps`` (step0_ff to step4_ff), scaled as ``c_fixed``
   * - ``i_cal``
     - calibration current
     - A
     - ``cal_current`` (the source at VCM, operating point)
   * - ``t_clock``
     - clock period
     - s
     - the bench clock
   * - ``g_cds``
     - CDS gain from ``octa`` to ``x``
     - V/V
     - ``cds_in_loop`` (cds_gain, the extracted core driving the CDS)
   * - ``clamp_pedestal``
     - ``x`` above VCLAMP once the clamp opens
     - V
     - ``cds_in_loop`` (level with no charge)
   * - ``pedestal``, ``pedestal_slope``, ``pedestal_curve``
     - sample pedestal at ``x`` = VCLAMP, and its change with ``x - VCLAMP``
     - V, V/V, V/V2
     - ``cds_in_loop`` (pedestal_mv at five levels, parabola fitted)
   * - ``g_sf``, ``v_sf``
     - column follower gain and level shift
     - V/V, V
     - ``colbuf_block`` (buffer_gain, out_top_v)
   * - ``cmp_offset``
     - comparator offset referred to ``hold``
     - V
     - the comparator at its preamplifier (operating points with ``hold`` 2 mV either side)
   * - ``i_dark``
     - photodiode dark current
     - A
     - the fixture's dark current at the corner's temperature

The ``model`` bench (``benches/model.tcl``, with the block runs in ``benches/fit.tcl``) makes
these runs at the corner being signed off and writes the file. ``tests/cases/model_tt.params``
holds the values that it wrote at tt, each with its run named beside it.

Running the model
-----------------

To run the model at typical, type ``make model-typical``. It runs
``tclsh model/run_model.tcl tests/cases/model_tt.params --out build/model-typical``. You can run
the driver with any parameter file:

.. code-block:: text

   tclsh model/run_model.tcl PARAMS --out FOLDER [--cf-skew PCT] [--isig A] [--light A] [--cycles N]

The driver compiles the model into FOLDER, which must lie outside the sources, runs it and
prints its figures. It exits non-zero when the compile or the run fails or a figure is missing.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Option
     - Default
     - Effect
   * - ``--cf-skew``
     - 0
     - fixed capacitor off by this many percent of 71.2 fF (its extracted value at tt) at
       every corner, as ``cf_skew`` in the channel benches
   * - ``--isig``
     - 1e-9
     - photocurrent of the signal integration
   * - ``--light``
     - 0
     - photocurrent during calibration; the channel bench calibrates in the dark
   * - ``--cycles``
     - 100
     - length of each integration in clock cycles

The driver prints ``code``, ``cal_time_us``, ``t_int_us``, ``c_feedback_ff``, ``gain_mv_pa``,
``gain_error_signed_pct`` and ``gain_error_pct`` (the magnitude, against 10 mV/pA). With the tt
file the model gave these figures (``make model-typical``, and the driver with ``--cf-skew``):

.. list-table::
   :header-rows: 1
   :widths: 25 15 25 35

   * - cf_skew
     - Code
     - Gain
     - Gain error
   * - -15 %
     - 15
     - 10.073 mV/pA
     - +0.73 %
   * - 0
     - 11
     - 9.956 mV/pA
     - -0.44 %
   * - +15 %
     - 6
     - 10.090 mV/pA
     - +0.90 %

Calibration ends 123.5 us after EN and T_int is 100.0 us. The transistors end on the same
three codes at tt (``channel``).

Placing VREF
------------

VREF is one value at every corner. ``model/vref_window.tcl`` runs the model with one parameter
file for each corner at the three skews, for each VREF of a range, and prints the worst gain
error at each VREF and the range over which every point stays within a limit (1.5 % unless
``--limit`` is given):

.. code-block:: text

   tclsh model/vref_window.tcl PARAMS ... --out FOLDER [--from V] [--to V] [--step V] [--limit PCT] [--light A]

``make vref-window`` feeds it the parameter files of the five corners from the last whole
sign-off run. Fed with the model bench's files of the tree before VREF moved (``signoff sim``
of ``model`` at each corner, in the dark), it gave 0.304 to 0.311 V within 1.5 %. On
transistors the fast corners' nominal points change code about 2.5 mV lower than in the model,
so in that range the model and the transistors ended one code apart at ff_cold or ff_hot, and
VREF is 0.303 V, where they agree at every corner (Design notes, Search centred in the dark).
With ``--light`` the script shows how light during calibration moves the range: 50 pA moves it
as about 5 mV of VREF would.

Against the transistors
-----------------------

``make model`` (or ``make model CORNER=ss_cold``) runs the ``model`` bench at one corner: the
block runs above, the whole channel on transistors at the nominal fixed capacitor (the
``channel`` deck inside the bench, since benches share no results), and the model with the
parameters just written. It prints the parameter table with each value's run, both codes and
gains, and ``error_pct``, the difference of the model's calibrated gain from the transistors'.
The ``model_match`` row holds it to 1 % at every corner.

``make test-meas`` also runs ``tests/model.test``. It checks the driver's figures at typical,
and that a missing, unknown, garbled or repeated parameter, a missing file, a missing output
folder and an unknown sigma name each stop the driver with an error.

Frame
-----

The frame top calibrates and measures 36 by 80 channels in turn, each with its own mismatch,
on one model instance. Each capacitor unit of the array is drawn on its own: the fixed capacitor
is 30 units, and bit k is 2^k units. The calibration current and the comparator offset are drawn
once a channel. The draws are Gaussian, from the standard ``$random`` generator with a fixed
seed.

.. code-block:: text

   tclsh model/run_frame.tcl PARAMS SIGMAS --out FOLDER [--seed N]

The sigma file has the same form as the parameter file, with three names:

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Name
     - Meaning
     - Unit
   * - ``sigma_c_unit``
     - relative sigma of one capacitor unit
     - 1
   * - ``sigma_i_cal``
     - relative sigma of the calibration current
     - 1
   * - ``sigma_cmp_offset``
     - sigma of the comparator offset at ``hold``
     - V

The ``frame`` bench (``benches/frame.tcl``, ``make frame``) measures the three sigmas at the
corner being signed off, on the kit's mismatch models with a fixed seed: 40 separate 1.14 by
1.15 um units in one AC run, 40 separate calibration sources in one operating point, and 16
comparators, each with its own bias cell and column follower, read at the preamplifier in a deck
of its own. It then runs the frame with the model parameters of the same corner.
``tests/cases/frame_tt.sigmas`` holds typical values for the driver's tests, taken from the
kit's cap_cmim mismatch model and the gain-spread budget.

The frame prints the code histogram, the channel farthest from the frame mean (row, column,
code and gain), ``gain_mean_mv_pa`` and ``gain_spread_pct``, the rms of gain / mean - 1 over
the frame in percent. It writes ``gain_map.txt`` (one line a row, in mV/pA) and
``code_histogram.txt`` into FOLDER. With the tt files and seed 1 the model gave:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - gain_spread_pct
     - 1.23 %
   * - gain_mean_mv_pa
     - 10.080
   * - Codes
     - 10 (1430 channels), 11 (1450)
   * - Farthest channel
     - row 32, column 42, code 11, 9.910 mV/pA (-1.70 % from the mean)
   * - CPU time
     - 28 s for the whole frame

In the last whole run the ``frame`` bench measured a unit sigma of 0.67 %, a mirror sigma of
0.18 to 0.23 % and a comparator sigma of 1.84 to 1.91 mV, and a spread of 1.24 % (tt), 1.18 %
(ss_cold), 1.08 % (ss_hot), 0.27 % (ff_cold) and 0.11 % (ff_hot). With the planted fault, whose
mirror stacks have a hundredth of the area, the mirror's sigma rose to 1.8 to 2.1 % and the
spread to 2.0 to 2.35 % at every corner (``.ci/run`` on commit 0083a02, faults check).

At tt the calibration step at code 11 lies within a millivolt of VREF, so the mismatch splits
the frame between codes 10 and 11, and the spread is close to half a trim step. Where the
target lies between two codes, nearly every channel ends on the same code and the spread is
mostly that of the feedback capacitance itself.

Logic bench
-----------

The ``logic`` bench (``benches/logic.tcl``) compiles from source into its run folder and runs
two simulations in Icarus. You can run it with ``signoff sim signoff/betsi.toml logic`` or with
``make logic``, which fails unless both figures are zero.

The search bench, ``tests/logic/betsi_search_tb.sv``, runs the model with the tt parameters and
checks the following:

- the search against the ideal code (the largest code whose trial is kept, from the equations
  above) for the fixed capacitor skewed from -70 to +40 % in steps of 2.5 % and seven
  comparator offsets from -30 to +30 mV, with and without light, so that codes 0 and 31 are
  both reached;
- every comparator decision against the same equations;
- calibration done 122 cycles after ``bias_en``, with INTEGRATE toggled during one search in
  seven;
- T_int against the cycles that INTEGRATE was high (1, 2, 3, 7, 100 and 255 cycles), and the
  held level against the charge over T_int;
- trim moving only while ``rst`` is high;
- EN dropped at 36 points over the search and once in an integration: every output back at its
  idle level and trim at 12 at once and three cycles on, then a clean search.

It prints ``failures``, the number of failed checks. The reset test,
``tests/logic/betsi_reset_tb.sv``, runs ``betsi_ctrl`` alone from an unknown state. It drops EN
with the clock stopped and the other inputs unknown, starts the clock, and releases EN. It
samples the 13 outputs every quarter cycle, in reset and for eight cycles after it, and prints
``unknown_outputs``, the number of output bits found X or Z. In the last run both figures were
0, over 6248 checks and 58 samples (``signoff sim`` of ``logic``).

The planted fault ``tests/faults/search_keeps_wrong_decision.patch`` keeps a trial bit when the
comparator reads 1. With it the search bench counted 354 failed checks.
