v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 -700 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=vcm}
C {opin.sym} 3900 -300 0 1 {name=p3 lab=out}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=rst_b}
C {ipin.sym} -400 20 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 60 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 100 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 140 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 180 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 220 0 0 {name=p11 lab=trim_b4}
C {ipin.sym} -400 260 0 0 {name=p12 lab=trim_b3}
C {ipin.sym} -400 300 0 0 {name=p13 lab=trim_b2}
C {ipin.sym} -400 340 0 0 {name=p14 lab=trim_b1}
C {ipin.sym} -400 380 0 0 {name=p15 lab=trim_b0}
C {ipin.sym} -400 420 0 0 {name=p16 lab=vbp}
C {ipin.sym} -400 460 0 0 {name=p17 lab=vbn}
C {iopin.sym} -400 500 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 540 0 0 {name=p19 lab=vss}
T {BETSI CTIA core} 0 -1000 0 0 0.6 0.6 {}
T {Two-stage Miller OTA, trimmed MIM feedback and reset switch. vbn is not used by this OTA.} 0 -940 0 0 0.3 0.3 {}
T {OTA} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -420 0 0 {name=MT[3:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -420 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -420 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {tail, 4 uA from four unit sources:
gm1 over Cc sets the settling
after the calibration charge} 350 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M1 w=24u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -200 0 1 {name=M2 w=24u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair near weak inversion
keeps VSG low, so the tail
keeps headroom at VCM = 1.8 V
and 3.0 V} -60 -150 0 0 0.15 0.15 {}
N 340 -390 340 -300 {}
N 120 -300 340 -300 {}
N 340 -300 520 -300 {}
N 120 -300 120 -230 {}
N 520 -300 520 -230 {}
N 120 -200 150 -200 {}
N 150 -200 150 -260 {}
N 150 -260 120 -260 {}
N 520 -200 490 -200 {}
N 490 -200 490 -260 {}
N 490 -260 520 -260 {}
C {lab_wire.sym} 340 -300 0 0 {name=w1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 -200 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 0 0 1 {name=M3[1:0] w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M4[1:0] w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {mirror load, long for gain,
1 uA per unit} -60 50 0 0 0.15 0.15 {}
N 120 -170 120 -60 {}
N 120 -60 120 -30 {}
N 120 -60 200 -60 {}
N 200 -60 200 0 {}
N 160 0 200 0 {}
N 200 0 480 0 {}
C {lab_wire.sym} 160 -60 0 0 {name=w2 sig_type=std_logic lab=d1}
N 520 -170 520 -100 {}
N 520 -100 520 -30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -420 0 0 {name=M7[4:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -450 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -420 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -420 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {second-stage load, 5 uA} 910 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=M6 w=2u l=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {second stage (m = 5), 5 uA at
the same density as M4, so n1
sits at the mirror VGS} 910 40 0 0 0.15 0.15 {}
N 520 -100 640 -100 {}
N 640 -100 760 -100 {}
N 760 -100 760 0 {}
N 760 0 860 0 {}
C {lab_wire.sym} 700 -100 0 0 {name=w3 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 640 -200 0 0 {name=RZ w=0.5e-6 l=22e-6 m=1 b=0 body=vss model=rhigh spiceprefix=X}
N 640 -170 640 -100 {}
N 640 -230 640 -260 {}
N 640 -260 760 -260 {}
C {lab_wire.sym} 700 -260 0 0 {name=w4 sig_type=std_logic lab=nz}
C {sg13g2_pr/cap_cmim.sym} 760 -290 0 0 {name=CC w=30u l=44u m=1 model=cap_cmim spiceprefix=X}
N 900 -390 900 -340 {}
N 900 -340 900 -200 {}
N 900 -200 900 -30 {}
N 760 -320 760 -340 {}
N 760 -340 900 -340 {}
T {nulling resistor, about 65 kOhm:
its zero below the output pole
buys phase margin in reset at ff_hot} 560 -330 0 0 0.15 0.15 {}
T {Miller cap 2 pF: GBW near 0.9 MHz
into the 2.9 pF reset load} 780 -260 0 0 0.15 0.15 {}
N 900 -200 1000 -200 {}
N 1000 -200 1000 -300 {}
N 80 -200 0 -200 {}
N 0 -200 0 -700 {}
N -60 -700 0 -700 {}
T {Feedback and reset} 1040 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -500 0 0 {name=CF[29:0] w=1.14e-6 l=1.15e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed feedback,
30 unit MIMs, 64.5 fF here,
71 fF with each unit's wiring
as extracted; code 12 then
gives 100 fF} 1130 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -500 0 0 {name=MRN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -500 0 1 {name=MRP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -500 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1300 -500 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -500 0 1 {name=l16 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1400 -500 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {reset switch} 1250 -420 0 0 0.15 0.15 {}
N 1100 -530 1100 -700 {}
N 1100 -470 1100 -300 {}
N 1300 -530 1300 -700 {}
N 1300 -470 1300 -300 {}
N 1400 -530 1400 -700 {}
N 1400 -470 1400 -300 {}
T {Trim array: each bit's bottom plate selected to out or parked on vcm} 1600 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -620 0 0 {name=CT4[15:0] w=1.14e-6 l=1.15e-6 m=1 model=cap_cmim spiceprefix=X}
T {trim bit 4,
sixteen units} 1830 -650 0 0 0.15 0.15 {}
N 1800 -650 1800 -700 {}
N 1800 -590 1800 -540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -440 0 0 {name=MS4N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -440 0 1 {name=MS4P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -440 0 0 {name=MP4N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -440 0 1 {name=MP4P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -440 0 0 {name=l18 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1620 -440 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -440 0 1 {name=l20 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1720 -440 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -440 0 0 {name=l22 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1880 -440 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -440 0 1 {name=l24 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1980 -440 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1620 -470 1620 -540 {}
N 1620 -540 1720 -540 {}
N 1720 -470 1720 -540 {}
N 1720 -540 1800 -540 {}
N 1800 -540 1880 -540 {}
N 1880 -470 1880 -540 {}
N 1880 -540 1980 -540 {}
N 1980 -470 1980 -540 {}
C {lab_wire.sym} 1840 -540 0 0 {name=w5 sig_type=std_logic lab=tb4}
N 1620 -410 1620 -300 {}
N 1720 -410 1720 -300 {}
C {lab_pin.sym} 1880 -410 0 1 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 -410 0 1 {name=l27 sig_type=std_logic lab=vcm}
T {select} 1580 -390 0 0 0.15 0.15 {}
T {park} 1860 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2260 -620 0 0 {name=CT3[7:0] w=1.14e-6 l=1.15e-6 m=1 model=cap_cmim spiceprefix=X}
T {trim bit 3,
eight units} 2290 -650 0 0 0.15 0.15 {}
N 2260 -650 2260 -700 {}
N 2260 -590 2260 -540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -440 0 0 {name=MS3N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -440 0 1 {name=MS3P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -440 0 0 {name=MP3N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -440 0 1 {name=MP3P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -440 0 0 {name=l28 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2080 -440 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -440 0 1 {name=l30 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 2180 -440 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -440 0 0 {name=l32 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 2340 -440 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -440 0 1 {name=l34 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2440 -440 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 2080 -470 2080 -540 {}
N 2080 -540 2180 -540 {}
N 2180 -470 2180 -540 {}
N 2180 -540 2260 -540 {}
N 2260 -540 2340 -540 {}
N 2340 -470 2340 -540 {}
N 2340 -540 2440 -540 {}
N 2440 -470 2440 -540 {}
C {lab_wire.sym} 2300 -540 0 0 {name=w6 sig_type=std_logic lab=tb3}
N 2080 -410 2080 -300 {}
N 2180 -410 2180 -300 {}
C {lab_pin.sym} 2340 -410 0 1 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2440 -410 0 1 {name=l37 sig_type=std_logic lab=vcm}
T {select} 2040 -390 0 0 0.15 0.15 {}
T {park} 2320 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2720 -620 0 0 {name=CT2[3:0] w=1.14e-6 l=1.15e-6 m=1 model=cap_cmim spiceprefix=X}
T {trim bit 2,
four units} 2750 -650 0 0 0.15 0.15 {}
N 2720 -650 2720 -700 {}
N 2720 -590 2720 -540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -440 0 0 {name=MS2N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -440 0 1 {name=MS2P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -440 0 0 {name=MP2N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -440 0 1 {name=MP2P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -440 0 0 {name=l38 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2540 -440 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -440 0 1 {name=l40 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 2640 -440 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -440 0 0 {name=l42 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 2800 -440 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 -440 0 1 {name=l44 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2900 -440 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 2540 -470 2540 -540 {}
N 2540 -540 2640 -540 {}
N 2640 -470 2640 -540 {}
N 2640 -540 2720 -540 {}
N 2720 -540 2800 -540 {}
N 2800 -470 2800 -540 {}
N 2800 -540 2900 -540 {}
N 2900 -470 2900 -540 {}
C {lab_wire.sym} 2760 -540 0 0 {name=w7 sig_type=std_logic lab=tb2}
N 2540 -410 2540 -300 {}
N 2640 -410 2640 -300 {}
C {lab_pin.sym} 2800 -410 0 1 {name=l46 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2900 -410 0 1 {name=l47 sig_type=std_logic lab=vcm}
T {select} 2500 -390 0 0 0.15 0.15 {}
T {park} 2780 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3180 -620 0 0 {name=CT1[1:0] w=1.14e-6 l=1.15e-6 m=1 model=cap_cmim spiceprefix=X}
T {trim bit 1,
two units} 3210 -650 0 0 0.15 0.15 {}
N 3180 -650 3180 -700 {}
N 3180 -590 3180 -540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -440 0 0 {name=MS1N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -440 0 1 {name=MS1P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -440 0 0 {name=MP1N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -440 0 1 {name=MP1P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -440 0 0 {name=l48 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3000 -440 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 -440 0 1 {name=l50 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 3100 -440 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -440 0 0 {name=l52 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 3260 -440 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 -440 0 1 {name=l54 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3360 -440 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 3000 -470 3000 -540 {}
N 3000 -540 3100 -540 {}
N 3100 -470 3100 -540 {}
N 3100 -540 3180 -540 {}
N 3180 -540 3260 -540 {}
N 3260 -470 3260 -540 {}
N 3260 -540 3360 -540 {}
N 3360 -470 3360 -540 {}
C {lab_wire.sym} 3220 -540 0 0 {name=w8 sig_type=std_logic lab=tb1}
N 3000 -410 3000 -300 {}
N 3100 -410 3100 -300 {}
C {lab_pin.sym} 3260 -410 0 1 {name=l56 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3360 -410 0 1 {name=l57 sig_type=std_logic lab=vcm}
T {select} 2960 -390 0 0 0.15 0.15 {}
T {park} 3240 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3640 -620 0 0 {name=CT0 w=1.14e-6 l=1.15e-6 m=1 model=cap_cmim spiceprefix=X}
T {trim bit 0,
one unit} 3670 -650 0 0 0.15 0.15 {}
N 3640 -650 3640 -700 {}
N 3640 -590 3640 -540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -440 0 0 {name=MS0N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -440 0 1 {name=MS0P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -440 0 0 {name=MP0N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -440 0 1 {name=MP0P w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -440 0 0 {name=l58 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3460 -440 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 -440 0 1 {name=l60 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 3560 -440 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -440 0 0 {name=l62 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 3720 -440 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -440 0 1 {name=l64 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3820 -440 0 0 {name=l65 sig_type=std_logic lab=vdd}
N 3460 -470 3460 -540 {}
N 3460 -540 3560 -540 {}
N 3560 -470 3560 -540 {}
N 3560 -540 3640 -540 {}
N 3640 -540 3720 -540 {}
N 3720 -470 3720 -540 {}
N 3720 -540 3820 -540 {}
N 3820 -470 3820 -540 {}
C {lab_wire.sym} 3680 -540 0 0 {name=w9 sig_type=std_logic lab=tb0}
N 3460 -410 3460 -300 {}
N 3560 -410 3560 -300 {}
C {lab_pin.sym} 3720 -410 0 1 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3820 -410 0 1 {name=l67 sig_type=std_logic lab=vcm}
T {select} 3420 -390 0 0 0.15 0.15 {}
T {park} 3700 -390 0 0 0.15 0.15 {}
N 0 -700 1100 -700 {}
N 1100 -700 1300 -700 {}
N 1300 -700 1400 -700 {}
N 1400 -700 1800 -700 {}
N 1800 -700 2260 -700 {}
N 2260 -700 2720 -700 {}
N 2720 -700 3180 -700 {}
N 3180 -700 3640 -700 {}
N 1000 -300 1100 -300 {}
N 1100 -300 1300 -300 {}
N 1300 -300 1400 -300 {}
N 1400 -300 1620 -300 {}
N 1620 -300 1720 -300 {}
N 1720 -300 2080 -300 {}
N 2080 -300 2180 -300 {}
N 2180 -300 2540 -300 {}
N 2540 -300 2640 -300 {}
N 2640 -300 3000 -300 {}
N 3000 -300 3100 -300 {}
N 3100 -300 3460 -300 {}
N 3460 -300 3560 -300 {}
N 3560 -300 3900 -300 {}
