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

RESULTS

Curves
------

PLOTS

Model, frame and logic
----------------------

MODEL

Limitations
-----------

LIMITS
