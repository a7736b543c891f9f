v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 -100 0 0 {name=p1 lab=ibias}
C {ipin.sym} -20 200 0 0 {name=p2 lab=en}
C {ipin.sym} -20 240 0 0 {name=p3 lab=en_b}
C {opin.sym} 540 -80 0 0 {name=p4 lab=vbp}
C {opin.sym} 940 80 0 0 {name=p5 lab=vbn}
C {opin.sym} 860 -80 0 0 {name=p6 lab=vbc}
C {opin.sym} 300 360 0 0 {name=p9 lab=ibias_on}
C {iopin.sym} -20 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -20 320 0 0 {name=p8 lab=vss}
T {BETSI bias} -20 -480 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l3 sig_type=std_logic lab=vss}
N 120 0 120 30 {}
T {IBIAS diode, 1 uA,
L=4u for matching and gds} -240 20 0 0 0.15 0.15 {}
N -20 -100 120 -100 {}
N 120 -100 120 -60 {}
N 120 -60 120 -30 {}
N 80 0 60 0 {}
N 60 0 60 -60 {}
N 60 -60 120 -60 {}
N 120 30 120 50 {}
N 120 -100 260 -100 {}
N 260 -100 260 -70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 0 {name=MN4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=en}
N 260 -40 330 -40 {}
C {lab_pin.sym} 330 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gate pass
to the mirrors} 280 10 0 0 0.15 0.15 {}
N 260 -10 260 80 {}
N 260 80 440 80 {}
N 440 80 620 80 {}
N 620 80 760 80 {}
N 760 80 940 80 {}
N 440 80 440 0 {}
N 760 80 760 0 {}
C {lab_wire.sym} 540 80 0 0 {name=w1 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MN1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l11 sig_type=std_logic lab=vss}
N 480 0 480 30 {}
T {1:1 sink for
the PMOS diode} 560 -10 0 0 0.15 0.15 {}
N 480 30 480 50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 50 0 1 {name=l15 sig_type=std_logic lab=vss}
N 800 0 800 30 {}
T {1:1 sink for
the cascode diode} 880 -10 0 0 0.15 0.15 {}
N 800 30 800 50 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -240 0 0 {name=MP0 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -290 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 480 -240 480 -270 {}
T {unit PMOS: w=2u l=4u
at vbp gives 1 uA} 420 -350 0 0 0.15 0.15 {}
N 480 -270 480 -290 {}
N 440 -240 420 -240 {}
N 420 -240 420 -170 {}
N 420 -170 480 -170 {}
N 480 -210 480 -170 {}
N 480 -170 480 -120 {}
N 480 -120 480 -80 {}
N 480 -80 480 -30 {}
N 480 -80 540 -80 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=MP1 w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -290 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 800 -240 800 -270 {}
T {quarter W/L: vbc sits one
overdrive below vbp, so a unit
source under a unit cascode
keeps VSD near VOV} 880 -260 0 0 0.15 0.15 {}
N 800 -270 800 -290 {}
N 760 -240 740 -240 {}
N 740 -240 740 -170 {}
N 740 -170 800 -170 {}
N 800 -210 800 -170 {}
N 800 -170 800 -120 {}
N 800 -120 800 -80 {}
N 800 -80 800 -30 {}
N 800 -80 860 -80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 140 0 0 {name=MN3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 190 0 1 {name=l27 sig_type=std_logic lab=vss}
N 620 140 620 170 {}
T {off: vbn to ground} 720 130 0 0 0.15 0.15 {}
N 620 80 620 110 {}
N 620 170 620 190 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -240 0 0 {name=MP2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -290 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -240 0 0 {name=l30 sig_type=std_logic lab=en}
N 340 -240 340 -270 {}
T {off: vbp to vdd} 280 -340 0 0 0.15 0.15 {}
N 340 -270 340 -290 {}
N 340 -210 340 -120 {}
N 340 -120 480 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -240 0 0 {name=MP3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -290 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -240 0 0 {name=l34 sig_type=std_logic lab=en}
N 660 -240 660 -270 {}
T {off: vbc to vdd} 600 -340 0 0 0.15 0.15 {}
N 660 -270 660 -290 {}
N 660 -210 660 -120 {}
N 660 -120 800 -120 {}
N 60 0 60 420 {}
N 60 420 200 420 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 420 0 0 {name=MN5 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 390 240 360 {}
N 240 360 300 360 {}
N 240 420 240 450 {}
N 240 450 240 470 {}
C {lab_pin.sym} 240 470 0 1 {name=l35 sig_type=std_logic lab=vss}
T {always-on tap: a quarter of the
diode's W/L, 0.28 uA, taken ahead
of the enable pass gate, biases the
calibration source's pin stage
whenever VDD is up} 300 400 0 0 0.15 0.15 {}
