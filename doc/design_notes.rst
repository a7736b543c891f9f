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
