v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 60 0 0 {name=p1 lab=inp}
C {ipin.sym} 880 120 0 0 {name=p2 lab=vref}
C {ipin.sym} -360 1120 0 0 {name=p3 lab=strobe}
C {ipin.sym} -360 1160 0 0 {name=p4 lab=strobe_b}
C {ipin.sym} -360 1200 0 0 {name=p5 lab=vbp}
C {ipin.sym} -360 1240 0 0 {name=p6 lab=vbc}
C {ipin.sym} -360 1280 0 0 {name=p7 lab=en}
C {ipin.sym} -360 1320 0 0 {name=p8 lab=en_b}
C {opin.sym} 2560 780 0 0 {name=p9 lab=dout}
C {iopin.sym} -360 1360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -360 1400 0 0 {name=p11 lab=vlogic}
C {iopin.sym} -360 1440 0 0 {name=p12 lab=vss}
T {BETSI comparator} -320 -680 0 0 0.6 0.6 {}
T {The preamp stays on while en is high and takes the latch kickback on its diode loads, so inp and rep see neither the latch nor its reset.} -320 -600 0 0 0.2 0.2 {}
T {While strobe is low the latch tail, the pair drains and both outputs are held at vss and set_b and rst_b at vdd, so no node keeps charge from the last decision.} -320 -570 0 0 0.2 0.2 {}
T {Load gate enable} -320 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 120 0 0 {name=MF w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 90 1000 120 {}
N 1000 150 1000 170 {}
C {lab_pin.sym} 1000 170 0 1 {name=l28 sig_type=std_logic lab=vss}
T {copy of the colbuf follower,
body to source} 1070 110 0 0 0.15 0.15 {}
N 880 120 960 120 {}
N 680 60 1000 60 {}
N 1000 60 1100 60 {}
N 1100 60 1340 60 {}
N 1340 60 1580 60 {}
N 1580 60 1760 60 {}
N 1000 60 1000 90 {}
C {lab_wire.sym} 900 60 0 1 {name=w8 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -120 0 0 {name=ML1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 -170 1100 -150 {}
C {lab_pin.sym} 1100 -170 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -120 0 0 {name=l17 sig_type=std_logic lab=vbpl}
N 1100 -150 1100 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -120 0 0 {name=ML2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1340 -170 1340 -150 {}
C {lab_pin.sym} 1340 -170 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -120 0 0 {name=l21 sig_type=std_logic lab=vbpl}
N 1340 -150 1340 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -120 0 0 {name=ML3 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 -170 1580 -150 {}
C {lab_pin.sym} 1580 -170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -120 0 0 {name=l25 sig_type=std_logic lab=vbpl}
N 1580 -150 1580 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MC1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=vbc}
N 1100 0 1180 0 {}
C {lab_pin.sym} 1180 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1100 -90 1100 -60 {}
N 1100 -60 1100 -30 {}
N 1100 30 1100 60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MC2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l22 sig_type=std_logic lab=vbc}
N 1340 0 1420 0 {}
C {lab_pin.sym} 1420 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1340 -90 1340 -60 {}
N 1340 -60 1340 -30 {}
N 1340 30 1340 60 {}
T {same as ML1} 1350 -84 0 0 0.15 0.15 {}
T {same as MC1} 1350 36 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MC3 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=vbc}
N 1580 0 1660 0 {}
C {lab_pin.sym} 1660 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1580 -90 1580 -60 {}
N 1580 -60 1580 -30 {}
N 1580 30 1580 60 {}
T {same as ML1} 1590 -84 0 0 0.15 0.15 {}
T {same as MC1} 1590 36 0 0 0.15 0.15 {}
T {copy of the colbuf cascode, one unit} 1110 36 0 0 0.15 0.15 {}
N 1100 -60 1340 -60 {}
N 1340 -60 1580 -60 {}
C {lab_wire.sym} 1220 -60 0 1 {name=w7 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=MEP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -180 -250 -180 -230 {}
C {lab_pin.sym} -180 -250 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -220 -200 0 0 {name=l2 sig_type=std_logic lab=en_b}
N -180 -200 -100 -200 {}
C {lab_pin.sym} -100 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {passes vbp to the load gates;
no DC current, so no drop} -320 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -200 0 0 {name=MEU w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 -250 60 -230 {}
C {lab_pin.sym} 60 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l5 sig_type=std_logic lab=en}
N 60 -230 60 -200 {}
T {load gates to vdd while en is low:
replica and preamp draw nothing} 0 -300 0 0 0.15 0.15 {}
N -180 -170 -180 -140 {}
N -180 -140 60 -140 {}
N 60 -170 60 -140 {}
C {lab_wire.sym} -60 -140 0 1 {name=w1 sig_type=std_logic lab=vbpl}
T {Preamplifier} -320 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -60 0 0 {name=MIT w=2u l=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 300 -110 300 -90 {}
C {lab_pin.sym} 300 -110 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -60 0 0 {name=l7 sig_type=std_logic lab=vbpl}
N 300 -90 300 -60 {}
T {preamp tail, two load
units (2 uA)} 370 -110 0 0 0.15 0.15 {}
N 300 -30 300 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 60 0 0 {name=MI1 w=80u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 30 200 60 {}
T {preamp pair, 80 um2 each (0.7 mV
sigma across the pair); on through
calibration, so a strobe never
moves its channel charge} -200 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 60 0 1 {name=MI2 w=80u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 30 640 60 {}
T {same as MI1} 700 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 180 0 0 {name=MIL1 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 180 280 180 {}
C {lab_pin.sym} 280 180 0 1 {name=l10 sig_type=std_logic lab=vss}
T {upper half of a 1 x 20 um diode load,
long for a preamp gain near 7 at tt} 290 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 280 0 0 {name=MIL2 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 280 200 310 {}
N 200 310 200 330 {}
C {lab_pin.sym} 200 330 0 1 {name=l11 sig_type=std_logic lab=vss}
T {lower half, a separate device because
the kit models stop at 10 um} 290 280 0 0 0.15 0.15 {}
N 200 90 200 120 {}
N 200 120 200 150 {}
N 200 210 200 250 {}
C {lab_wire.sym} 200 230 0 1 {name=w3 sig_type=std_logic lab=l1}
N 140 180 160 180 {}
N 140 180 140 280 {}
N 140 280 160 280 {}
N 140 120 200 120 {}
N 140 120 140 180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 180 0 1 {name=MIL3 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 180 640 180 {}
C {lab_pin.sym} 560 180 0 0 {name=l12 sig_type=std_logic lab=vss}
T {same as MIL1} 470 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 280 0 1 {name=MIL4 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 280 640 310 {}
N 640 310 640 330 {}
C {lab_pin.sym} 640 330 0 1 {name=l13 sig_type=std_logic lab=vss}
T {same as MIL2} 470 320 0 0 0.15 0.15 {}
N 640 90 640 120 {}
N 640 120 640 150 {}
N 640 210 640 250 {}
C {lab_wire.sym} 640 230 0 0 {name=w4 sig_type=std_logic lab=l2}
N 680 180 700 180 {}
N 700 180 700 280 {}
N 680 280 700 280 {}
N 640 120 700 120 {}
N 700 120 700 180 {}
N 80 120 140 120 {}
N 80 120 80 400 {}
N 80 400 80 620 {}
N 80 620 160 620 {}
C {lab_wire.sym} 80 260 0 0 {name=w5 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MIO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l8 sig_type=std_logic lab=en_b}
N 420 60 420 90 {}
N 420 90 420 110 {}
C {lab_pin.sym} 420 110 0 1 {name=l9 sig_type=std_logic lab=vss}
T {tail to vss while en is low, so the
well and both loads sit at a known level} 460 -40 0 0 0.15 0.15 {}
N 200 0 200 30 {}
N 200 0 300 0 {}
N 300 0 420 0 {}
N 420 0 640 0 {}
N 640 0 640 30 {}
N 420 0 420 30 {}
C {lab_wire.sym} 520 0 0 1 {name=w2 sig_type=std_logic lab=ptail}
N -200 60 160 60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 500 0 0 {name=MT w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 300 450 300 470 {}
C {lab_pin.sym} 300 450 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 500 0 0 {name=l31 sig_type=std_logic lab=strobe_b}
N 300 470 300 500 {}
T {latch tail switch} 370 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 620 0 0 {name=MRT w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 620 0 0 {name=l32 sig_type=std_logic lab=strobe_b}
N 480 620 480 650 {}
N 480 650 480 670 {}
C {lab_pin.sym} 480 670 0 1 {name=l33 sig_type=std_logic lab=vss}
T {tail to vss while strobe
is low, so it starts each
decision from the same level} 500 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 620 0 1 {name=MS1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 620 680 620 {}
C {lab_pin.sym} 600 620 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {latch pair, 4 um2 each: small, so its
kickback into the preamp outputs stays
below their swing, and its offset is
divided by the preamp gain} 790 540 0 0 0.15 0.15 {}
N 200 560 200 590 {}
N 200 560 300 560 {}
N 300 560 480 560 {}
N 480 560 680 560 {}
N 680 560 680 590 {}
N 300 530 300 560 {}
N 480 560 480 590 {}
C {lab_wire.sym} 590 560 0 1 {name=w9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 620 0 0 {name=MS2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 620 280 620 {}
C {lab_pin.sym} 280 620 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {same as MS1} 95 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 740 0 0 {name=MP1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 740 760 740 {}
C {lab_pin.sym} 760 740 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS,
16 um2 for matching} 740 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 740 0 1 {name=MP2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 740 200 740 {}
C {lab_pin.sym} 120 740 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {same as MP1} 100 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 900 0 0 {name=MN1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 900 680 930 {}
N 680 930 680 950 {}
C {lab_pin.sym} 680 950 0 1 {name=l39 sig_type=std_logic lab=vss}
T {cross-coupled NMOS,
8 um2 for matching} 700 975 0 0 0.15 0.15 {}
N 200 650 200 680 {}
N 200 680 200 710 {}
C {lab_wire.sym} 200 695 0 1 {name=w10 sig_type=std_logic lab=a2}
N 680 650 680 680 {}
N 680 680 680 710 {}
C {lab_wire.sym} 680 695 0 0 {name=w11 sig_type=std_logic lab=a1}
N 200 770 200 810 {}
N 200 810 200 840 {}
N 200 840 200 870 {}
N 680 770 680 790 {}
N 680 790 680 840 {}
N 680 840 680 870 {}
N 240 740 260 740 {}
N 260 740 260 790 {}
N 260 790 260 900 {}
N 240 900 260 900 {}
N 620 740 640 740 {}
N 620 740 620 810 {}
N 620 810 620 900 {}
N 620 900 640 900 {}
N 200 810 620 810 {}
N 260 790 680 790 {}
C {lab_wire.sym} 420 810 0 1 {name=w12 sig_type=std_logic lab=o2}
C {lab_wire.sym} 420 790 0 1 {name=w13 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 900 0 1 {name=MN2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 900 200 930 {}
N 200 930 200 950 {}
C {lab_pin.sym} 200 950 0 1 {name=l37 sig_type=std_logic lab=vss}
T {same as MN1} 110 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 1 {name=MR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 900 0 1 {name=l46 sig_type=std_logic lab=strobe_b}
N 880 900 880 930 {}
N 880 930 880 950 {}
C {lab_pin.sym} 880 950 0 1 {name=l47 sig_type=std_logic lab=vss}
T {reset o1 low while
strobe is low} 940 930 0 0 0.15 0.15 {}
N 680 840 880 840 {}
N 880 840 880 870 {}
T {Set and reset} 1040 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 900 0 0 {name=MR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 900 0 0 {name=l42 sig_type=std_logic lab=strobe_b}
N 0 900 0 930 {}
N 0 930 0 950 {}
C {lab_pin.sym} 0 950 0 1 {name=l43 sig_type=std_logic lab=vss}
T {same as MR1} -120 930 0 0 0.15 0.15 {}
N 100 840 200 840 {}
N 0 840 100 840 {}
N 0 840 0 870 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 740 0 1 {name=MR3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 740 0 1 {name=l44 sig_type=std_logic lab=strobe_b}
N 940 740 940 770 {}
N 940 770 940 790 {}
C {lab_pin.sym} 940 790 0 1 {name=l45 sig_type=std_logic lab=vss}
T {reset a1 low while
strobe is low} 960 690 0 0 0.15 0.15 {}
N 680 680 940 680 {}
N 940 680 940 710 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 740 0 0 {name=MR4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 740 0 0 {name=l40 sig_type=std_logic lab=strobe_b}
N -60 740 -60 770 {}
N -60 770 -60 790 {}
C {lab_pin.sym} -60 790 0 1 {name=l41 sig_type=std_logic lab=vss}
T {same as MR3} -200 770 0 0 0.15 0.15 {}
N -60 680 200 680 {}
N -60 680 -60 710 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1320 0 0 {name=MNS1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 1320 1440 1320 {}
C {lab_pin.sym} 1440 1320 0 1 {name=l57 sig_type=std_logic lab=vss}
T {o2 high sets the latch} 1120 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1420 0 0 {name=MNS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 0 {name=l58 sig_type=std_logic lab=strobe}
N 1360 1420 1360 1450 {}
N 1360 1450 1360 1470 {}
C {lab_pin.sym} 1360 1470 0 1 {name=l59 sig_type=std_logic lab=vss}
T {gated by strobe} 1430 1420 0 0 0.15 0.15 {}
N 1160 1230 1160 1260 {}
N 1160 1260 1260 1260 {}
N 1260 1260 1360 1260 {}
N 1360 1230 1360 1260 {}
N 1360 1260 1360 1290 {}
N 1360 1350 1360 1390 {}
C {lab_wire.sym} 1360 1370 0 0 {name=w16 sig_type=std_logic lab=ns}
N 100 840 100 1020 {}
N 100 1020 1100 1020 {}
N 1100 1020 1100 1200 {}
N 1100 1200 1100 1320 {}
N 1100 1320 1320 1320 {}
N 1100 1200 1120 1200 {}
N 1260 1080 1260 1260 {}
N 1260 1080 1580 1080 {}
C {lab_wire.sym} 1420 1080 0 1 {name=w17 sig_type=std_logic lab=set_b}
T {Output latch and driver} 1600 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1200 0 0 {name=MPS1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 1150 1160 1170 {}
C {lab_pin.sym} 1160 1150 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1160 1170 1160 1200 {}
T {minimum size} 1170 1236 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1200 0 1 {name=MPS2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 1150 1360 1170 {}
C {lab_pin.sym} 1360 1150 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1200 0 1 {name=l56 sig_type=std_logic lab=strobe}
N 1360 1170 1360 1200 {}
T {minimum size} 1410 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 900 0 0 {name=MNR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 900 1440 900 {}
C {lab_pin.sym} 1440 900 0 1 {name=l51 sig_type=std_logic lab=vss}
T {o1 high resets the latch;
loads o1 like o2} 1120 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1000 0 0 {name=MNR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1000 0 0 {name=l52 sig_type=std_logic lab=strobe}
N 1360 1000 1360 1030 {}
N 1360 1030 1360 1050 {}
C {lab_pin.sym} 1360 1050 0 1 {name=l53 sig_type=std_logic lab=vss}
T {gated by strobe} 1430 1000 0 0 0.15 0.15 {}
N 1160 810 1160 840 {}
N 1160 840 1260 840 {}
N 1260 840 1360 840 {}
N 1360 810 1360 840 {}
N 1360 840 1360 870 {}
N 1360 930 1360 970 {}
C {lab_wire.sym} 1360 950 0 0 {name=w14 sig_type=std_logic lab=nr}
N 880 840 1100 840 {}
N 1100 780 1120 780 {}
N 1100 780 1100 840 {}
N 1100 840 1100 900 {}
N 1100 900 1320 900 {}
N 1260 700 1260 840 {}
N 1260 700 1580 700 {}
C {lab_wire.sym} 1420 700 0 1 {name=w15 sig_type=std_logic lab=rst_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 780 0 0 {name=MPR1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 730 1160 750 {}
C {lab_pin.sym} 1160 730 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 1160 750 1160 780 {}
T {minimum size} 1170 816 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 780 0 1 {name=MPR2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 730 1360 750 {}
C {lab_pin.sym} 1360 730 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 780 0 1 {name=l50 sig_type=std_logic lab=strobe}
N 1360 750 1360 780 {}
T {minimum size} 1410 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1380 0 0 {name=MNQ1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 1380 2100 1380 {}
C {lab_pin.sym} 2100 1380 0 1 {name=l70 sig_type=std_logic lab=vss}
T {NAND latch, minimum size} 2030 1416 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1480 0 1 {name=MNQ2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 1480 2020 1510 {}
N 2020 1510 2020 1530 {}
C {lab_pin.sym} 2020 1530 0 1 {name=l71 sig_type=std_logic lab=vss}
T {minimum size} 2030 1516 0 0 0.15 0.15 {}
N 1640 1290 1640 1320 {}
N 1640 1320 1920 1320 {}
N 1920 1320 2020 1320 {}
N 2020 1290 2020 1320 {}
N 2020 1320 2020 1350 {}
N 2020 1410 2020 1450 {}
C {lab_wire.sym} 2020 1430 0 0 {name=w21 sig_type=std_logic lab=nq}
N 1580 1080 1580 1260 {}
N 1580 1260 1580 1380 {}
N 1580 1380 1980 1380 {}
N 1580 1260 1600 1260 {}
N 2060 1260 2160 1260 {}
N 2160 1260 2160 1380 {}
N 2160 1380 2160 1480 {}
N 2060 1480 2160 1480 {}
N 2300 660 2300 1380 {}
N 2160 1380 2300 1380 {}
N 1920 1180 1920 1320 {}
N 1920 1180 2160 1180 {}
N 2160 1000 2160 1180 {}
C {lab_wire.sym} 2040 1180 0 1 {name=w22 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 1260 0 0 {name=MPQ1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 1210 1640 1230 {}
C {lab_pin.sym} 1640 1210 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1640 1230 1640 1260 {}
T {minimum size} 1650 1296 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1260 0 1 {name=MPQ2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 1210 2020 1230 {}
C {lab_pin.sym} 2020 1210 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2020 1230 2020 1260 {}
T {minimum size} 2030 1296 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 900 2100 900 {}
C {lab_pin.sym} 2100 900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum size} 2030 936 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1000 0 1 {name=MNB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1940 1000 2020 1000 {}
C {lab_pin.sym} 1940 1000 0 0 {name=l65 sig_type=std_logic lab=vss}
T {minimum size} 2030 1036 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1100 0 0 {name=MNE w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=l66 sig_type=std_logic lab=en}
N 2020 1100 2020 1130 {}
N 2020 1130 2020 1150 {}
C {lab_pin.sym} 2020 1150 0 1 {name=l67 sig_type=std_logic lab=vss}
T {with MPE makes qb a three-input
NAND, so en low sets qb
without a fight} 1700 1070 0 0 0.15 0.15 {}
N 1640 810 1640 840 {}
N 1640 840 1820 840 {}
N 1820 840 1920 840 {}
N 1920 840 2020 840 {}
N 1820 810 1820 840 {}
N 2020 810 2020 840 {}
N 2020 840 2020 870 {}
N 2020 930 2020 970 {}
C {lab_wire.sym} 2020 950 0 0 {name=w18 sig_type=std_logic lab=nqb}
N 2020 1030 2020 1070 {}
C {lab_wire.sym} 2020 1050 0 0 {name=w19 sig_type=std_logic lab=nqe}
N 1580 700 1580 780 {}
N 1580 780 1580 900 {}
N 1580 900 1980 900 {}
N 1580 780 1600 780 {}
N 2060 780 2160 780 {}
N 2160 780 2160 1000 {}
N 2060 1000 2160 1000 {}
N 1920 660 1920 840 {}
N 1920 660 2300 660 {}
N 2300 660 2400 660 {}
C {lab_wire.sym} 2100 660 0 1 {name=w20 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 780 0 0 {name=MPB1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 730 1640 750 {}
C {lab_pin.sym} 1640 730 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 1640 750 1640 780 {}
T {minimum size} 1650 816 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 780 0 1 {name=MPB2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 730 2020 750 {}
C {lab_pin.sym} 2020 730 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 2020 750 2020 780 {}
T {minimum size} 2030 816 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=MPE w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 730 1820 750 {}
C {lab_pin.sym} 1820 730 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 780 0 0 {name=l62 sig_type=std_logic lab=en}
N 1820 750 1820 780 {}
T {holds dout low while en is low,
so the latch starts from a known state} 1700 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 840 0 0 {name=MNO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 840 2460 870 {}
N 2460 870 2460 890 {}
C {lab_pin.sym} 2460 890 0 1 {name=l73 sig_type=std_logic lab=vss}
T {output inverter on vlogic} 2500 900 0 0 0.15 0.15 {}
N 2400 660 2400 720 {}
N 2400 720 2400 840 {}
N 2400 840 2420 840 {}
N 2400 720 2420 720 {}
N 2460 750 2460 780 {}
N 2460 780 2460 810 {}
N 2460 780 2560 780 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 720 0 0 {name=MPO w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2460 670 2460 690 {}
C {lab_pin.sym} 2460 670 0 1 {name=l72 sig_type=std_logic lab=vlogic}
N 2460 690 2460 720 {}
T {n-well at vlogic; qb
at vdd turns it off} 2530 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 90 0 1 {name=CREP w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
N 1760 120 1760 140 {}
C {lab_pin.sym} 1760 140 0 1 {name=l29 sig_type=std_logic lab=vss}
T {column replica, 1 pF: the replica
output settles like OUT on its
column line} 1800 140 0 0 0.15 0.15 {}
T {StrongARM latch} -330 620 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -40 430 0 0 {name=CP1 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
N -40 400 80 400 {}
N -40 460 -40 480 {}
C {lab_pin.sym} -40 480 0 1 {name=l14 sig_type=std_logic lab=vss}
T {100 fF on each preamp output: the
latch tail's rise from vss kicks p1
and p2 through the pair's gate
capacitance, unequally when the
inputs are far apart, and a large
input read inverted without it} -400 470 0 0 0.15 0.15 {}
N 700 120 760 120 {}
N 760 120 760 400 {}
N 760 400 760 620 {}
N 720 620 760 620 {}
C {lab_wire.sym} 760 260 0 1 {name=w6 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cmim.sym} 880 430 0 1 {name=CP2 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
N 760 400 880 400 {}
N 880 460 880 480 {}
C {lab_pin.sym} 880 480 0 1 {name=l15 sig_type=std_logic lab=vss}
T {same as CP1} 900 470 0 0 0.15 0.15 {}
T {Replica of the column buffer} 1000 -380 0 0 0.4 0.4 {}
T {one of three colbuf load units,
drawn apart so each draws
its own mismatch} 850 -200 0 0 0.15 0.15 {}
