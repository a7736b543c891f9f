v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 80 0 0 {name=p2 lab=en}
C {ipin.sym} -400 120 0 0 {name=p3 lab=en_b}
C {opin.sym} -400 160 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 240 0 0 {name=p6 lab=vbc}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
T {BETSI bias} -100 -300 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {IBIAS diode, 1 uA, L=4u for matching and gds} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MN4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gate pass to the mirrors} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1:1 sink for the PMOS diode} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1:1 sink for the cascode diode} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP0 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {unit PMOS: w=2u l=4u at vbp gives 1 uA} 1480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP1 w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {quarter W/L: vbc sits one overdrive below vbp, so a unit source under a unit cascode keeps VSD near VOV} 1840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {off: vbn to ground} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MP2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 230 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {off: vbp to vdd} 400 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MP3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 230 0 1 {name=l35 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 740 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {off: vbc to vdd} 760 240 0 0 0.15 0.15 {}
