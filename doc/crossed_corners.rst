Crossed corners
===============

The locked corners pair slow devices with slow passives and fast with fast. The leaf cells were
also run at six crossings that the specification's ranges allow, each with its shortest block
bench, by ``make crossed`` (``signoff sim`` of ``signoff/crossed/betsi_crossed.toml``, schematic
netlists of every cell, the core included, no mismatch). These runs are outside CI. The figures
below come from the last ``make crossed`` run, made before the calibration source gained its
regulated-cascode pin stage, the bias cell its always-on tap and VREF its value of 0.303 V;
``make crossed`` has not been run on those cells yet, so the calibration source's rows below
describe its earlier design. The crossed configuration simulates schematics, so the drawn
cells' extracted netlists have not been run at these corners either.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 8 10 44

   * - Corner
     - Devices
     - VDD
     - Temp.
     - R and C
     - Why
   * - ss_cold_fastrc
     - ss
     - 3.0 V
     - 0 C
     - bcs
     - least headroom with the smallest capacitors
   * - ff_hot_lowv
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - fast, leaky devices at the lowest supply
   * - ff_cold_slowrc
     - ff
     - 3.6 V
     - 0 C
     - wcs
     - fastest devices with the largest capacitors
   * - ss_hot_highv
     - ss
     - 3.6 V
     - 85 C
     - wcs
     - slow devices at the highest supply
   * - fs, sf
     - fs, sf
     - 3.3 V
     - 27 C
     - typical
     - NMOS and PMOS skewed apart

Results
-------

Every cell works at every crossing. The table gives each bench's main figures as the range over
the six corners, with the corner of the worst value.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Figure
     - Range over the six crossings
   * - ``ctia_core_block``
     - feedback capacitance at code 12 (schematic core), output level in reset
     - 81.9 fF (ff_hot_lowv) to 98.6 fF (ss_hot_highv), 1.8 V at every corner
   * - ``cds_block``
     - CDS gain; pedestal and its change over the 1.4 V swing
     - 0.9815 to 0.9874; -7.5 to -10.0 mV, changing by at most 2.3 mV (ff_hot_lowv)
   * - ``colbuf_block``
     - follower gain, least slope over the swing; output range
     - 0.9990 to 0.9991, least 0.9986 (ff_hot_lowv); 0.68 V (ff_hot_lowv) to 2.28 V (ss_cold_fastrc)
   * - ``cal_isrc_block``
     - current at the first trial against settled; settled current
     - 0.004 % (ff_cold_slowrc) to 0.071 % (ff_hot_lowv); 39.999 to 40.003 nA
   * - ``bias_block``
     - PMOS and NMOS unit currents; cascode drain-source voltage
     - 1.02 to 1.04 uA and 1.015 to 1.020 uA; 0.22 V (ff_cold_slowrc) to 0.28 V
   * - ``lvlup_block``
     - delay; static current
     - 0.70 to 1.27 ns (ss_cold_fastrc); 6.5 nA at ff_hot_lowv, under 0.3 nA elsewhere
   * - ``comparator_block``
     - wrong decisions; offset; decision delay
     - 0 at every corner; -0.25 or +0.25 mV (the staircase's resolution); 5.5 ns (ff_cold_slowrc) to 10.3 ns (ff_hot_lowv)

What failed
-----------

One run failed, and it was the bench rather than the cell. ``cal_isrc_block`` at fs stopped with
'timestep too small' at node ``vdd`` 0.18 us into its power-up, while VDD stepped from zero
through 1 Ohm onto 1 nF. The bench now ramps the supply, over 5 us because a 1 us ramp stalled
the same way at ss_cold (a locked corner), and at fs the cell is then within 0.018 % of its
settled current at the first trial. The slowest settling is at ff_hot_lowv, 0.071 %
at the first trial against 0.035 % at ff_hot, still inside the 0.1 % of the ``reference_settled``
row. The largest pedestal change over the swing, 2.3 mV at ff_hot_lowv and ss_cold_fastrc, is
0.16 % of the 1.4 V swing. Nothing else came near a limit, so no crossing was added as a row.
