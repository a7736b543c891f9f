BETSI readout channel
=====================

BETSI is a self-calibrating capacitive transimpedance (CTIA) readout channel for one pixel of a
lens-free, time-gated fluorescence imager, on IHP SG13G2. It integrates a photodiode's current on
a trimmed MIM feedback capacitor, removes the reset level with a clamp-and-sample CDS and drives
the column through a PMOS source follower. At every enable it trims its own conversion gain to
10 mV per pA over a 1 ms integration: a mirrored 40 nA reference is integrated for 3 us (120 fC),
a StrongARM comparator compares the held result with VREF, and a five-bit search in the control
logic sets the trim array. You therefore get the same gain from every pixel and at every
temperature without a gain table.

The analog blocks use sg13_hv MOS at 3.3 V. The control logic, ``betsi_ctrl``, is SystemVerilog
for sg13g2_stdcell at 1.2 V, and twelve level shifters carry its outputs to 3.3 V.

.. code-block:: text

    IREF ->[cal_isrc]--+                       VCLAMP                 VREF
                       |   +--[trim 0..31]--+    |                      |
    photodiode ---- inn+---+--[Cf 71 fF]----+  [clamp]                  |
    (bench model)      |   +---[rst]--------+    |                      |
             VCM --(+)[OTA]------------- octa --||-- x --[sample]-- hold --[colbuf]-- OUT --[comparator]-- cmp
                                              Ccl            Csh
    IBIAS ->[bias]-> OTA, colbuf, comparator
    CLK, EN, INTEGRATE ->[betsi_ctrl, 1.2 V]-> lvlup x12 -> rst, clamp, sample, cal_on, strobe, bias_en, cmp_en, trim[4:0]

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - ``vdd``, ``vss``
     - 3.0 to 3.6 V
     - analog supply
   * - ``vlogic``
     - 1.08 to 1.32 V
     - logic supply of the level shifters, the comparator's output and ``betsi_ctrl``
   * - ``ibias``
     - 1 uA, pushed in
     - bias reference; every bias current is mirrored from it
   * - ``iref``
     - 40 nA, drawn out; the pin sits at 0.49 to 0.66 V and takes 0.2 to 10 pF
     - calibration reference; it must flow whenever VDD is up, from a sink that complies down
       to 0.45 V
   * - ``vcm``, ``vclamp``, ``vref``
     - 1.8 V, 1.5 V, 0.303 V
     - summing-node level, CDS clamp level, comparator reference
   * - ``inn``
     -
     - photodiode anode (p+ in an n-well at VDD), 0.5 pF
   * - ``out``
     - 0.8 to 2.3 V
     - column output, falling with charge; load 1 pF
   * - ``clk``
     - VLOGIC, 1 MHz
     - logic clock
   * - ``en``
     - VLOGIC
     - enable; a rising EN starts a calibration, a low EN resets the logic at once
   * - ``integrate``
     - VLOGIC
     - integration window from the array controller, obeyed once ``cal_done`` is high
   * - ``cal_done``
     - VLOGIC
     - high from the end of the search until EN falls

Operating conditions
--------------------

The channel is specified from 3.0 to 3.6 V at VDD, 1.08 to 1.32 V at VLOGIC and 0 to 85 C,
with the kit's slow and fast MOS, resistor and capacitor corners. Five corners cover these
conditions in every run below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VDD
     - VLOGIC
     - Temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ss_cold
     - slow
     - wcs
     - 3.0 V
     - 1.08 V
     - 0 C
   * - ss_hot
     - slow
     - wcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - ff_cold
     - fast
     - bcs
     - 3.6 V
     - 1.32 V
     - 0 C
   * - ff_hot
     - fast
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C

Operation
---------

Calibration
~~~~~~~~~~~

Raise EN between rising clock edges. ``betsi_ctrl`` synchronises it with two flip-flops, turns
on the bias and waits 32 cycles for it to settle. It then tries the trim bits from the most
significant down, one search step of 18 cycles each:

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - rst clamp sample cal_on strobe
   * - trial bit set, integrator in reset
     - 4
     - 1 1 1 0 0
   * - release reset
     - 1
     - 0 1 1 0 0
   * - release clamp
     - 1
     - 0 0 1 0 0
   * - calibration charge (40 nA for 3 us)
     - 3
     - 0 0 1 1 0
   * - settle
     - 6
     - 0 0 1 0 0
   * - open the sample switch
     - 1
     - 0 0 0 0 0
   * - compare
     - 1
     - 0 0 0 0 1
   * - keep or clear the bit
     - 1
     - 0 0 0 0 0

A bit is kept when the held step lies below VREF, that is when the feedback capacitance is
still too small. The trim code moves only while reset is closed. Calibration ends 122 cycles
after the synchronised EN, when ``cal_done`` rises (123.5 us after EN at 1 MHz).

Keep the excitation off and the photodiode current at or below 20 pA from EN until ``cal_done``
rises. The photocurrent adds to the 120 fC reference charge during each trial (10 us from the
clamp opening to the sample), so each pA moves the search's threshold as a gain 0.0083 % lower
would. VREF is placed for the dark. Light moves the threshold as about 0.1 mV of VREF a pA
would, so 20 pA acts as VREF 2 mV higher. With VREF at 0.305 V in the dark, the points that
then change code ended within 1.5 % (ff_cold nominal on code 15 at -1.20 %, ss_hot and
ss_cold with +15 % on code 4 at -0.65 and -0.63 %; ``signoff sim`` of ``channel`` on the tree
before 89e2c86). At the point that ends worst in the dark (ss_hot, +15 %), 20 pA of light
during calibration moved the search from code 3 (+1.82 %) to code 4 (-0.65 %) (``make cal
CORNER=ss_hot CF_SKEW=15 LIGHT=20e-12``, on 282f36f).

IREF must flow whenever VDD is up, into a sink that complies down to 0.45 V, with 0.2 to 10 pF
on the pin. The calibration source's pin stage is biased from IBIAS whether or not EN is high,
so EN may come as soon as 2.5 us after VDD, and a new enable finds the reference settled.

Integration
~~~~~~~~~~~

Once ``cal_done`` is high, each INTEGRATE window gives one integration. Reset is released on the
first clock edge that sees INTEGRATE high and the clamp opens one edge later. The sample switch
opens one edge after the first edge that sees INTEGRATE low, and reset and clamp close one edge
after that. The integration time is therefore exactly the number of cycles that INTEGRATE was
seen high. OUT falls by the gain times the integrated charge and holds until the next
integration. Keep INTEGRATE low for at least six cycles between integrations, and change EN and
INTEGRATE between rising clock edges.

The gain is trimmed to 10 mV/pA for a 1 ms integration, that is 10 mV per fC at OUT. For the
same current over a shorter window, scale by the window's length. Read each frame against a
dark integration of the same length to remove the reset, clamp and sample offsets.

Performance
-----------

The table gives every row of the specification and the project's own rows, with the worst value
at each corner, from the last whole sign-off run (``signoff run signoff/betsi.toml`` in
``.ci/run`` on commit 1675cb4). The transistor benches simulate every leaf cell as extracted from its
layout, with the routes between cells as estimated loads; the gain error
row's worst is over the three fixed-capacitor skews, and the mismatch row's over eight seeded
samples at tt. The model and frame rows come from the real-number model fitted to block runs at
the same corner. Every figure below comes from the same run unless another is named.

.. include:: results_table.rst

The search ends at these codes, calibrating in the dark (``channel``). cf_skew is a percentage
of the nominal fixed capacitance, 71.2 fF, at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - cf_skew -15 %
     - cf_skew 0
     - cf_skew +15 %
   * - tt
     - 15, +0.57 %
     - 11, -0.59 %
     - 6, +0.75 %
   * - ss_cold
     - 12, -0.11 %
     - 8, -0.47 %
     - 3, +1.67 %
   * - ss_hot
     - 12, -0.14 %
     - 7, +1.99 %
     - 3, +1.62 %
   * - ff_cold
     - 19, +0.79 %
     - 14, +0.89 %
     - 10, -1.11 %
   * - ff_hot
     - 19, +0.74 %
     - 14, +0.82 %
     - 9, +1.15 %

The eight mismatch samples at tt all end on code 11, from -0.36 to -0.74 %. The model ends on
the same code as the transistors at every corner, and its calibrated gain differs from theirs by
at most 0.15 % (``model``). Codes 3 to 19 are used, so the array keeps three codes in hand at
its low end and twelve at its high end. Four points end one code lower than they did with the
cells other than the core simulated from their schematics (Design notes, Rows with every cell
extracted).

Gain error budget
~~~~~~~~~~~~~~~~~

The terms below were measured on the run on 282f36f, where only the core was extracted; they
were not measured again with every cell extracted, where the kick on ``hold`` after the sample
adds about -0.2 % (Design notes, Hold disturbed after the sample).

The search trims the CDS gain, the OTA's finite gain and the calibration current's window out,
because the reference charge passes through all of them; what is left is the rounding down to a
code and the terms that differ between the calibration step and an integration.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Term
     - Size
     - Measured by
   * - Rounding down to the code below the threshold, one 2.45 fF step
     - a window of 2.32 % (fast capacitors) to 2.72 % (slow)
     - ``ctia_core_caps`` (extracted), through the model's bit values at each corner
   * - Threshold off its centre, one VREF for every corner
     - -0.23 to +0.15 % of the capacitance, measured with only the core extracted; with every
       cell extracted the threshold is not centred at VREF = 0.303 V (Design notes, Rows with
       every cell extracted)
     - the model's equations with the ``model`` bench's parameters (Design notes, Search
       centred in the dark)
   * - Sample and clamp pedestals, net, and the OTA's input during an integration
     - 0.79 to 0.97 %, absorbed by VREF except its spread of 0.18 %
     - ``model`` (``cds_in_loop``, ``ctia_core_block``)
   * - Calibration current at the first trial
     - at most 0.035 % (0.039 % on 282f36f)
     - ``cal_isrc_block`` (0.2 and 10 pF, from power-up and after an EN cycle)
   * - Step still settling at the sample
     - 0.65 to 1.03 mV at the CTIA output, 0.05 to 0.08 % of the step
     - ``channel`` (settle_mv)
   * - Comparator offset, preamplifier
     - under 0.03 mV at ``hold``
     - ``model`` (comparator preamplifier runs)
   * - Light during calibration
     - 0.0083 % a pA, 0.17 % at the 20 pA allowed
     - the model's equations (Design notes, Search centred in the dark)
   * - Device mismatch, at 3 sigma
     - 0.58 to 0.72 % (mirror), 0.37 to 0.39 % (comparator and replica, 1.48 to 1.56 mV at
       ``hold``), with the capacitor units' 0.67 % in the frame
     - ``frame`` (sigmas of 40 mirrors and 16 comparators at each corner)

With every cell extracted, the worst point of the fifteen is +1.99 % (ss_hot, nominal), where
the search ended one code low, and the eight mismatch samples at tt span -0.36 to -0.74 %. The
frame's spread after calibration is 0.11 to 1.19 % rms (``frame``, model).

Noise and power budgets
~~~~~~~~~~~~~~~~~~~~~~~

The read noise is an estimate from .noise at each corner (``noise``), as noise_cds_mv (the CTIA's
noise at OUT after the CDS weighting) and noise_plain_mv (the track-mode noise of ``hold``, its
kT/C and the column follower's own).

.. list-table::
   :header-rows: 1

   * - Corner
     - CTIA through the CDS
     - ``hold`` and follower
     - Total
   * - tt
     - 0.49 mV
     - 0.32 mV
     - 0.59 mV
   * - ss_cold
     - 0.52 mV
     - 0.30 mV
     - 0.60 mV
   * - ss_hot
     - 0.52 mV
     - 0.35 mV
     - 0.62 mV
   * - ff_cold
     - 0.46 mV
     - 0.31 mV
     - 0.56 mV
   * - ff_hot
     - 0.51 mV
     - 0.36 mV
     - 0.62 mV

The supply current of each block in integration comes from its operating point with each block
on a probe of its own (``power_blocks``); the bias reference is drawn from VDD. The table is
from the run on 282f36f, with the cells other than the core from their schematics. With every
cell extracted the static power is 55.3, 49.8, 60.9 and 60.8 uW at tt, ss_hot, ff_cold and
ff_hot, and the operating point at ss_cold converges only through ngspice's transient fallback,
which leaves the integrator railed, so that corner has no valid figure (pending list). The logic's
share is from its synthesised cells on their transistors over six cycles of its start-up count,
at tt only (``power``), an upper bound for integration.

.. list-table::
   :header-rows: 1

   * - Block (supply)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``ctia_core`` (VDD)
     - 9.29 uA
     - 9.20 uA
     - 9.19 uA
     - 9.39 uA
     - 9.36 uA
   * - ``colbuf`` (VDD)
     - 2.98 uA
     - 2.96 uA
     - 2.97 uA
     - 3.01 uA
     - 3.02 uA
   * - ``bias`` (VDD)
     - 2.06 uA
     - 2.04 uA
     - 2.04 uA
     - 2.08 uA
     - 2.07 uA
   * - ``cal_isrc`` (VDD), pin stage and follower
     - 1.43 uA
     - 1.43 uA
     - 1.41 uA
     - 1.44 uA
     - 1.42 uA
   * - IBIAS, drawn from VDD
     - 1.00 uA
     - 1.00 uA
     - 1.00 uA
     - 1.00 uA
     - 1.00 uA
   * - ``cds``, ``comparator`` (off) and the level shifters (VDD)
     - under 0.01 uA
     - under 0.01 uA
     - under 0.01 uA
     - under 0.01 uA
     - under 0.01 uA
   * - VDD in all
     - 16.75 uA
     - 16.62 uA
     - 16.61 uA
     - 16.92 uA
     - 16.87 uA
   * - VLOGIC, level shifters and comparator output
     - 0.8 nA
     - 0.05 nA
     - 0.7 nA
     - 2.5 nA
     - 47 nA
   * - Static power of the blocks
     - 55.3 uW
     - 49.9 uW
     - 49.8 uW
     - 60.9 uW
     - 60.8 uW

At tt the transient ``power`` bench gives 56.46 uW in integration: 55.44 uW from VDD and 1.2 nW
from VLOGIC with the logic in Icarus, and 1.01 uW for the logic on its cells' transistors (about
0.84 uA from VLOGIC). The power row is stated at tt, where it is 3.5 uW under its limit; at the
fast corners, with VDD at 3.6 V, the blocks alone draw 60.9 uW.

Signal range and timing
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Full-scale charge
     - 140 fC, the 1.4 V linear swing at 10 mV/fC
   * - Full-scale photocurrent
     - 140 pA for 1 ms, 1.4 nA for 100 us (``inl`` integrates up to 1.42 nA over 100 us)
   * - OUT after the sample switch opens
     - 2.2 to 3.2 mV from the level read 5 us later at 0.2 us, and 2.3 to 2.9 mV at 0.5 us
       (``channel``): OUT has settled by 0.2 us, and reset and clamp closing one cycle after the
       sample then move ``hold`` by that much, in proportion to the signal (Design notes, Hold
       disturbed after the sample); read OUT at a fixed time after the sample
   * - Summing node leakage, reset open
     - sourced into ``inn``: -0.003 pA (tt), -0.003 pA (ss_cold), +0.11 pA (ss_hot), +0.004 pA
       (ff_cold), +0.23 pA (ff_hot), from the reset PMOS's drain junction (``ctia_core_leak``,
       extracted core)
   * - Calibration time
     - 123.5 us after EN at every corner (``channel``)
   * - Reference pin ``iref``
     - 0.49 V (ff_hot) to 0.66 V (ss_cold), 0.2 to 10 pF; its regulated cascode has a phase margin
       of at least 88.9 deg at 0.2 pF and the gate follower at least 63.8 deg
       (``cal_isrc_loops``); a 1 % step of IREF overshoots by at most 4.0 % (``cal_isrc_block``)

Every leaf cell is drawn in Magic and signed off alone (DRC, LVS and a row on its extracted
netlist). The areas below are the cells' bounding boxes of the drawn layouts (signoff's
CELL.area_um2 in the clean-clone run on 1675cb4); the cells are not yet placed together,
so the routes between them are not drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Aim
   * - ``ctia_core``
     - 137.5 x 75.4 um
     - 10,369 um2
     - 8,000 um2
   * - ``cal_isrc``
     - 28.5 x 101.7 um
     - 2,898 um2
     - 3,000 um2
   * - ``comparator``
     - 117.6 x 26.9 um
     - 3,164 um2
     - 2,500 um2
   * - ``cds``
     - 58.1 x 41.2 um
     - 2,395 um2
     - 3,000 um2
   * - ``colbuf``
     - 58.5 x 5.3 um
     - 311 um2
     - 400 um2
   * - ``bias``
     - 30.9 x 15.3 um
     - 474 um2
     - 600 um2
   * - ``lvlup``, twelve
     - 12.4 x 7.7 um each
     - 1,140 um2
     - 1,200 um2
   * - ``betsi_ctrl``
     - 60.0 x 56.7 um (``flow``, 152 cells, routed with no violation)
     - 3,402 um2
     -
   * - Total before the routes between cells
     -
     - 24,153 um2
     - 25,000 um2

The OTA has a DC gain of at least 105 dB on the extracted core (``signoff run
signoff/core.toml``).

Curves
------

The plots below are made by ``doc/plots.tcl`` (``make plots``) from the same run.

.. figure:: search_trace.png

   Calibration at tt with the fixed capacitor nominal (``channel``, rerun with its waveforms
   saved). Each step resets the integrator, integrates the 120 fC reference and compares OUT
   with VREF as the comparator's replica follower gives it; the trim code changes only in
   reset.

.. figure:: gain_error.png

   Gain error after calibration at every corner and skew (``channel``). The dashed lines are
   the limits.

.. figure:: inl.png

   Residuals of eight held integrations from 0 to 1.4 V against their best-fit line (``inl``).

.. figure:: noise.png

   Output noise density in integration times the envelope of the CDS weighting for T = 1 ms,
   from .noise (``noise``), which leaves out the weighting's nulls. The track-mode noise of
   ``hold`` adds to the integral.

.. figure:: loop.png

   CTIA loop gain and phase at ff_hot, the corner with the least phase margin, in reset and in
   integration at codes 0 and 31, with each margin marked at its crossover (``loop``).

.. figure:: frame.png

   Gain of the 2,880 calibrated channels of a frame at tt against their mean (``frame``, model).

.. figure:: ctia_core_layout.png

   The drawn core: the common-centroid array of 30 fixed and 31 trim units in its ring of
   dummies at the left, the OTA and its switches in three strips at the right, and the Miller
   capacitor over the upper two (``make picture``, as every picture below).

.. figure:: cal_isrc_layout.png

   The calibration source: the reference and output stacks interleaved unit by unit in two
   columns with dummies at both ends, the 1 pF MIM over the upper rows, and the pin stage,
   follower and steering pair above.

.. figure:: comparator_layout.png

   The comparator: the replica follower drawn as the column follower's twin, the input and
   latch pairs in common centroid, and the differential nets on shielded neighbouring tracks.

.. figure:: cds_layout.png

   The CDS: the 2.4 pF clamp capacitor with its top plate on ``x``, the switches beside it, the
   hold capacitor below and the sample switch's gate capacitor above.

.. figure:: colbuf_layout.png

   The column follower in its own n-well tied to its source, beside its cascoded load.

.. figure:: bias_layout.png

   The bias cell: the mirror outputs on both sides of the diode, the PMOS diodes beside their
   enable switches.

.. figure:: lvlup_layout.png

   The level shifter, placed twelve times.

Model, frame and logic
----------------------

The real-number model in ``model/`` writes the channel as its equations and runs the control
logic ``betsi_ctrl`` as it is, so its search is the search on silicon. At every corner the
``model`` bench fits it to that corner's block runs (OTA gain and input per ramp rate, the
capacitance of each trim bit, the calibration current, the CDS gain with its clamp and sample
pedestals as the core drives it, the follower and the comparator offset) and compares its
calibrated gain with a whole-channel run on transistors. The ``frame`` bench images 36 by 80
channels in the model, each with its own capacitor, mirror and comparator mismatch, with sigmas
that mismatch runs of the blocks measure at the same corner. The model, its parameters and its
drivers are described in the document Real-number model.

``betsi_ctrl`` has a self-checking testbench around the model (``logic``), which checks the
search against the ideal code over fixed-capacitor skews and comparator offsets, T_int against
the cycles of INTEGRATE, trim moving only in reset and EN dropped mid-search, and a reset test
that counts unknown outputs. It is implemented with the kit's stock OpenROAD flow and timed in
OpenSTA at the slow and fast corners with a 5 % derate (``flow``); the document Control logic
implementation gives the settings.

Limitations
-----------

- The logic's share of the power is measured on its synthesised netlist (115 cells, and one
  clock buffer standing for the routed netlist's clock tree) over its start-up count, not in
  integration: reaching integration on transistors takes 130 cycles, about half an hour of CPU.
  The start-up count toggles more, so the share is an upper bound, good to about 15 % (Design
  notes, Logic on transistors in the power bench).
- The read noise is an estimate from .noise: ngspice has no periodic noise analysis. The CTIA's
  output noise in integration is weighted by the CDS transfer 4 sin^2(pi f T) with T = 1 ms, and
  the track-mode noise of ``hold`` and the dark current's shot noise are added.
- The cells are drawn and extracted one by one but not yet placed together: the routes between
  them carry estimated loads (3 fF on ``hold``, 20 fF on ``vbp`` and on ``vbc``), and the
  channel's area is the sum of the cells' and the logic's.
- The stretch limits are missed: gain error over 1.5 % at three points of fifteen (worst 1.99 %,
  ss_hot, nominal) and 0.62 mV of noise (ss_hot). The pending list gives the reasons.
- The trim step is 2.45 fF, not 2 fF: the kit's smallest MIM is 2.15 fF before any wiring (Design
  notes, Trim step of 2 fF). The search keeps the largest code whose trial lies below VREF, so
  the gain after calibration lies in a window one step wide (2.32 to 2.72 %) above the search's
  threshold. At the fifteen corner and skew points it lies within -1.11 to +1.99 %, and a fixed
  capacitor between those skews can end nearer the top of the window. Where the target falls
  near a code boundary, mismatch splits a frame between two codes.
- The channel bench ramps the supplies from zero over 1 us and ``cal_isrc_block`` over 5 us; a
  slower rise has not been simulated.
