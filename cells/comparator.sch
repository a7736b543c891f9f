v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 120 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 160 0 0 {name=p4 lab=strobe_b}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 240 0 0 {name=p6 lab=vbc}
C {ipin.sym} -400 280 0 0 {name=p7 lab=en}
C {ipin.sym} -400 320 0 0 {name=p8 lab=en_b}
C {opin.sym} -400 360 0 0 {name=p9 lab=dout}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vlogic}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
T {BETSI comparator} -100 -300 0 0 0.6 0.6 {}
T {The preamp stays on while en is high and takes the latch kickback on its diode loads, so inp and rep see neither the latch nor its reset.} -100 -180 0 0 0.2 0.2 {}
T {While strobe is low the latch tail, the pair drains and both outputs are held at vss and set_b and rst_b at vdd, so no node keeps charge from the last decision.} -100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MF w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=rep}
T {copy of the colbuf follower, body to source} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=ML1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one of three colbuf load units, drawn apart so each draws its own mismatch} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=ML2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {same as ML1} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=ML3 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as ML1} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MC1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {copy of the colbuf cascode, one unit} 1480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MC2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {same as MC1} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 240 0 0 {name=MC3 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l25 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 340 240 0 0 {name=l26 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 380 270 0 1 {name=l27 sig_type=std_logic lab=rep}
C {lab_pin.sym} 380 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {same as MC1} 400 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=MEP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 270 0 1 {name=l31 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 740 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {passes vbp to the load gates; no DC current, so no drop} 760 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 240 0 0 {name=MEU w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 270 0 1 {name=l35 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1100 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {load gates to vdd while en is low: replica and preamp draw nothing} 1120 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 240 0 0 {name=MIT w=2u l=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l38 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1460 270 0 1 {name=l39 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1460 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {preamp tail, two load units (2 uA)} 1480 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MI1 w=80u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -20 480 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 510 0 1 {name=l43 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 480 0 1 {name=l44 sig_type=std_logic lab=ptail}
T {preamp pair, 80 um2 each (0.7 mV sigma across the pair); on through calibration, so a strobe never moves its channel charge} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 480 0 0 {name=MI2 w=80u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l45 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 340 480 0 0 {name=l46 sig_type=std_logic lab=rep}
C {lab_pin.sym} 380 510 0 1 {name=l47 sig_type=std_logic lab=p2}
C {lab_pin.sym} 380 480 0 1 {name=l48 sig_type=std_logic lab=ptail}
T {same as MI1} 400 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MIL1 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l49 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 480 0 0 {name=l50 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 510 0 1 {name=l51 sig_type=std_logic lab=l1}
C {lab_pin.sym} 740 480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {upper half of a 1 x 20 um diode load, long for a preamp gain near 7 at tt} 760 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=MIL2 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l53 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1060 480 0 0 {name=l54 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1100 510 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {lower half, a separate device because the kit models stop at 10 um} 1120 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=MIL3 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l57 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 480 0 0 {name=l58 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 510 0 1 {name=l59 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1460 480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {same as MIL1} 1480 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MIL4 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=l2}
C {lab_pin.sym} -20 720 0 0 {name=l62 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as MIL2} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 720 0 0 {name=MIO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l65 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 340 720 0 0 {name=l66 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 380 750 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {tail to vss while en is low, so the well and both loads sit at a known level} 400 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 720 0 0 {name=MT w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 720 0 0 {name=l70 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 740 750 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 720 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {latch tail switch} 760 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 720 0 0 {name=MRT w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 720 0 0 {name=l74 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1100 750 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {tail to vss while strobe is low, so it starts each decision from the same level} 1120 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 720 0 0 {name=MS1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 720 0 0 {name=l78 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 750 0 1 {name=l79 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1460 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {latch pair, 4 um2 each: small, so its kickback into the preamp outputs stays below their swing, and its offset is divided by the preamp gain} 1480 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MS2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 960 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 990 0 1 {name=l83 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same as MS1} 40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 960 0 0 {name=MP1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l85 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 960 0 0 {name=l86 sig_type=std_logic lab=o2}
C {lab_pin.sym} 380 990 0 1 {name=l87 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 960 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, 16 um2 for matching} 400 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 960 0 0 {name=MP2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l89 sig_type=std_logic lab=a2}
C {lab_pin.sym} 700 960 0 0 {name=l90 sig_type=std_logic lab=o1}
C {lab_pin.sym} 740 990 0 1 {name=l91 sig_type=std_logic lab=o2}
C {lab_pin.sym} 740 960 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {same as MP1} 760 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 960 0 0 {name=MN1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l93 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1060 960 0 0 {name=l94 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1100 990 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 960 0 1 {name=l96 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, 8 um2 for matching} 1120 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 960 0 0 {name=MN2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l97 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 960 0 0 {name=l98 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1460 990 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 960 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same as MN1} 1480 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l101 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 1200 0 0 {name=l102 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 20 1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {reset o1 low while strobe is low} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1200 0 0 {name=MR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l105 sig_type=std_logic lab=o2}
C {lab_pin.sym} 340 1200 0 0 {name=l106 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 380 1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same as MR1} 400 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MR3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l109 sig_type=std_logic lab=a1}
C {lab_pin.sym} 700 1200 0 0 {name=l110 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 740 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {reset a1 low while strobe is low} 760 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=MR4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l113 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1060 1200 0 0 {name=l114 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1100 1230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {same as MR3} 1120 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=MNS1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l117 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1420 1200 0 0 {name=l118 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1460 1230 0 1 {name=l119 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1460 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {o2 high sets the latch} 1480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MNS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l121 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 1440 0 0 {name=l122 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l124 sig_type=std_logic lab=vss}
T {gated by strobe} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1440 0 0 {name=MPS1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1410 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1440 0 0 {name=l126 sig_type=std_logic lab=o2}
C {lab_pin.sym} 380 1470 0 1 {name=l127 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 380 1440 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {minimum size} 400 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1440 0 0 {name=MPS2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1440 0 0 {name=l130 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 740 1470 0 1 {name=l131 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 740 1440 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {minimum size} 760 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1440 0 0 {name=MNR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l133 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1060 1440 0 0 {name=l134 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1100 1470 0 1 {name=l135 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1100 1440 0 1 {name=l136 sig_type=std_logic lab=vss}
T {o1 high resets the latch; loads o1 like o2} 1120 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1440 0 0 {name=MNR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l137 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1420 1440 0 0 {name=l138 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1460 1470 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1440 0 1 {name=l140 sig_type=std_logic lab=vss}
T {gated by strobe} 1480 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=MPR1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l142 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1710 0 1 {name=l143 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 20 1680 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {minimum size} 40 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1680 0 0 {name=MPR2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1650 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1680 0 0 {name=l146 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 380 1710 0 1 {name=l147 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 380 1680 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {minimum size} 400 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1680 0 0 {name=MNQ1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l149 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 1680 0 0 {name=l150 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 740 1710 0 1 {name=l151 sig_type=std_logic lab=nq}
C {lab_pin.sym} 740 1680 0 1 {name=l152 sig_type=std_logic lab=vss}
T {NAND latch, minimum size} 760 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1680 0 0 {name=MNQ2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1650 0 1 {name=l153 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1060 1680 0 0 {name=l154 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 1710 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1680 0 1 {name=l156 sig_type=std_logic lab=vss}
T {minimum size} 1120 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1680 0 0 {name=MPQ1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1680 0 0 {name=l158 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1460 1710 0 1 {name=l159 sig_type=std_logic lab=q}
C {lab_pin.sym} 1460 1680 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {minimum size} 1480 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MPQ2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l162 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1950 0 1 {name=l163 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1920 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {minimum size} 40 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1920 0 0 {name=MNB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1890 0 1 {name=l165 sig_type=std_logic lab=qb}
C {lab_pin.sym} 340 1920 0 0 {name=l166 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 380 1950 0 1 {name=l167 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 380 1920 0 1 {name=l168 sig_type=std_logic lab=vss}
T {minimum size} 400 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1920 0 0 {name=MNB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l169 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 700 1920 0 0 {name=l170 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 1950 0 1 {name=l171 sig_type=std_logic lab=nqe}
C {lab_pin.sym} 740 1920 0 1 {name=l172 sig_type=std_logic lab=vss}
T {minimum size} 760 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1920 0 0 {name=MNE w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1890 0 1 {name=l173 sig_type=std_logic lab=nqe}
C {lab_pin.sym} 1060 1920 0 0 {name=l174 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 1950 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1920 0 1 {name=l176 sig_type=std_logic lab=vss}
T {with MPE makes qb a three-input NAND, so en low sets qb without a fight} 1120 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1920 0 0 {name=MPB1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1920 0 0 {name=l178 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1460 1950 0 1 {name=l179 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1460 1920 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {minimum size} 1480 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=MPB2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l182 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2190 0 1 {name=l183 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {minimum size} 40 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2160 0 0 {name=MPE w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2130 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2160 0 0 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 2190 0 1 {name=l187 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 2160 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {holds dout low while en is low, so the latch starts from a known state} 400 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2160 0 0 {name=MNO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l189 sig_type=std_logic lab=dout}
C {lab_pin.sym} 700 2160 0 0 {name=l190 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 2190 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2160 0 1 {name=l192 sig_type=std_logic lab=vss}
T {output inverter on vlogic} 760 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2160 0 0 {name=MPO w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2130 0 1 {name=l193 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1060 2160 0 0 {name=l194 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 2190 0 1 {name=l195 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1100 2160 0 1 {name=l196 sig_type=std_logic lab=vlogic}
T {n-well at vlogic; qb at vdd turns it off} 1120 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2500 0 0 {name=CREP w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2500 2470 0 1 {name=l900 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2500 2530 0 1 {name=l901 sig_type=std_logic lab=vss}
T {column replica, 1 pF: the replica output settles like OUT on its column line} 2540 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2800 0 0 {name=CP1 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2500 2770 0 1 {name=l902 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2500 2830 0 1 {name=l903 sig_type=std_logic lab=vss}
T {100 fF on each preamp output: the latch tail's rise from vss kicks p1 and p2 through the pair's gate capacitance, unequally when the inputs are far apart, and a large input read inverted without it} 2540 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 3100 0 0 {name=CP2 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2500 3070 0 1 {name=l904 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2500 3130 0 1 {name=l905 sig_type=std_logic lab=vss}
T {same as CP1} 2540 3140 0 0 0.15 0.15 {}
