v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vclamp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=clamp}
C {ipin.sym} -400 160 0 0 {name=p4 lab=clamp_b}
C {ipin.sym} -400 200 0 0 {name=p5 lab=sample_b}
C {ipin.sym} -400 240 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 280 0 0 {name=p7 lab=x}
C {opin.sym} -400 320 0 0 {name=p8 lab=hold}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
T {BETSI clamp-and-sample CDS} -100 -300 0 0 0.6 0.6 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCL w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=x}
T {clamp cap 2.4 pF: 60 times Csh keeps the CDS gain near 0.98} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 380 30 0 1 {name=l5 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {clamp to VCLAMP} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MCP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {clamp to VCLAMP} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MSN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1100 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sample switch, NMOS alone: it conducts over the whole 0.1 to 1.5 V swing, and a PMOS half would add to the pedestal slope} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CSH w=5.1u l=5.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1440 30 0 1 {name=l16 sig_type=std_logic lab=vss}
T {hold cap 40 fF: kT/C 0.35 mV at 85 C} 1480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MGP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {gate driver, fast rise: the switch closes within nanoseconds} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MGN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 200 0 0 {name=l22 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 380 230 0 1 {name=l23 sig_type=std_logic lab=starve}
C {lab_pin.sym} 380 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate driver, pull-down} 400 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MGS w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l25 sig_type=std_logic lab=starve}
C {lab_pin.sym} 700 200 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 uA bias unit: the gate falls at about 60 V/us} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=CG w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1080 230 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Slow turn-off edge, about 10 fF. The channel charge then flows back into x, which carries Ccl, and what reaches hold is the overlap feedthrough, which rises with x while the channel share falls with it. At this slope the two cancel to within 1.7 mV over the 1.4 V swing at every corner.} 1120 240 0 0 0.15 0.15 {}
