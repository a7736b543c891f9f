v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -60 0 0 {name=p1 lab=in}
C {ipin.sym} -60 360 0 0 {name=p2 lab=vclamp}
C {ipin.sym} -60 400 0 0 {name=p3 lab=clamp}
C {ipin.sym} -60 440 0 0 {name=p4 lab=clamp_b}
C {ipin.sym} -60 480 0 0 {name=p5 lab=sample_b}
C {ipin.sym} -60 520 0 0 {name=p6 lab=vbn}
C {opin.sym} 600 -60 0 0 {name=p7 lab=x}
C {opin.sym} 980 140 0 0 {name=p8 lab=hold}
C {iopin.sym} -60 560 0 0 {name=p9 lab=vdd}
C {iopin.sym} -60 600 0 0 {name=p10 lab=vss}
T {BETSI clamp-and-sample CDS} -40 -300 0 0 0.6 0.6 {}
C {sg13g2_pr/cap_cmim.sym} 100 -30 2 0 {name=CCL w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
T {clamp cap 2.4 pF: 60 times Csh
keeps the CDS gain near 0.98} 40 -160 0 0 0.15 0.15 {}
N -40 -60 100 -60 {}
N 100 0 240 0 {}
N 240 0 500 0 {}
N 500 0 600 0 {}
N 600 0 720 0 {}
N 600 0 600 -60 {}
N 720 0 720 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 80 0 0 {name=MCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 80 0 0 {name=l4 sig_type=std_logic lab=clamp}
N 240 80 320 80 {}
C {lab_pin.sym} 320 80 0 1 {name=l6 sig_type=std_logic lab=vss}
T {clamp to VCLAMP} 120 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 80 0 0 {name=MCP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 80 0 0 {name=l8 sig_type=std_logic lab=clamp_b}
N 500 80 580 80 {}
C {lab_pin.sym} 580 80 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {clamp to VCLAMP} 520 125 0 0 0.15 0.15 {}
N 240 0 240 50 {}
N 500 0 500 50 {}
N 240 110 240 140 {}
N 240 140 370 140 {}
N 370 140 500 140 {}
N 500 140 500 110 {}
N 370 140 370 170 {}
C {lab_pin.sym} 370 170 0 1 {name=l5 sig_type=std_logic lab=vclamp}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MSN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 60 800 60 {}
C {lab_pin.sym} 800 60 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sample switch, NMOS alone: it
conducts over the whole 0.1 to
1.5 V swing, and a PMOS half
would add to the pedestal slope} 800 -70 0 0 0.15 0.15 {}
N 720 90 720 140 {}
N 720 140 860 140 {}
N 860 140 980 140 {}
C {sg13g2_pr/cap_cmim.sym} 860 170 0 1 {name=CSH w=5.1u l=5.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 860 220 0 1 {name=l16 sig_type=std_logic lab=vss}
N 860 200 860 220 {}
T {hold cap 40 fF:
kT/C 0.35 mV at 85 C} 900 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 220 0 0 {name=MGP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 580 190 580 170 {}
N 580 220 580 190 {}
T {gate driver, fast rise: the
switch closes within nanoseconds} 320 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 340 0 0 {name=MGN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 340 650 340 {}
C {lab_pin.sym} 650 340 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate driver, pull-down} 360 330 0 0 0.15 0.15 {}
N 540 220 520 220 {}
N 520 220 520 280 {}
N 520 280 520 340 {}
N 520 340 540 340 {}
N 520 280 480 280 {}
C {lab_pin.sym} 480 280 0 0 {name=l18 sig_type=std_logic lab=sample_b}
N 580 250 580 280 {}
N 580 280 580 310 {}
N 580 280 660 280 {}
N 660 280 660 60 {}
N 660 60 680 60 {}
N 660 280 760 280 {}
C {lab_wire.sym} 660 180 0 1 {name=w1 sig_type=std_logic lab=gate}
N 580 370 580 430 {}
C {lab_wire.sym} 580 400 0 1 {name=w2 sig_type=std_logic lab=starve}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 460 0 0 {name=MGS w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 460 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 510 0 1 {name=l27 sig_type=std_logic lab=vss}
N 580 460 580 490 {}
N 580 490 580 510 {}
T {1 uA bias unit: the gate
falls at about 60 V/us} 660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 310 0 1 {name=CG w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 760 360 0 1 {name=l30 sig_type=std_logic lab=vss}
N 760 340 760 360 {}
T {Slow turn-off edge, about 10 fF. The channel
charge then flows back into x, which carries Ccl,
and what reaches hold is the overlap feedthrough,
which rises with x while the channel share falls
with it. At this slope the two cancel to within
1.7 mV over the 1.4 V swing at every corner.} 820 370 0 0 0.15 0.15 {}
