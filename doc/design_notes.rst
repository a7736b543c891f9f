Design notes
============

Each note is a failure met while the first cut was designed, with its cause and its fix. The
figures come from the schematic runs named in each note, at the typical corner unless stated.

Calibration code too high from the bench reference
--------------------------------------------------

The first ``channel`` run ended at code 17 with the gain 8.3 % low. The calibration step at
code 16 was 1.19 V where 120 fC on 108.7 fF gives 1.10 V. The bench modelled the source
impedance of IREF as 1 GOhm from ``iref`` to ground, and the PMOS diode holds that node at
2.3 V, so the resistor drew 2.3 nA on top of the 40 nA. The reference sink now has 1 TOhm
(2 pA) and the bias source 1 GOhm. ``cal_isrc_block`` gives 40.005 nA into 1.8 V.

Sample pedestal of 60 to 100 mV
-------------------------------

The same run showed ``hold`` 60 mV below ``x`` after the sample switch opened. The switch was a
1 um transmission gate with half-size dummies on 20 fF. The level shifter drives ``sample`` and
``sample_b`` within a nanosecond of each other, so each dummy turns on while the switch still
conducts and draws most of its charge from ``x``; the dummies changed the pedestal by a few mV
only. In a standalone pedestal deck (CDS and two level shifters, not kept), a dummy driven by
a local inverter over-compensated by up to 27 mV at ff and made the pedestal depend on the
level. The fix is a minimum NMOS switch (0.3 x 0.45 um) alone on 40 fF, with the clamp cap
raised to 2.4 pF to keep the CDS gain at 0.98. ``cds_block`` at tt then gives a pedestal of 15
to 26 mV over the swing, and VREF carries an estimate of it at the compare level.

Bus pins in the xschem netlists
-------------------------------

``trim[4:0]`` as one xschem pin is netlisted as ``trim[4],trim[3],...``. ngspice does not
split these names at the commas on a ``.subckt`` line, so every later port shifted by one and
``vss`` of the core became an internal node; the whole OTA sat at 1.8 V with no current. The
trim and trim_b bits are now separate pins (``trim4`` to ``trim0``).

Operating point of the integrating loop
---------------------------------------

The ``loop`` and ``noise`` decks close the integrating CTIA with 100 GOhm only. At ss_cold and
ss_hot, gmin and source stepping failed and ngspice fell back to a transient operating point,
which is not a DC point for a 10 ms time constant: the output sat at 7 mV and the bench failed
on out_op_v. A nodeset at the intended levels did not help; ``itl1=5000`` did. The ``loop``
bench now also fails when any operating point falls back to a transient one.

Unknown clock in d_cosim
------------------------

With ``adc_bridge in_low=0.4 in_high=0.8`` the clock passed through the unknown state on each
rising edge, and Icarus counted 0 to x and x to 1 as two edges, so calibration ended after 89
cycles. The cosimulation wrapper treats an unknown clock as low, and the bench's bridge has one
threshold at VLOGIC / 2.

Noise of ``hold`` under-read at OUT
-----------------------------------

The first ``noise`` deck took the track-mode noise at OUT and found 0.11 mV, where kT/C on
20 fF is 0.45 mV. The buffer's bandwidth into the column line filtered the switch noise that
the sample switch freezes on ``hold``. The deck now takes the track-mode noise at ``hold``
times the buffer's DC gain and adds the buffer's own noise at OUT.

Excitation pulse inside an integration
--------------------------------------

``pretrim`` first read 4.5 % high at code 12 against -0.6 % in ``channel`` at the same code.
Its second excitation pulse started 1 us before the first window closed and added 10 fC. The
pulse now starts after the sample switch opens.

OTA noise against calibration settling
--------------------------------------

With a 1.2 pF Miller cap the CDS-weighted OTA noise was 0.76 mV (``noise`` at tt), too close to
the 1 mV limit at 85 C. A 2 pF cap cut it to 0.62 mV but slowed the integrating loop to a
110 kHz crossover (``loop`` at tt). The calibration step was then still settling when the
sample switch opened: in a shortened copy of the ``channel`` deck at tt (calibration only, not
kept), ``inn`` stood 39 mV off VCM at the end of the 3 us charge and 1.6 mV off at the sample,
so the held step was about 1 % short and every search kept one code too few. The settling goes with
gm1 / Cc and the noise with 1 / Cc, so the pair was widened from 8 to 24 um and the tail raised
from 2 to 4 uA at 2 pF. The crossover in integration is then 235 to 446 kHz (``loop`` at tt)
and the OTA noise through the CDS 0.61 mV (``noise`` at tt); ``power`` at tt rose from 44.2 to
51.0 uW.

Comparator offset in the channel
--------------------------------

The comparator read within 2 mV in its block bench, yet in a shortened copy of the ``channel``
deck at tt (calibration only, not kept) it kept a trial bit with OUT 33 mV above the replica
output, and ``channel`` at tt gave gain errors 2.6 to 3.6 % low. The
StrongARM's input pair is 80 um wide, and its kickback at each strobe lands on OUT, which carries
the 1 pF column line, and on the replica output, which carried nothing. The two inputs then
moved apart during the slow evaluation. A 1 pF MIM on the replica output, a copy of the column
load, makes the two inputs alike again; the block bench now loads OUT with the column line and
strobes once a microsecond, as the channel does.

Phase margin in reset at ff_hot
-------------------------------

The first full sign-off run found 52.8 deg in reset at ff_hot (64.8 deg at ff_cold), after the
tail current had been doubled for settling. The nulling resistor was 44 kOhm, with its zero
near the output pole at tt; at ff_hot the output pole falls and the crossover rises. The
resistor was lengthened to about 65 kOhm (rhigh, 0.5 x 22 um), which gives 66.5 deg at ff_hot
and 80 deg at ff_cold (``loop``). A longer one, 88 kOhm, gave 79 deg at ff_hot but raised the
read noise at ss_hot from 0.75 to 0.98 mV, because the resistor's own noise reaches the output
through the Miller cap.

INL short of the swing at the slow corners
------------------------------------------

The ``inl`` bench held the code at 12 and stepped the photocurrent to 1.42 nA. With the slow
corners' larger capacitors that spanned only 1.28 V, so the measurement refused to give a
figure. The bench now probes the gain with two short integrations and sets the current step so
that the eight points span 1.42 V at every corner.

Run time of the channel bench
-----------------------------

A ``channel`` run took 13.5 minutes at tt (``signoff sim`` of ``channel`` at tt, with three
other simulations sharing the machine), so 23 runs of it alone needed about 180 CPU-minutes.
With ``.option acct`` on the first 20 us of the deck, 31 of 37 seconds went to loading the
device models, at 2,736 time points. The clock's kit buffer was the cause: its internal edges,
two per microsecond, forced short steps on the whole matrix. Feeding the clock source (2 ns
edges, 50 Ohm) straight into the logic's input bridge cut the time points of those 20 us to
960 and the load time by a factor of 2.4, and a 200 ns step limit took off a quarter more. The
whole deck then ran in 3.5 minutes at tt under the same load, and the gain moved by 0.05 %
(scratch copies of the deck at tt, not kept). No analog block sees the clock.

Enable on a clock edge
----------------------

The same comparison moved cal_time from 108.0 to 109.0 us. EN rose at 2.5 us, on a rising
clock edge, and without the buffer's delay the first synchroniser stage missed it by a
nanosecond. The clock now rises at whole microseconds, and EN and INTEGRATE change at the half
microsecond, so no edge of the array controller meets a clock edge.

Sample pedestal that follows the level
--------------------------------------

With the level shifter driving the sample switch directly, its gate fell in about a
nanosecond and half of the channel charge went to ``hold``. The pedestal was 20.7 mV at
``x`` = 1.4 V and 35.0 mV at 0.13 V at ff_cold (scratch copies of ``cds_block`` at every corner,
not kept), a slope of 1 % of the swing that calibration can't see, because it compares one level
while the signal is a difference of two. A local inverter now turns the switch off through a
1 uA bias unit onto about 10 fF, so the gate falls at about 60 V/us. The channel charge then
flows back into ``x``, which carries Ccl, and what reaches ``hold`` is mostly the overlap
feedthrough, which grows with ``x`` while the channel share shrinks with it. A 2.5 um square MIM
on the gate balanced the two: the pedestal is 6.4 to 10.0 mV and changes by at most 1.7 mV over
the swing at every corner (same decks, 1.5, 2.5 and 3.5 um tried).

Operating point of the INL bench
--------------------------------

At ss_cold the ``inl`` deck's operating point in reset failed gmin and source stepping and fell
back to a transient one (``inl`` at ss_cold). ``itl1=5000`` and ``gmin=1e-15``, as in the
``loop`` deck, gave a DC point in an operating-point copy of the deck, but in the whole deck
the fallback came back at tt, ss_cold and ff_cold once the new comparator and calibration
source were in (``signoff run`` of the configuration). The latches and the follower loop of the
calibration source give the operating point more than one solution. Both of the bench's runs
now start from zero, as ``channel`` does, with 10 us of reset before the first integration.

Calibration reference settling during the search
-------------------------------------------------

The mirror gates of ``cal_isrc`` (two 13-device stacks and their cascodes, about 3.5 pF) were
charged by the 40 nA diode alone, so the first trials at ff_hot took up to 4 % more charge
and the search ended at code 24 with cf_skew = -15. The gates are now driven by a PMOS
follower from the diode's drain. Three loads for the follower failed first, each in a scratch
copy of ``cal_isrc_block`` at tt (not kept). Biased from ``vbp``, the follower had no current
before EN, the stack pulled the pin to VDD, and 40 nA needed most of the search to bring it
back (the current was 99.6 % low at the first trial). A fixed 0.5 uA sink from IBIAS slewed the
gate at 0.14 V/us with the same result. An NMOS cascode that isolated the pin left 0.15 pF at
the diode's drain, and the 13-device stack, which acts as an RC line with a 1.3 us time
constant, made the loop ring with -12 deg of margin. The follower's load is now one more
stack unit, diode-connected at the gate node, so it carries 13 times IREF (0.52 uA) and works
from the moment VDD is up, and the pin's own 1 pF is the loop's dominant capacitor (a
crossover near 25 kHz, 65 to 68 deg in a broken-loop copy of the bench). ``cal_isrc_block``
from power-up is within 0.035 % of its settled current at the first trial at every corner.

Comparator kickback read as memory
----------------------------------

The comparator read +1 mV low after -1 mV and after -100 mV at ff_hot, yet no internal node
held the last decision. The strobe kicked both inputs up about 45 mV and the dummies then
kicked them down about 360 mV, and the replica output, which carries a MIM of 0.9 pF at the
fast cap corner, moved 2 mV more than OUT on its fixed 1 pF column line (``comparator_block``
at ff_hot, traced). A PMOS preamplifier, on while the comparator is enabled, now takes the
latch's kickback, so the inputs move about 6 mV together and 0.4 mV apart. The dummies and the
done detector are gone, and every latch node is reset while the strobe is low. The first way
of forcing the output latch low with ``en`` low, a lone PMOS on ``qb``, found the opposite
state at tt and drew 256 uA; a series NMOS gated by ``en`` makes ``qb`` a three-input NAND, so
the two never fight. The block bench needs ``itl1=5000`` for its operating point at ss_cold.

Large inputs read inverted
--------------------------

The first whole run with the preamplified comparator ended the search at code 0 at ff_hot with
the fixed capacitor nominal, a gain error of 49 % (``signoff run`` of the configuration). From
the second trial on, OUT was 214 to 500 mV below the replica output and every decision read it
as above. At the strobe the latch tail rises from vss and kicks both preamplifier outputs
through the latch pair's gate capacitance, and unequally, because the pair's two devices are in
different states when the inputs are far apart. The kick moved one output 242 mV and the other
91 mV, more than the 137 mV that the preamplifier held between them (a traced copy of the
``channel`` deck at ff_hot, not kept). The block bench had only checked 100 mV. The latch pair is
now 4 um wide instead of 20 um, and each preamplifier output carries 100 fF, so the kick stays
well below the swing. The block bench now judges -250 and +500 mV, the widest inputs of a search,
and reads two of its trials wrong with the earlier cell at ff_hot and none with the new one
(``comparator_block`` at ff_hot).

Supply step in the transient benches
------------------------------------

With the new comparator and calibration source, the benches that start from zero stalled with
'timestep too small' early in the run: ``channel`` at tt 0.18 us into a supply step through
1 Ohm onto 1 nF, ``cal_isrc_block`` at the fs crossing, and with the supplies ramped over 5 us,
4 of the 23 ``channel`` runs and 3 of the 15 ``pretrim`` runs near 0.8 us (``signoff run`` of
the configuration in a clean clone). A 1 POhm shunt on every node, a ramp of VLOGIC after VDD
a start from an operating point with EN low, supplies preset at their levels with every other
node at zero, and looser or tighter tolerances each left 2 to 13 of the 39 starts failing, the
failing runs changing with each setting; Gear order 1 did not fail, but tripled the run time
(copies of the 23 ``channel``, 15 ``pretrim`` and one ``power`` deck, 20 us each, not kept).
The benches now start with the supplies, the bias lines and the calibration source's gate and
pin preset near their levels (``.ic``) and every other node at zero, which ran all 39 starts.
The source then settles from near its level rather than from no current, so its power-up from
zero is left to ``cal_isrc_block``, which ramps its supply over 5 us.

Digital clock in the cosimulation
---------------------------------

A clock generated in the digital domain (``d_osc``) would have removed the breakpoints that now
cost most of the ``channel`` time points, but the Icarus cosimulation stopped with 'time
reversal' once the analog solver rejected a step after a clock event (a copy of the ``channel``
deck at tt, not kept). The clock stays an analog signal into the input bridge.

Clock edges as breakpoints
--------------------------

With the pulse clock, each edge's two corners were breakpoints, after each of which ngspice
cut the step to a tenth and doubled it from 0.16 ns: 16 time points a half cycle, 70 % of the
17,900 points of a ``channel`` run at tt, and 59,600 Newton iterations (copies of the deck at tt
with ``.option acct``, not kept). The clock is now a smooth wave (tanh of a sine, about 6 ns
edges) through the same 50 Ohm, which sets no breakpoints, and a separate source with a corner
1 ns after each rising crossing gives the bridge a time point there. A run then takes 7,960
points and 40,200 iterations, the calibration time is unchanged and the gain moves by 0.02 %.
What remains is about 85 points at each of the 69 switching events of the logic, and the
device models take 85 % of the time. A relative tolerance of 2e-4 cut the iterations by a
further 13 %, but a whole run then stalled with 'timestep too small' at 0.2 ns (ff_hot, -15)
and at 88 us (a mismatch sample at tt), so it stays at 1e-4. Feeding EN and INTEGRATE
straight into the input bridge as well, without their kit buffers, made the run at ff_hot, -15
stall at 0.2 ns at either tolerance; with the buffers back on those two inputs it ran (a copy of
that deck, 5 us). A 1 us step limit in ``inl`` took 16 % off its time and moved the INL at
ff_cold from 0.112 to 0.104 %; it was not kept. The kit buffers on the logic's
outputs, a sixth of the channel's devices, stayed then; they were taken out later for the CPU
budget (CPU time of a sign-off run, below).

Fixed capacitor from the extracted unit
---------------------------------------

The drawn array first extracted 86.0 fF for 35 fixed units at tt, where the schematic gives
74.6 fF, and its bit steps were 2.57 fF a unit (``ctia_core_caps`` on the extracted core). Each
unit's TopMetal1 strip coupled about 0.3 fF to its own bottom plate, where the bottom plate
extends beyond the top plate. TopMetal1 can't shrink below 1.64 um (TM1.a) on a 1.14 um MIM
(MIM.d), so the floor is near 0.14 fF a unit. The strips gave way to a TopVia2 on each unit's
TopMetal1 pad and one TopMetal2 strip for each row, which leaves about 0.22 fF a unit. That
wiring is matched, so it is counted as part of the unit (2.39 fF at tt), and the fixed part is
now 30 units. The extracted fixed capacitor is 71.2 fF and code 12 gives 99.9 fF at tt. The
search ends at code 3 at cap wcs with +15 % skew and at code 19 at cap bcs with -15 %
(``channel`` at ss_cold, ss_hot, ff_cold and ff_hot), so both ends keep a margin.

Layout rules met in the core
----------------------------

A 1.14 um square MIM has 1.2996 um2, under the 1.30 um2 minimum (MIM.f), so the unit is drawn
1.14 x 1.15 um in the layout and the schematic. HV devices with a gate contact on one side
failed pSD.i and pSD.j, so their gates are contacted at both ends. The generator's gate-via pad
on the 0.5 um PMOS switches broke M2.b against the source and drain Metal2, so the script draws
those vias itself. Magic draws the rhigh body as PolyRes alone, so EXTBlock and nSD must cover
the PolyRes and the poly heads (``layout/rhigh_marks.py``). A 1.9 um TopVia2 pad between the
strips left a TopMetal1 notch (TM1.b). The gain bench of the core fell back to a transient
operating point while ``vbn`` floated, so a 1 MOhm bench resistor holds it.

Floorplan of the core
---------------------

The first drawing placed every device in one NMOS row and one PMOS row along a 30-track
channel, with the Miller MIM beyond the rows, and was 251.7 by 95.5 um (24,075 um2). The
array, its trunks, the inn drop and the channel next to the array are unchanged. The devices
now stand in three strips beside the array. Strip 1 keeps the channel that the array feeds,
with the input pair, the reset switches, the mirror and bits 4 to 2. Strips 2 and 3 stand above
the input pair on channels of their own with bits 1 and 0, the second stage, the tail and the
nulling resistor, which lies on its side. Metal4 risers at the right join the nets that more
than one channel carries, and the Miller MIM lies over the upper strips. The cell is 137.5 by
75.5 um (10,369 um2, ``signoff run signoff/core.toml``), as tall as the array.

Magic couples every wire within 8 um (its side halo), so each change near ``inn`` shows in the
extracted netlist. Keep these in place if you move devices (figures from ``ctia_core_caps`` at
tt on the extracted core of intermediate drawings, not kept):

- The upper strips start right of the input device whose gates are ``inn``. With their rows
  over it, ``inn`` gained about 0.015 fF in all to ``nz``, ``out``, ``tb1``, ``trim_b1`` and
  ``vcm``.
- The mirror stays next to the NMOS reset switch. Without it, the switch's ``inn`` stub gained
  0.021 fF to ``vss``.
- One tail device stays next to the PMOS reset switch. With a trim switch there, ``inn`` gained
  0.4 aF to ``out``.
- The ``tb`` risers lie between supply risers. A ``vbp`` riser beside the ``tb0`` riser coupled
  5.4 fF to it and moved the bit 0 step by 1.5 aF.

With these, every capacitance from ``inn`` to another net in the extracted netlist is the same
as in the first drawing. On both drawings ``ctia_core_caps`` (tt, extracted) gives bit steps of
2.4476, 4.8998, 9.5541, 19.095 and 37.963 fF, and a fixed capacitor of 71.199 fF before and
71.197 fF now. The OTA's DC gain moved by less than 0.01 dB at all five corners (``signoff run
signoff/core.toml``, extracted).

Operating points with the calibration source
--------------------------------------------

The calibration source's follower loop also has a state with no current, and once the source
sat on ``inn`` in the ``loop`` and ``noise`` decks their operating points failed: ``loop`` in
integration at ss_cold and ss_hot, and ``noise`` at tt, where the transient fallback left the
CTIA output at 7 mV (``signoff run`` of the configuration). Nodesets near the working levels did
not help. A 1 POhm shunt on every node (2 fA from ``inn``) let gmin stepping find the working
state in ``loop``; in ``noise`` it did not, so that deck leaves the source out and keeps the
shunt, without which its operating point failed at ss_cold. With the Miller
fault planted, ``loop``'s operating point in integration still failed at ss_cold with 100 GOhm
from the CTIA output to ``inn``; 1 GOhm, whose zero lies two decades below the crossover,
converges with and without the fault and moves the margin in integration by under 1 deg
(``loop`` at ss_cold and ff_hot, and a copy of the faulted deck at ss_cold).

Model gain against the transistors
----------------------------------

The first fit of the model calibrated to the same code as the transistors at tt (11) and gave
a gain 0.82 % above theirs, near the 1 % of ``model_match``. A trace of the ``channel`` deck at
tt (a copy saving ``x``, ``hold`` and ``inn``, not kept) showed three causes. The CDS followed
the CTIA output with 0.978 in the channel and 0.982 in ``cds_block``, which left out the 5 fF
and 3 fF wire loads on ``x`` and ``hold`` that the top level estimates; the block bench now
carries them. The sample pedestal at ``x`` near 0.3 V was -4 mV in the channel and -8 mV in
``cds_block``, while both gave -9 mV at 1.5 V: driven by the core rather than by a 5 kOhm source,
``x`` takes the switch's charge differently. And ``inn`` sat 0.7 mV higher while the output
ramped (the Miller capacitor's current at 10 mV/us), a charge that misses the feedback
capacitor but is mostly in place before the clamp opens (0.07 % of gain in the model).

The model's CDS is therefore fitted from ``benches/model/cds_in_loop.sp``, where the extracted
core drives the CDS through a calibration step at five charges: its gain, the pedestal as a
parabola in ``x`` - VCLAMP, and the clamp switch's own pedestal (``x`` starts 3.6 mV above
VCLAMP at tt). The same run scales the array to the capacitance that the 120 fC step sees at
code 12 (0.9996 of the small-signal value at tt), and ``ctia_core_block`` gives the OTA's input
per output ramp rate. With the parabola alone, the model still ended at code 8 at ss_cold where
the transistors ended at 7 (2.5 % apart): at code 8 the held step lay 2.6 mV below VREF in the
model and above it on transistors. The clamp pedestal closed that gap, and the model then matched
the transistors' codes and gains to 0.09 % at tt, 0.08 % at ss_cold and 0.15 % at ff_hot
(``model`` at each corner). At tt and ss_cold the held step at the deciding trial lies within a
millivolt of VREF, so the clamp and sample pedestals at the compare level decide the code. That
is the likely cause of the slow corners' rounding sitting about 1.7 % above tt's, which the
earlier traces of pedestal, follower and comparator had not explained.

Comparator offsets for the frame
--------------------------------

A transient staircase of 12 comparators, each with its own column follower, on one bias cell
found no operating point and took minutes, and 16 comparators in one operating-point deck
needed minutes of gmin stepping (``frame`` at tt). Each comparator is now one deck, with its
own bias cell and a seed of its own, and its offset is read at the preamplifier, where its
outputs cross with ``hold`` 2 mV either side of VREF. The latch pair's offset, divided by the
preamplifier's gain of about 7.4, is left out: 4 um by 1 um PMOS devices give about 2.3 mV at
the latch, so about 0.3 mV at ``hold``, against 1.4 mV measured.

Logic on transistors in the power bench
---------------------------------------

The routed netlist of the control logic (152 cells, about 1,500 devices) on the kit's stdcell
transistors, clocked as in ``power`` with its outputs loaded by 5 fF each, was run alone
(scratch decks, not kept). With reltol 1e-4 and the fixture's 1 Ohm supply it ran 12 us in
251 s at 110 time points a microsecond and then stopped with 'timestep too small' at a clock
edge; with reltol 1e-3 it stopped at 5 us, and with an ideal supply at 10.5 us. A 1 TOhm
shunt on every node stopped it at 2.5 us and 10 ns clock edges at 3.5 us. With the
trapezoidal method it ran the first 20 us, in which the logic drew 0.98 uA from VLOGIC
(1.2 uW while the start-up counter runs), but at 13.5 CPU-seconds a microsecond the 240 us
sequence of ``power`` would take about 54 CPU-minutes, half the run's budget. The logic's
supply current was therefore left out of ``power_uw`` at first.

The logic now runs on transistors in a deck of its own (``power_logic.sp``, run by
``benches/power.tcl`` after the channel deck). Yosys synthesises ``rtl/betsi_ctrl.sv`` onto the
kit's cells (115 cells, 32 flip-flops; no clock tree, which the routed netlist adds), and
``benches/gates_to_spice.tcl`` writes them as a subcircuit of the kit's stdcell netlists. With
the smooth clock of the channel deck this deck also stopped within 3 us ('trouble with node
clk', at every method and tolerance tried); with a pulse clock of 2 ns edges it ran with the
project's Gear method and tolerance, 12 us in about 150 CPU-seconds (scratch copies at tt, not
kept). Through 50 Ohm straight onto the 32 clock pins it then stopped at a clock edge at 7.5 us
in the bench at the default ``chgtol`` (clean-clone run on e675ff6), and a copy with an ideal
clock source stopped at 10 us at 2e-14 C; through one sg13g2_buf_8, as a clock tree would drive
the pins, it ran at both settings, with 1.011 and 1.015 uW, and through 50 Ohm the trapezoidal
method ran, with 1.018 uW (copies of the bench's deck at tt, not kept). Reaching integration
takes 130 cycles, about half an hour of CPU, so the deck measures the draw over six cycles of
the start-up count instead, which toggles the tick register every cycle where integration
toggles only the clock's own load: an upper bound for the draw during integration. ``power_uw``
is the channel's two supplies plus that draw (the figures are in the datasheet). In the first
copies, with the clock through 50 Ohm, the trapezoidal method and reltol 1e-3 gave 0.74 uA
against 0.86 uA with Gear at 1e-4 over the same window, so the logic's figure is good to about
15 %, under 0.2 uW.

CPU time of a sign-off run
--------------------------

A whole sign-off run took 161 CPU-minutes (clean-clone ``.ci/run`` on ab88ac3), over its 100.
By run folder, ``channel`` took 73 minutes of ngspice time (23 runs of about 190 s each, eight
at a time), the model's five channel runs 13, ``pretrim`` 8, and ``loop`` about 9, which the
Miller fault runs again. What was found, and what was done:

- Operating points in ``loop``, ``noise`` and the model's comparator decks ran with
  ``itl1=5000``: each point first spent up to 5,000 Newton iterations that failed, and only
  then did gmin stepping find it. ``loop`` at tt took 75 s for its 12 points. With
  ``itl1=300`` it took 17 s, and ``loop`` and ``noise`` gave the same figures to the last
  printed digit at all five corners (``signoff sim`` of both benches, every corner).
- The 13 kit buffers between the logic's output bridges and the level shifters were 52 of the
  327 transistors of a ``channel`` run and cost a fifth of its time (the first 56 us of the
  deck at tt, with ``.option acct``). The bridges' 1 ns ramps now drive the level shifters'
  1.2 V inputs, and the sequencer's held levels are ideal sources, its switch lines 1 kOhm.
  The level shifters make the 3.3 V edges as before.
- About 85 time points went to each switching event of the logic, limited by the truncation
  error of charge, whose absolute floor ``chgtol`` is 1e-14 C by default. A whole run at tt,
  cf_skew 0, took 40,900 Newton iterations with the buffers, 37,900 without them and 33,600
  without them at 2e-14 C (``.option acct``), and its gain error moved from -0.380 % to
  -0.337 % and -0.404 %. With 3e-14 C and 4e-14 C the tt mismatch samples 6 and 2 stopped
  with 'timestep too small' at the comparator's decision (88.009 and 70.008 us), and more
  Newton iterations a point (``itl4`` 20 to 100) did not help; with 2e-14 C both ran
  (whole-deck copies of the two samples, not kept), and so did every run of ``channel``
  (``signoff sim`` of ``channel``, all corners and samples: 40 CPU-minutes against 73, every
  code as before, worst gain error 2.19 % at ss_cold against 2.19 %, worst mismatch sample
  2.03 % against 2.06 %).
- Set for every bench, 2e-14 C failed a clean-clone run (bf535ca, 105 CPU-minutes): the
  model's CDS run read the sample pedestal up to 0.6 mV away from its value at 1e-14 C, which
  moved the model's last decision at tt to code 10 against the transistors' 11 (error 2.47 %),
  and ``cal_isrc_block`` at tt stopped at 0.74 us. The INL figures moved by up to 0.01 %. So
  2e-14 C is set only where the logic switches at 1 MHz, in the decks that include the logic
  (``channel``, ``power`` and the model's whole-channel run), whose figures span a volt; the
  block runs, ``inl`` and ``pretrim`` keep the default. ``pretrim`` takes the channel deck's
  400 ns step limit instead of 200 ns: with the buffers gone as well, its gain errors at tt
  moved by 0.02 to 0.05 % and each run took about 17 CPU-seconds, against 33 s of ngspice
  time each in the run on ab88ac3.
- The comparator decks of the model's block runs, 17 at each corner in ``frame``, each found
  two operating points, hold 2 mV either side of VREF. A two-point DC sweep, whose second
  point starts from the first, took 1.0 s against 2.2 s a deck, and ``frame`` at ss_cold gave
  the same comparator sigma (1.839 mV) and spread (1.1775 %) as the run on 52285fd
  (``signoff sim`` of ``frame`` at ss_cold).
- ``inl`` with a 400 ns step limit took 79 s against 89 s at ff_cold and moved the INL from
  0.110 % to 0.114 %; it keeps 200 ns.

After these, a clean-clone ``.ci/run`` (52285fd, 8 cores, both configurations at SIGNOFF
PASS) took 19.6 minutes and 115.0 CPU-minutes, 113.8 of them user time, against 161; the
logic's own deck in ``power`` is 2.6 of them. By ngspice's own times in that run, the 23
``channel`` runs took 45.7 minutes (100 to 135 s each), the model's five whole-channel runs
about 9, ``pretrim`` 5.9; the frame bench and its rerun under the mirror fault take about 9
minutes each (per corner: block runs 32 s, 40 mirrors 21 s, 16 comparators 25 s, the model's
frame 27 s), ``inl`` about 8 and ``comparator_block`` about 5. What is left is the rows' own
work: the 23 channel runs are the specification's corners, skews and mismatch samples, and
each spends most of its time at the logic's 40 switching events of the search. The run stays
over its 100 CPU-minutes by about 15 %, and the item stands on the pending list. The next
clean-clone run (8f3773c, with the comparator decks' DC sweep) gave the same figures in 19.8
minutes and 118.6 CPU-minutes: the same work varies by a few minutes from run to run, more
than the sweep saved.

Two ways to cut the clock's cost were tried on the first 56 us of the deck at tt and dropped. A
clock from ``d_osc`` or from ``d_source`` in the digital domain stopped the Icarus cosimulation
('XSPICE time is behind vtime') once the analog solver rejected a step after a clock event,
and a clock from the analog ``square`` model, whose corners are temporary breakpoints, took
more time points than the smooth wave.

Where the rest of the time goes
-------------------------------

CPU time on these machines is not a stable measure of work. On one 8-core machine, a
clean-clone ``.ci/run`` of the unchanged tree (e5de68f) took 85.8 CPU-minutes when it ran
alone, and a copy of the ``channel`` deck at tt took 71 CPU-seconds. Forty minutes later the
same deck took 142 s alone on the same machine, and a whole run of the changed tree (945b288),
which does less work, took 111.9 CPU-minutes. Two clean-clone runs started together on that
machine, the unchanged tree beside the changed one, took 136.0 and 133.8 CPU-minutes. Later
still the deck took 91 s, and a run of e807a1a, which differs from 945b288 by one input check
in ``frame.tcl``, 124.8 CPU-minutes. The
same tree also took 119.6 CPU-minutes on the machine of the runs above and 67.7 on a third. A
cut is therefore judged by two runs started together, the unchanged tree beside the changed
one, and by the figures, which must not move.

A second run of the unchanged tree (``make test`` in the same clone), with every simulator call
timed by a wrapper that runs ngspice, vvp, iverilog, yosys, openroad, magic, netgen, klayout
and xschem under ``/usr/bin/time``, gave these CPU-seconds by bench, 4,746 of the run's 4,906:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-seconds
     - What takes it
   * - ``channel``
     - 2,064
     - 23 runs of the whole channel, about 90 s each
   * - ``model``
     - 568
     - five whole-channel runs, 89 s each; block runs
   * - ``frame``
     - 372 and 329
     - the bench and its rerun under the mirror fault: block runs (``cds_in_loop`` 18 s a
       corner), 40 mirrors (18 s), 16 comparators (7 s), the frame in Icarus (18.5 s)
   * - ``inl``
     - 476
     - 95 s a corner
   * - ``comparator_block``
     - 263
     - 53 s a corner, about 300 time points a trial
   * - ``pretrim``
     - 241
     - 15 runs of 16 s
   * - ``power``
     - 210
     - the channel deck (88 s) and the logic on transistors (121 s)
   * - ``loop``
     - 78 and 80
     - the bench and its rerun under the Miller fault

The 29 whole-channel runs (``channel``, the model's five and the one in ``power``) are 2,600
of those seconds. With ``.option acct``, the run at tt spends 83 % of its time loading the
matrix: 33,600 Newton iterations of 1.7 ms over about 275 PSP devices. Of its 6,745 time
points, 4,000 fall in the search, about 70 at each switching of a level shifter. A lone
``lvlup`` takes 70 time points at 10 to 30 ps for its 2 ns flip, whether its input ramps in
0.1 ns or in 10 ns, so the cost is the level shifters' own edges at the kit's tolerances. What
was tried on that run, and why each was dropped:

- ``trtol`` has no effect in a deck with XSPICE devices, where ngspice uses ``xtrtol``.
  ``xtrtol`` 10, 14 and 20 took 6, 13 and 18 % fewer iterations and moved the gain by 0.06 to
  0.08 %, and at 14 and 20 one and three of the 23 ``channel`` runs stopped with 'timestep
  too small' at a comparator decision (``signoff sim`` of ``channel``, all corners and
  samples). ``xtrtol`` 3.5 took 22 % more iterations and moved the gain by 0.03 %, so the
  gain's own numerical uncertainty is about 0.05 %.
- Clock ticks only in the cycles where the logic's outputs can change (an explicit PWL in a
  copy of the deck) took 4 % fewer iterations and moved the gain by 0.05 %.
- KLU was 4 % faster in ``channel``, 5 to 6 % in ``inl`` and ``pretrim`` and 11 % slower in
  ``comparator_block``, and it moved ``inl``'s held values by up to 5 mV and the gain of
  ``pretrim`` by 0.04 %. ``bypass=1`` changed neither the iterations nor the time.
- ``inl`` at a 400 ns step took 386 CPU-seconds against 476 in the timed run, but its figure moved from 0.029 to 0.044 % at
  tt and from 0.080 to 0.069 % at ff_hot.
- ``cds_in_loop``'s five transients as one run gave the same figures to a few microvolts in
  the same time, because every step then adds three closing events. Seeding its operating
  points from a first run saved 0.6 s of 14.
- The 40 mirrors as a transient from preset gates were not settled after 20 us and took
  longer than the operating point.

Kept, with every figure of the run unchanged to the last printed digit:

- The 40-mirror deck of ``frame`` took 18 s at each corner for its operating point, by gmin
  stepping. One nominal mirror's operating point (0.7 s) now seeds every copy as a nodeset,
  and the mismatch deck converges in 12 Newton steps, 8 s in all, with the same currents.
- ``comparator_block`` allowed 5,000 Newton iterations for its operating points, which spent
  3 s at ss_cold on attempts that failed before gmin stepping; 300 now.
- ``power_logic.sp`` raises EN before the first clock edge instead of at 2.5 us, so the same six
  cycles of the start-up count end 2 us sooner; ``power_logic_uw`` is 1.011 uW either way.

Together these cut the run by 1.6 % (the pair of runs started together: 133.8 against 136.0
CPU-minutes), and every row's figure stayed as it was. What remains is the rows' own work: the
23 ``channel`` runs are the specification's corners, skews and mismatch samples, the model
and ``power`` need one whole channel each at their corners, and each whole-channel run spends
most of its time on the level shifters' edges. A whole run stays near or over its 100
CPU-minutes, depending on the machine's state, and the item stays on the pending list.

Calibration source and the reference pin's capacitance
------------------------------------------------------

The first calibration source drove its mirror gates with a follower from the reference drain,
which was the ``iref`` pin itself. The pin was therefore the follower loop's dominant pole
(its capacitance over the mirror's 0.28 uS), and the loop worked only near the bench's 1 pF.
With 3 pF on the pin the first trial took 49.1 nA at tt, 22.8 % high, and with 0.2 pF the
current rang through the whole search. A pad, a probe or a reference line shared by a column
is 2 to 10 pF.

The pin now sits at the source of an NMOS common-gate device (MCG) whose gate is driven by a
regulating amplifier (MA, gate on the pin) loaded by a stack of two NMOS diodes, so the loop
gain is the ratio gm(MA) / (gm(diode) / 2), 3.4 to 3.8 over the corners. The pin settles with
C_pin / (4.5 gm(MCG)), and at DC the stack carries exactly IREF whatever the regulator does. A
plain common-gate input would have settled 10 pF in 6.5 to 7.7 us a time constant, and a
high-gain regulator compensated for 10 pF would have crossed near 12 kHz. The reference drain
``d`` carries a 1 pF MIM, which is now the follower loop's dominant pole. The pin stage runs
from ``ibias_on``, a tap of IBIAS ahead of the bias cell's enable (0.28 uA), mirrored twice
into the regulator, so it is biased whenever VDD is up. The pin then sits one VGS above ground,
0.49 to 0.66 V (``cal_isrc_block``). This changes the architecture: ``bias`` and ``cal_isrc``
gain the port ``ibias_on``, the pin stage draws about 0.8 uA whether or not EN is high, and the
interface gives the pin's voltage and the capacitance that it takes (0.2 to 10 pF).

Three failures were met on the way, each in ``cal_isrc_block``:

- Without a start-up path, 10 pF from power-up left the first trial 1.35 % high at ss_cold
  and 1.29 % at ss_hot. The pin could charge only through the stack, at most about 0.5 uA,
  because ``g`` cannot fall below ``d`` plus the follower's VSG while ``d`` sits at the pin. A
  small NMOS (MU, gate on the regulator's output ``c``) now pulls ``g`` down and feeds the pin
  from the follower's load while ``d`` is low; it is off in use (c - d at most 0.25 V).
- The first diode stack (1.5 times the width ratio) gave a loop gain of 2.87 at ss_hot, under
  the 3 that 10 pF needs; at 1.25 times the gain is 3.4 to 3.8, for 4 to 5 deg of the pin
  loop's margin at 0.2 pF.
- ngspice stalled on ``vdd`` in the first microsecond of the block bench's supply ramp when the
  full IBIAS flowed from zero supply, which lifted the diode node above the supply. IBIAS now
  rises with VDD in that bench, and the bench resolves currents at 0.1 pA (abstol).

With the source started from zero, ``channel`` then stopped with 'timestep too small' (cause
unrecorded) 0.1 to 0.3 us into 3 of its 23 runs of the first clean-clone sign-off run of the new
source (9cb9e26), ``pretrim`` in 2 of its 15 and ``inl`` in 1 of its 5. Decks of the first 6 us
of each channel run reproduced every stop and found more among the mismatch samples (5 to 8 of
23, depending on the start). At every stop the middle nodes of the two 4 x 10 um stacks (rs7
and os7, or their neighbours) were accelerating at the last accepted point: started at zero
under a supply that is already up, each stack charges one device at a time from the top, and a
node whose devices are cut off holds only a few fF of junction and overlap, against about
120 fF once the channel below it has formed (``cal_isrc`` at tt, from an AC injection into
rs7). What did not help, on the 23 starts or on the three that stopped at sign-off: another
chgtol (1e-14, 1.5e-14, 3e-14, 1e-13), xtrtol (3, 5), KLU, reltol, vntol, trapezoidal
integration, a dense set of
breakpoints, IREF ramped over 1 us, the supplies ramped over 1, 2.5 or 5 us, no start-up
device, or the MIM as an ideal capacitor or split in two; backward Euler ran through but took
2.8 times the CPU time. The source's first design stopped in 4 of the same starts once its gate
and pin were no longer preset. Starting the stacks' inner nodes at VDD ran through, but with the
gate and ``d`` at zero the charged stacks dumped into ``d``, which then slewed back at IREF over
1 pF (40 mV/us) and was still 0.5 V high at the first trial: codes 15 and 8 where 20 and 6 were
due (the clean-clone run of that start, fadaa73, was stopped once its channel runs had shown
this).

The stacks' inner nodes now carry their estimated strap wiring, 5 fF each, which the first
schematic left out: the straps of the interleaved stacks run beside the gate line, and an
extraction of the drawn cell will replace the estimate. It is 4 % of the node once the stack
conducts. With it no start stopped in the 23 channel starts, nor with chgtol at 1e-14 or
3e-14 or xtrtol at 5 (69 more), nor in the 20 starts of ``pretrim`` and ``inl``; 2 and 3 fF
still stopped 8 and 4 of 23. The pin loop's margin is unchanged and the follower loop's rose by
0.4 to 0.6 deg (``cal_isrc_loops`` at each corner). The MIM on ``d`` stays on ground: to VDD
it let ``d`` rise with the supply ramp of ``cal_isrc_block``, and from power-up with 0.2 pF the
first trial was 73 % off at ss_cold.

Summing-node leakage read as 3 pA
---------------------------------

A DC bench of the core alone read 2.94 pA sourced into ``inn`` at tt and 3.17 pA at ss_hot,
flat over the output and nearly flat over temperature, where the first cut had read -0.18 pA.
No current flows. Each of the 61 MIM units on ``inn`` has a 55 mOhm series resistor in the
kit's model, about 1.1 kS in all on the node, and with ``inn`` at 1.8 V the rounding of those
terms moves the probe's current in steps of about 0.1 pA. A deck with the kit's units alone
read 0, 0.11, 0.51 and 2.71 pA for 2, 10, 30 and 61 units, and with the series resistor at
1 Ohm the core read -0.055 pA. The first cut's single array instance had one resistor, hence
its smaller error. The leakage bench (``ctia_core_leak``) therefore puts its ground at VCM, so
``inn`` sits at 0 V. The real leakage is the reset PMOS's drain junction, a p+ diffusion on
``inn`` in an n-well at VDD, plus its gate-induced leakage at the fast corners (gate parked at
3.6 V): 0.23 pA at ff_hot and 0.11 pA at ss_hot, a few fA at the cold corners, and nothing from
the input pair, whose gate current the kit's model does not include. A reset PMOS half as wide
would halve it, for twice the PMOS share of the switch's resistance; at a quarter of the
photodiode's dark current at 85 C it is left as it is.

Trim step of 2 fF
-----------------

The specification's array has a 2 fF step. The array's unit is the kit's smallest MIM, 1.14 um
on a side, which is 2.15 fF in the kit's model before any wiring and 2.45 fF with its drawn
wiring (``ctia_core_caps``, extracted, tt), so no single unit gives 2 fF. What was tried, in a
deck with the kit's model at its three capacitor corners (not kept):

- Two MIMs in series for each unit. Two 1.6 um squares give 2.05 fF at typical (1.86 and 2.24 fF
  at the capacitor corners), and two of about 1.45 um would give 2.0 fF with the present
  wiring. Each unit then has a node between its two MIMs with no DC path, whose charge is set in
  fabrication and which ngspice can only hold with a shunt, and the node's own capacitance to
  the grounded shield (the lower MIM's plate and its via, a few tenths of a fF) changes the
  unit by several percent at each corner. The trim array would hold 62 MIMs in place of 31,
  each over twice the area of today's unit, and its common-centroid placement would have to be
  drawn again.
- A unit of a smaller MIM is below the kit's minimum side, and a unit whose wiring is part of
  its value adds to the 2.15 fF instead of taking from it.

The array therefore keeps its 2.45 fF step, five bits of 2.45, 4.90, 9.55, 19.10 and
37.96 fF (73.96 fF in all), beside a fixed 71.2 fF (30 units), so code 12 gives 99.9 fF at tt
(``ctia_core_caps``, extracted). The larger step widens the rounding from +-1.03 % of the gain
to +-1.26 % at tt, +-1.36 % at the slow capacitor corner and +-1.16 % at the fast one, where the
step scales with the MIM and the target capacitance does not. With the search centred
(Search centred in the dark, below) that leaves 0.14 to 0.34 % of the 1.5 % stretch limit for
every other systematic term. The searches end on codes 3 to 4 at the slow corners with +15 %
and 19 to 20 at the fast corners with -15 % (``channel``), so the array keeps three codes in
hand at its low end and eleven at its high end.

Search centred in the dark
--------------------------

VREF had been centred on the codes that ``channel`` gave at tt with the three skews, under the
50 pA of light that the search then saw. At ss_cold with the fixed capacitor nominal the search
ended on code 7 at +2.19 %, where code 8 gives about -0.4 %, and 14 of the 15 corner and skew
points read positive. In the dark, the normal case at enable, every trial takes 0.5 fC less of
the 120 fC reference, so the same VREF reads 0.42 % higher.

The search keeps a bit while the held trial step is larger than VCLAMP - VREF, so it ends on the
largest code whose feedback capacitance lies below a threshold, and it rounds to the nearest
code when that threshold lies half a step above the capacitance that gives 10 mV/pA in
integration. The table gives the threshold's place at each corner and the terms that set it,
from the model's equations (Real-number model, Equations) with the parameters that the model
bench measured in the clean-clone run of 26262dc, at VREF = 0.303 V, in the dark and with the
fixed capacitor nominal. Each term is the threshold's move when that term alone is taken out; it
was computed by a short script that was not kept.

.. list-table:: Threshold above the ideal feedback capacitance, % of it
   :header-rows: 1

   * - Corner
     - Threshold
     - Half step
     - Sample pedestal
     - Clamp pedestal
     - OTA input in integration
     - VREF and the rest
   * - tt
     - 1.26
     - 1.26
     - 0.78
     - -0.31
     - 0.45
     - 0.34
   * - ss_cold
     - 1.13
     - 1.36
     - 0.59
     - -0.27
     - 0.47
     - 0.34
   * - ss_hot
     - 1.20
     - 1.37
     - 0.61
     - -0.35
     - 0.58
     - 0.36
   * - ff_cold
     - 1.31
     - 1.16
     - 0.88
     - -0.27
     - 0.37
     - 0.34
   * - ff_hot
     - 1.29
     - 1.16
     - 0.90
     - -0.42
     - 0.45
     - 0.36

The sample pedestal's share is its value at the compare level less its change over the
integration's swing, and the OTA term is the input that the OTA needs while an integration's
ramp lasts, which the settled calibration step does not see. Light during calibration would add
0.42 % for 50 pA at every corner. No single term separates the slow and fast corners: the terms
move by 0.3 % at most between corners and partly cancel, and the half step moves by 0.2 %,
because the step is a MIM unit that follows the capacitor corner while the target does not. So
the threshold sits 0.17 to 0.23 % of the capacitance below its centre at the slow corners and
0.13 to 0.15 % above it at the fast ones when it is centred at tt, a sixth of a step either way.
What put ss_cold on the far code was VREF centred on the codes that tt happened to give, under
light: the ideal code there was 7.7. The model also skewed the fixed capacitor by its own
corner's value, 8 % more than the benches' fixed 71.2 fF at the slow corners, so it could not
place VREF for the skewed points; it now skews as the benches do.

The attempts, each in the dark:

1. VREF 0.303 V, the middle of the range that the model then gave (``signoff sim`` of
   ``channel`` at the five corners and three skews on the tree before 9cb9e26). 14 of the 15
   points were within 1.5 %; ss_hot with +15 % ended on code 3 at +1.82 %, where code 4 gives
   -0.65 %.
2. VREF 0.307 V, the middle of the range that the corrected model gave (0.304 to 0.311 V, from
   ``model/vref_window.tcl``). In the clean-clone run of 26262dc every point was within 1.5 %
   (worst -1.25 % at ff_hot, nominal), and ``gain_error_stretch`` was met, but ``model_match``
   failed at ff_hot: the transistors ended on code 15 and the model on 14, 2.28 % apart.
3. VREF 0.305 V (``signoff sim`` of ``channel`` at the points that had moved). ss_hot and
   ss_cold with +15 % ended on code 4 (-0.65 and -0.63 %), but ff_cold, nominal, ended on code
   15 on transistors where the model ends on 14, so ``model_match`` would fail there.

On transistors the fast corners' nominal points change code about 2.5 mV of VREF lower than in
the model (near 0.304 V at ff_cold and 0.306 V at ff_hot, against 0.3065 and 0.3085 V), so the
model misses a term of about 0.2 % of the capacitance at the fast corners, and the gap between
the slow corners' skewed points and the fast corners' nominal ones is narrower on transistors
than the model's 0.304 to 0.311 V. VREF is therefore 0.303 V, where the model and the
transistors agree at every corner (``model_match``, a locked row), and the stretch limit is
missed at one point of fifteen (ss_hot, +15 %). What remains is the fast corners' missing model
term, and the half step's move with the capacitor corner, which a half-unit capacitor parked
during the search and switched in for integration would follow exactly.

Comparator offset fit at the old VREF
-------------------------------------

After VREF moved, the ``model`` bench missed at ff_cold and ff_hot by about 2.4 %, with the model
one code from the transistors (``signoff sim`` of ``model`` at each corner). The fit's comparator
deck swept ``hold`` from 0.291 to 0.295 V, around the old VREF of 0.293 V, so the preamplifier
offset came out as the 10 mV between the two VREFs. The deck now sweeps VREF - 2 mV to VREF +
2 mV from the fixture's value, and the offset is again tens of uV.

Operating points after the bias tap
-----------------------------------

With the bias cell's always-on tap, two decks that close a loop or a latch by their operating
point failed it at ss_cold. ``noise`` fell back to a transient operating point with the CTIA
output at 7 mV, and its post refused the run (clean-clone run of 9cb9e26); nodesets of the bias
lines near their levels found the point again, with the noise within 0.1 uV of the bias cell
without its tap. ``comparator_block`` failed its operating point at ss_cold once VREF was
0.303 V (clean-clone run of 89e2c86), where 300 Newton iterations had been enough at 0.293 and
0.307 V; nodesets did not help, and the 5000 iterations that the bench had before the last cut
of its CPU time find it at every corner.


Drawn leaf cells
----------------

Each leaf cell is drawn by its own Magic script in ``layout/`` with the kit's device
generators, and each is signed off alone by its configuration in ``signoff/`` (DRC, LVS and one
row on the extracted netlist). What failed on the way, with its fix:

- Calibration source. The 4 x 10 um units failed pSD.i1 with their gate contacted at one end
  only, as the core's did, so both ends are contacted. A 0.3 um Metal1 square at a gate contact
  came within 0.165 um of the guard ring (M1.b); the gates take the core's 0.29 x 0.21 um patch
  with a bare Via1. The l = 2 um cascodes have another contact pitch, so their rings must not
  overlap the long units' rings; a 0.4 um gap lets the thick-oxide marks overlap and merge
  (TGO.e) where 1.4 um would have kept them apart. An extra Via1 on a source strip overlapped the
  generator's own (V1.a, V1.b), so that strip takes Via2 alone.
- CDS. In the first drawing the gate capacitor sat 2 um of TopMetal1 from the hold capacitor
  and the hold stub ran beside gate stubs: 0.48 fF from ``gate`` to ``hold``, and the pedestal's
  change over the swing was 16.6 mV at tt, because the injected charge follows the moment the
  switch turns off, which follows the held level. The gate capacitor now stands above the P row
  and ``hold`` leaves the sample switch sideways onto a riser of its own (0.028 fF, 2.5 mV). The
  0.3 um sample switch has no room for a Via1 inside a guard ring, and without its second gate
  contact the ring's pSD came within 0.4 um of the gate (pSD.j1), so it has no ring of its own
  and its neighbours' rings tie its body.
- Comparator. Contacts stepped aside by their distance from the device centre caught the
  middle source strip of the two-finger devices and joined it to the gate (LVS: ``inp`` and
  ``vref`` shorted); only single-finger devices step aside now. With each net on its own track
  packed from the left, ``rep`` ran beside ``p2`` (31 fF) and beside the latch node ``a1``
  (11 fF), the strobe kicked the replica's input, and a scratch staircase deck read an offset
  beyond 4 mV. Each differential pair (p1/p2, inp/rep, a1/a2, o1/o2) now runs on neighbouring
  tracks over one span, with vss tracks between the pairs. When the cell was drawn smaller,
  latch PMOS without rings read three of the -0.8 mV steps wrong at ff_hot (their diffusion
  sat unequally beside ``tail`` and ``a1``), so they keep their rings; a vss track that ended
  beside ``p1`` alone gave -0.95 mV at tt until it spanned both; and shield drops placed past the
  end of the vss track left vss open in LVS. Switches turned round to share diffusion put
  ``tail`` beside ``a1`` and moved the offset to +0.85 mV, and were turned back.
- Level shifter. Its thin-oxide gate contacts need their own Metal1 widening and via pads
  (M1 area), and its shared tap strips must stay 0.4 um beyond the gates' implant (pSD.i1,
  pSD.j1).
- Magic exits 0 when its script fails and leaves the last GDS in place, so a broken script
  passed ``make`` unseen; the rule now deletes the GDS first and stops when none is written.
- ``cal_isrc_loops`` split the gate node at the devices named xmf and xmk, which the extracted
  netlist numbers X0, X1 and so on, so it stopped with 'no device xmf'. ``split_node.tcl`` now
  also picks devices by model, size and the net on a given terminal (``node1,3=g`` for the
  follower's load), and the bench names its devices that way.

Operating point of ``power_blocks`` at ss_cold
----------------------------------------------

With every cell extracted, the DC operating point of ``power_blocks`` at ss_cold failed Newton,
gmin and source stepping and converged only through ngspice's transient fallback, which left
the integrator railed (``octa`` 7 mV, ``inn`` 2.31 V, the core at 5.5 uA against 9.2 to 9.4 uA
at the other corners), so the reported power_analog reads 38.8 uW there (``signoff run
signoff/betsi.toml`` on 149814e and 16a6ca1). Nodesets on the bias lines and on the core's and
the calibration source's inner nodes at their tt levels, and the default gmin in place of
1e-15, gave the same state (copies of the ss_cold deck). With the bench resistor that holds the
integrator's DC level at 10 MOhm instead of 1 GOhm the fallback reached 1.79 V at ``octa``, but
that resistor then carries current, so it was not taken. The cause is not found; the row is
reported only and stands on the pending list.

Power-up of the transient benches
---------------------------------

With the calibration source drawn, its schematic lost the 5 fF estimates of strap wiring
(Calibration source and the reference pin's capacitance). The extraction gives each inner
stack node 2.6 to 5.5 fF of wiring, but mostly to ``vdd``, ``g`` and the other stack's node
beside it, and only 0.1 to 1.2 fF to ``vss``. With the supplies stepped up at the start and the
stacks at zero, the first 6 us of the 22 channel starts then stopped with 'timestep too small' in
3 (tt -15, tt sample 5 and ff_cold nominal, with the core and the source extracted). The
fixture now ramps VDD and VLOGIC from zero over 1 us with every node at zero, and EN rises at
2.5 us as before: no channel start stopped in 23 (every cell extracted), and the calibration source then powers up as it does
in a real power-up, with its gate pulled up by the follower load as VDD rises. ``pretrim`` and
``inl`` still stopped on ``inn`` at ss_cold (1 of 15 and 1 of 5), where their sequencer held
bias_en and the trim lines at VLOGIC from the start, above the ramping logic supply; held
levels that rise with the supply ran every start of both (20).

Clamp capacitor's plates
------------------------

The CDS schematic had the clamp capacitor's top plate on ``in`` and its bottom plate on ``x``.
Drawn that way, the 40 um bottom plate put 17.9 fF from ``x`` to the substrate, and the CDS gain
fell from 0.979 on the schematic to 0.969 to 0.971 for a 1.4 V step on the extracted cell. The
top plate is now on ``x`` and the bottom plate on ``in``, which the OTA drives: ``x`` has 6.7 fF
to ``vss`` (mostly the top plate's fringe) and 12.4 fF in all, and the gain is 0.974 to 0.975 at
1.4 V and 0.979 to 0.982 at 0.1 V (``cds_block`` on the extracted cell, each corner). Times the
follower's 0.999 that stays just under the 0.975 that the trim-range budget assumed for steps
of 0.5 V and more; the search's codes show the range that is left (Results in the README).

Hold disturbed after the sample
-------------------------------

On the channel with every cell extracted, OUT moved by 7.9 mV between 0.5 us after the sample
switch opened and the read 5 us later, where the schematic had moved 0.009 mV, and the gain at
tt moved by -0.7 % (``signoff sim`` of ``channel`` at tt on 5de3384). The hold riser ran up the clamp capacitor's edge and
took 0.19 fF from ``in`` and 0.15 fF from ``x``. When reset and clamp close after the sample,
``in`` and ``x`` step back by the signal, so the kick on ``hold`` follows the signal, and the
search does not see it, because the comparator judges ``hold`` before they close. A grounded
Metal4 strip now stands between the riser and the capacitor: 0.011 fF from ``in`` and 0.081 fF
from ``x`` remain, mostly at the sample switch's own contacts (not isolated further), and OUT
moves by 2.5 mV (-0.62 % at tt where the schematic gave -0.39 %; the same bench on 5b487d3).

Rows with every cell extracted
------------------------------

Every locked row is met at every corner with every cell extracted (``signoff run
signoff/betsi.toml`` on 16a6ca1, the tree of the clean-clone run on 1675cb4). Against the run on
9e2b640, whose benches simulated the core as extracted and the other cells from their
schematics:

- The search ends one code lower at four of the fifteen points (ss_cold +15 %, ss_hot nominal,
  ff_cold -15 %, ff_hot +15 %), and the gain error's worst rose from 1.82 % (ss_hot, +15 %) to
  1.99 % (ss_hot, nominal, code 7). The extracted cells move the search's threshold against
  the readout: the kick on ``hold`` after the sample (Hold disturbed after the sample) lowers
  the read gain by about 0.2 %, and the extracted CDS gain and pedestal move where each trial
  falls against VREF. VREF stays at 0.303 V, where it was placed on the schematic; the model
  fitted to the extracted cells would now put every point within 1.5 % from 0.307 to 0.311 V
  (``make vref-window`` on the parameters of that run), the range where the model and the
  transistors ended one code apart at a fast corner on the schematic (Search centred in the
  dark), so it was not moved without a run of its own.
- The mismatch row's worst rose from 0.60 % to 0.74 % (every sample at code 11). An earlier run
  on Magic's own netlists (149814e), before the parallel devices were merged, gave 2.02 % at tt
  sample 4,
  where samples 3 and 4 ended at code 10. There each finger of a drawn device is an instance
  of its own and draws its own mismatch; merged, each device draws once for its whole area, as
  in the schematic. Which device moved those two samples was not isolated.
- INL rose from 0.10 % to 0.19 % (ss_hot). Its cause was not isolated.
- The frame's spread rose from 0.82 % to 1.19 % (ss_hot), where the nominal point now sits
  at code 7, near a code boundary, so mismatch splits the frame between two codes; this was
  read from the codes, not isolated by a run.
- The pin loop's margin fell from 95.4 to 88.9 deg (ff_cold, 0.2 pF) with the wiring on the
  pin stage's nodes, and the noise fell from 0.65 to 0.62 mV, since the clamp capacitor's
  bottom plate no longer loads ``x``.
- The CTIA output moves by 1.7 to 3.8 mV in the 2 us after each last trial's sample
  (settle_mv), where it moved by at most 1.03 mV. A rerun of the tt nominal deck to 127 us with
  its waveforms saved shows why: the step has settled by the sample, and the strobe at 124.0 us
  then pulls ``inn`` down by 1.4 mV and the CTIA output by 5.6 mV within 20 ns, which recover
  over about 1 us and leave 0.6 mV at 125.1 us. ``hold`` swings by +1.7 and -2.0 mV around
  the decision and returns. The path from the strobe to ``inn`` was not isolated (the
  photodiode's 0.5 pF to VDD and the supply's 1 Ohm source are candidates), nor whether the
  swing on ``hold`` moves the decisions; ``comparator_memory`` and the cell's own row read no
  wrong decision. With the comparator as first drawn (before it was made smaller) the same
  figure was 0.26 mV at tt.
- OUT moves by 2.3 to 2.9 mV between 0.5 us after the sample switch opens and the read 5 us
  later, where it moved by 0.07 mV: the kick on ``hold`` when reset and clamp close (Hold
  disturbed after the sample).

Planted faults on drawn cells
-----------------------------

Once the calibration source was drawn, the mirror fault, which changed only its schematic,
simulated the unchanged extraction, and ``frame`` no longer failed (``signoff run
signoff/betsi.toml`` on 149814e: no item of frame_spread went from pass to fail). Each fault that changes a
drawn cell now changes its layout script as well, so that the extraction matches: the small
mirror units stand in the large units' places with their rings tied by metal lines beside each
column, and the Miller fault's resistor end gets a ``d1`` track in its strip and a riser to the
first strip's ``d1``. Each fault's build remakes the merged netlist that the benches simulate.

CPU time with every cell extracted
----------------------------------

With every cell simulated from Magic's own extraction, ``signoff run signoff/betsi.toml`` alone
took 154.4 CPU-minutes (149814e, 8 cores, 25.1 minutes) against 81.0 for the whole clean-clone run on
9e2b640 on an earlier day. Two things were at work. The machine itself had slowed: a copy of
9e2b640's channel deck at tt ran in 158 CPU-seconds, where that tree's run had taken 108 s
for it. And the drawn cells had more devices: Magic writes each group of fingers as a device
of its own, so each level shifter simulated as 18 transistors where its schematic has 10, and the
comparator's and the core's extractions held 24 and 15 transistors more than their merged
netlists. Run side
by side, the channel deck at tt took 208 to 214 s on Magic's netlists against 158 s for
9e2b640's deck; the level shifters alone back on their schematic took the first 40 us of the
deck from 23.9 to 16.9 s. ``pretrim`` at tt took 39 s against 27 s, of which the supplies'
ramp costs 3 to 7 % (the same deck with the supplies stepped).

``layout/merge_parallel.py`` now merges each cell's parallel devices (same model, length, gate,
bulk and pair of source and drain nets) into one device whose width and junction areas are the
sums and whose finger count is the number of pieces, and the channel's configuration simulates
that netlist (its ``extracted`` key, which signoff matches against the schematic). Every
capacitor stays. The channel deck at tt then ran in 148 s against 208 s and its gain moved by
0.014 % (-0.5822 % to -0.5964 %). ``signoff run signoff/betsi.toml`` took 122.7 CPU-minutes
(16a6ca1), and the clean-clone ``.ci/run`` on 1675cb4, every configuration included, took
113.5 CPU-minutes (user 112.1) and 19.3 minutes on 8 cores, with every row's value as in the
run on 16a6ca1.
The unchanged tree before the cells were drawn (95d126c), run the same way on the same machine
right after, took 105.3 CPU-minutes and 17.4 minutes, so the drawn cells cost about 8 % more
than the schematics did (113.5 over 105.3). Both are over the 100 CPU-minutes on this machine's
day; the pending list holds the item.
