v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=iref}
C {opin.sym} -400 80 0 0 {name=p2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=dump}
C {ipin.sym} -400 160 0 0 {name=p4 lab=on}
C {ipin.sym} -400 200 0 0 {name=p5 lab=on_b}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {BETSI calibration current source} -100 -300 0 0 0.6 0.6 {}
T {Reference and output mirrors are each thirteen 4u x 10u devices in series (W/L = 4/130, 520 um2): 40 nA in strong inversion, gm/I near 6, sigma(I) about 0.2 %.
The gates (g, about 3.5 pF) are driven by a PMOS follower from the reference drain (iref), so IREF only has to charge the pin. The loop crosses near 25 kHz with 65 degrees of margin.} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror stack, 13 x 10 um, each its own mismatch draw} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MR2 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MR3 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MR4 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=g}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MR5 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=rs5}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MR6 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=rs5}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=rs6}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MR7 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=rs6}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=rs7}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MR8 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l29 sig_type=std_logic lab=rs7}
C {lab_pin.sym} 340 200 0 0 {name=l30 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 230 0 1 {name=l31 sig_type=std_logic lab=rs8}
C {lab_pin.sym} 380 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MR9 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l33 sig_type=std_logic lab=rs8}
C {lab_pin.sym} 700 200 0 0 {name=l34 sig_type=std_logic lab=g}
C {lab_pin.sym} 740 230 0 1 {name=l35 sig_type=std_logic lab=rs9}
C {lab_pin.sym} 740 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=MR10 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l37 sig_type=std_logic lab=rs9}
C {lab_pin.sym} 1060 200 0 0 {name=l38 sig_type=std_logic lab=g}
C {lab_pin.sym} 1100 230 0 1 {name=l39 sig_type=std_logic lab=rs10}
C {lab_pin.sym} 1100 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MR11 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l41 sig_type=std_logic lab=rs10}
C {lab_pin.sym} 1420 200 0 0 {name=l42 sig_type=std_logic lab=g}
C {lab_pin.sym} 1460 230 0 1 {name=l43 sig_type=std_logic lab=rs11}
C {lab_pin.sym} 1460 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MR12 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l45 sig_type=std_logic lab=rs11}
C {lab_pin.sym} 1780 200 0 0 {name=l46 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 230 0 1 {name=l47 sig_type=std_logic lab=rs12}
C {lab_pin.sym} 1820 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MR13 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=rs12}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 400 0 0 {name=MO1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l54 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 430 0 1 {name=l55 sig_type=std_logic lab=os1}
C {lab_pin.sym} 380 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {mirror stack, 13 x 10 um, each its own mismatch draw} 400 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MO2 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l57 sig_type=std_logic lab=os1}
C {lab_pin.sym} 700 400 0 0 {name=l58 sig_type=std_logic lab=g}
C {lab_pin.sym} 740 430 0 1 {name=l59 sig_type=std_logic lab=os2}
C {lab_pin.sym} 740 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 400 0 0 {name=MO3 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l61 sig_type=std_logic lab=os2}
C {lab_pin.sym} 1060 400 0 0 {name=l62 sig_type=std_logic lab=g}
C {lab_pin.sym} 1100 430 0 1 {name=l63 sig_type=std_logic lab=os3}
C {lab_pin.sym} 1100 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MO4 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l65 sig_type=std_logic lab=os3}
C {lab_pin.sym} 1420 400 0 0 {name=l66 sig_type=std_logic lab=g}
C {lab_pin.sym} 1460 430 0 1 {name=l67 sig_type=std_logic lab=os4}
C {lab_pin.sym} 1460 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MO5 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l69 sig_type=std_logic lab=os4}
C {lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 430 0 1 {name=l71 sig_type=std_logic lab=os5}
C {lab_pin.sym} 1820 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO6 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=os5}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=os6}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=MO7 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l77 sig_type=std_logic lab=os6}
C {lab_pin.sym} 340 600 0 0 {name=l78 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 630 0 1 {name=l79 sig_type=std_logic lab=os7}
C {lab_pin.sym} 380 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MO8 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l81 sig_type=std_logic lab=os7}
C {lab_pin.sym} 700 600 0 0 {name=l82 sig_type=std_logic lab=g}
C {lab_pin.sym} 740 630 0 1 {name=l83 sig_type=std_logic lab=os8}
C {lab_pin.sym} 740 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 600 0 0 {name=MO9 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l85 sig_type=std_logic lab=os8}
C {lab_pin.sym} 1060 600 0 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 1100 630 0 1 {name=l87 sig_type=std_logic lab=os9}
C {lab_pin.sym} 1100 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MO10 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l89 sig_type=std_logic lab=os9}
C {lab_pin.sym} 1420 600 0 0 {name=l90 sig_type=std_logic lab=g}
C {lab_pin.sym} 1460 630 0 1 {name=l91 sig_type=std_logic lab=os10}
C {lab_pin.sym} 1460 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MO11 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l93 sig_type=std_logic lab=os10}
C {lab_pin.sym} 1780 600 0 0 {name=l94 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 630 0 1 {name=l95 sig_type=std_logic lab=os11}
C {lab_pin.sym} 1820 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MO12 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=os11}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=os12}
C {lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 800 0 0 {name=MO13 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l101 sig_type=std_logic lab=os12}
C {lab_pin.sym} 340 800 0 0 {name=l102 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 830 0 1 {name=l103 sig_type=std_logic lab=oc}
C {lab_pin.sym} 380 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MRC w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l105 sig_type=std_logic lab=rc}
C {lab_pin.sym} 700 800 0 0 {name=l106 sig_type=std_logic lab=g}
C {lab_pin.sym} 740 830 0 1 {name=l107 sig_type=std_logic lab=iref}
C {lab_pin.sym} 740 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {wide-swing cascode on g: 65 times the stack W/L leaves the stack about 0.25 V of VSD} 760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 800 0 0 {name=MOC w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l109 sig_type=std_logic lab=oc}
C {lab_pin.sym} 1060 800 0 0 {name=l110 sig_type=std_logic lab=g}
C {lab_pin.sym} 1100 830 0 1 {name=l111 sig_type=std_logic lab=od}
C {lab_pin.sym} 1100 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {output cascode, holds the mirror VSD as inn moves} 1120 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 800 0 0 {name=MSO w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l113 sig_type=std_logic lab=od}
C {lab_pin.sym} 1420 800 0 0 {name=l114 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1460 830 0 1 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {steer to the summing node} 1480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=MSD w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l117 sig_type=std_logic lab=od}
C {lab_pin.sym} 1780 800 0 0 {name=l118 sig_type=std_logic lab=on}
C {lab_pin.sym} 1820 830 0 1 {name=l119 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1820 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {steer to dump, kept at VCM so od does not move} 1840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MF w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=g}
T {gate follower, 4u x 1u for gm/C(g) near 4 Meg rad/s; body on g in its own n-well, which keeps iref 1.2 V or more above ground} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1000 0 0 {name=MK w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l126 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 1030 0 1 {name=l127 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 1000 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {follower load, one stack unit at the stack VSG, so 13 x IREF (0.52 uA). It pulls harder as g falls, so g recovers quickly at power-up, and it needs no bias before EN.} 400 1040 0 0 0.15 0.15 {}
