BETSI calibration source, pin and follower loop gains

* Run by benches/cal_isrc_loops.tcl, which puts the corner's header and the cells ahead of
* this text. In the cells, the gate node g is a port, split at the follower (g_drive), and
* the pin is split at the common-gate source (pin_drive).
.param cpin=0.2 pin_v=0 pin_i=0 follower_v=0 follower_i=0

* supply, and the bias cell enabled with 1 uA in its diode
vvdd vdd 0 {vdd}
ibias vdd ibias 1u
ven en 0 {vdd}
venb en_b 0 0
xbias ibias en en_b vbp vbn vbc ibias_on vdd 0 bias

* reference drawn to ground onto the pin's capacitance
iiref iref 0 40n
riref iref 0 1t
ciref iref 0 {cpin*1p}

* source on, summing node and dump held at VCM
vinn inn 0 1.8
vdump dump 0 1.8
von on 0 {vdd}
vonb on_b 0 0
xcal iref inn dump on on_b ibias_on vdd 0 g g_drive pin_drive cal_isrc

* Tian probes: series voltage and shunt current injection at each break
vpin pin_drive iref dc 0 ac {pin_v}
ipin 0 iref dc 0 ac {pin_i}
vfollower g_drive g dc 0 ac {follower_v}
ifollower 0 g dc 0 ac {follower_i}

* The analyses are added by benches/cal_isrc_loops.tcl, a pair of AC runs for each loop and
* pin capacitance.
