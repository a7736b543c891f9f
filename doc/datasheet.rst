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
     - 40 nA, drawn out, pin at 1.2 to 2.2 V
     - calibration reference; it must flow whenever VDD is up
   * - ``vcm``, ``vclamp``, ``vref``
     - 1.8 V, 1.5 V, 0.293 V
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

Keep the excitation off and the photodiode current at or below 50 pA from EN until ``cal_done``
rises, because the photocurrent adds to the reference charge during the search. IREF must flow
whenever VDD is up; EN may then come as soon as 2.5 us after VDD.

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
``.ci/run`` on commit 52285fd). The transistor benches simulate the core as extracted from its
layout and the other blocks from their schematics with estimated wire loads; the gain error
row's worst is over the three fixed-capacitor skews, and the mismatch row's over eight seeded
samples at tt. The model and frame rows come from the real-number model fitted to block runs at
the same corner.

.. include:: results_table.rst

The search ends at these codes (``channel``, same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - cf_skew -15 %
     - cf_skew 0
     - cf_skew +15 %
   * - tt
     - 15, +0.75 %
     - 11, -0.40 %
     - 6, +0.96 %
   * - ss_cold
     - 12, +0.07 %
     - 7, +2.19 %
     - 3, +1.82 %
   * - ss_hot
     - 12, +0.03 %
     - 7, +2.18 %
     - 3, +1.81 %
   * - ff_cold
     - 19, +1.02 %
     - 14, +1.12 %
     - 9, +1.45 %
   * - ff_hot
     - 19, +0.99 %
     - 14, +1.08 %
     - 9, +1.40 %

The model ends on the same code as the transistors at every corner, and its calibrated gain
differs from theirs by at most 0.16 % (``model``).

Power is 53.7 uW at tt during integration. The channel draws 52.71 uW from VDD and 1.1 nW from
VLOGIC (the level shifters' inputs and the EN and INTEGRATE buffers, all static), with the logic
in Icarus; the logic itself, synthesised onto the kit's cells and run on their transistors, draws
1.01 uW over six cycles of its start-up count, which toggles more flip-flops than integration
does, so this share is an upper bound (``power``). The core is 251.7 by 95.5 um (24,075 um2),
and its OTA has a DC gain of at least 105 dB on the extracted layout (``signoff run
signoff/core.toml``). The control logic is 152 cells in a 60.0 by 56.7 um core, routed with no
violation (``flow``).

Curves
------

The plots below are made by ``doc/plots.tcl`` (``make plots``) from the same run.

.. figure:: search_trace.png

   Calibration at tt with the fixed capacitor nominal (``channel``, rerun with its waveforms
   saved). Each step resets the integrator, integrates the 120 fC reference and compares the
   held result with VREF; the trim code changes only in reset.

.. figure:: gain_error.png

   Gain error after calibration at every corner and skew (``channel``). The dashed lines are
   the limits.

.. figure:: inl.png

   Residuals of eight held integrations from 0 to 1.4 V against their best-fit line (``inl``).

.. figure:: noise.png

   Output noise density in integration after the CDS weighting for T = 1 ms, from .noise
   (``noise``). The track-mode noise of ``hold`` adds to the integral.

.. figure:: loop.png

   CTIA loop gain at ff_hot, the corner with the least phase margin, in reset and in
   integration at codes 0 and 31 (``loop``).

.. figure:: frame.png

   Gain of the 2,880 calibrated channels of a frame at tt against their mean (``frame``, model).

.. figure:: ctia_core_layout.png

   The drawn core: the common-centroid array of 30 fixed and 31 trim units in its ring of
   dummies at the left, the OTA and its switches in the middle and the Miller capacitor at the
   right (``make picture``).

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
- Only the core is drawn. The other blocks are simulated from their schematics with estimated
  wire loads.
- The stretch limits (1.5 % gain error and 0.5 mV noise) are missed.
- The gain is trimmed at the level of the calibration step. Because the trim step is about
  2.4 %, the gain after calibration lies within about half a step of 10 mV/pA, and where the
  target falls near a code boundary, mismatch splits a frame between two codes.
