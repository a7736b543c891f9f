v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 160 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rst_b}
C {ipin.sym} -400 240 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 280 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 360 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 440 0 0 {name=p11 lab=trim_b4}
C {ipin.sym} -400 480 0 0 {name=p12 lab=trim_b3}
C {ipin.sym} -400 520 0 0 {name=p13 lab=trim_b2}
C {ipin.sym} -400 560 0 0 {name=p14 lab=trim_b1}
C {ipin.sym} -400 600 0 0 {name=p15 lab=trim_b0}
C {ipin.sym} -400 640 0 0 {name=p16 lab=vbp}
C {ipin.sym} -400 680 0 0 {name=p17 lab=vbn}
C {iopin.sym} -400 720 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p19 lab=vss}
T {BETSI CTIA core} -100 -300 0 0 0.6 0.6 {}
T {Two-stage Miller OTA, trimmed MIM feedback and reset switch. vbn is not used by this OTA.} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT w=2u l=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail, 4 uA from four unit sources: gm1 over Cc sets the settling after the calibration charge} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M1 w=24u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {pair near weak inversion keeps VSG low, so the tail keeps headroom at VCM = 1.8 V and 3.0 V} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M2 w=24u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {pair, non-inverting side} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M3 w=2u l=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror load, long for gain, 1 uA per unit} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M4 w=2u l=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror load, first-stage output} 1480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M6 w=2u l=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {second stage, 5 uA at the same density as M4, so n1 sits at the mirror VGS} 1840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M7 w=2u l=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {second-stage load, 5 uA} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CC w=30u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 230 0 1 {name=l30 sig_type=std_logic lab=nz}
T {Miller cap 2 pF: GBW near 0.9 MHz into the 2.9 pF reset load, low enough to keep the OTA noise through the CDS near 0.6 mV} 400 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 720 200 0 0 {name=RZ w=0.5e-6 l=22e-6 m=1 b=0 body=vss model=rhigh spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l31 sig_type=std_logic lab=nz}
C {lab_pin.sym} 720 230 0 1 {name=l32 sig_type=std_logic lab=n1}
T {nulling resistor, about 65 kOhm: its zero below the output pole buys phase margin in reset at ff_hot; more adds its own noise through Cc} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=CF w=1.14e-6 l=1.14e-6 m=35 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 230 0 1 {name=l34 sig_type=std_logic lab=out}
T {fixed feedback, 35 unit MIMs, 74.6 fF} 1120 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MRN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 200 0 0 {name=l36 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1460 230 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {reset switch} 1480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MRP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1780 200 0 0 {name=l40 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1820 230 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 200 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {reset switch} 1840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CT0 w=1.14e-6 l=1.14e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 1 {name=l44 sig_type=std_logic lab=tb0}
T {trim bit 0, one unit} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=MS0N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l45 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 340 400 0 0 {name=l46 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 380 430 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {select} 400 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MS0P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l49 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 700 400 0 0 {name=l50 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 740 430 0 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {select} 760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=MP0N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l53 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1060 400 0 0 {name=l54 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1100 430 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {park} 1120 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MP0P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l57 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1420 400 0 0 {name=l58 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1460 430 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1460 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {park} 1480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CT1 w=1.14e-6 l=1.14e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1800 430 0 1 {name=l62 sig_type=std_logic lab=tb1}
T {trim bit 1, two units} 1840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS1N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {select} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=MS1P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l67 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 340 600 0 0 {name=l68 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 380 630 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 600 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {select} 400 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MP1N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l71 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 700 600 0 0 {name=l72 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 740 630 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {park} 760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 600 0 0 {name=MP1P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l75 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1060 600 0 0 {name=l76 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1100 630 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {park} 1120 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=CT2 w=1.14e-6 l=1.14e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 570 0 1 {name=l79 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 630 0 1 {name=l80 sig_type=std_logic lab=tb2}
T {trim bit 2, four units} 1480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MS2N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l81 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1780 600 0 0 {name=l82 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1820 630 0 1 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {select} 1840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MS2P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l85 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -20 800 0 0 {name=l86 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 20 830 0 1 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {select} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=MP2N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l89 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 340 800 0 0 {name=l90 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 380 830 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {park} 400 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MP2P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l93 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 700 800 0 0 {name=l94 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 740 830 0 1 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {park} 760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=CT3 w=1.14e-6 l=1.14e-6 m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=l97 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 830 0 1 {name=l98 sig_type=std_logic lab=tb3}
T {trim bit 3, eight units} 1120 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=MS3N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l99 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1420 800 0 0 {name=l100 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1460 830 0 1 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 800 0 1 {name=l102 sig_type=std_logic lab=vss}
T {select} 1480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=MS3P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l103 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1780 800 0 0 {name=l104 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1820 830 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {select} 1840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MP3N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l107 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -20 1000 0 0 {name=l108 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 20 1030 0 1 {name=l109 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1000 0 1 {name=l110 sig_type=std_logic lab=vss}
T {park} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1000 0 0 {name=MP3P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l111 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 340 1000 0 0 {name=l112 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 380 1030 0 1 {name=l113 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 1000 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {park} 400 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1000 0 0 {name=CT4 w=1.14e-6 l=1.14e-6 m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l115 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 1030 0 1 {name=l116 sig_type=std_logic lab=tb4}
T {trim bit 4, sixteen units} 760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=MS4N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l117 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1060 1000 0 0 {name=l118 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1100 1030 0 1 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {select} 1120 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1000 0 0 {name=MS4P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l121 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1420 1000 0 0 {name=l122 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1460 1030 0 1 {name=l123 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {select} 1480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MP4N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l125 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1780 1000 0 0 {name=l126 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1820 1030 0 1 {name=l127 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {park} 1840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP4P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {park} 40 1240 0 0 0.15 0.15 {}
