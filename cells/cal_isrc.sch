v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 1800 0 0 {name=p1 lab=iref}
C {opin.sym} 860 1280 0 0 {name=p2 lab=out}
C {iopin.sym} 440 1290 0 0 {name=p3 lab=dump}
C {ipin.sym} -20 1440 0 0 {name=p4 lab=on}
C {ipin.sym} -20 1480 0 0 {name=p5 lab=on_b}
C {ipin.sym} -20 1520 0 0 {name=p8 lab=ibias_on}
C {iopin.sym} -20 1560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -20 1600 0 0 {name=p7 lab=vss}
T {BETSI calibration current source} -220 -560 0 0 0.6 0.6 {}
T {Reference and output mirrors are each thirteen 4u x 10u devices in series
(W/L = 4/130, 520 um2): 40 nA in strong inversion, gm/I near 6, sigma(I) about 0.2 %.
The gates (g, about 3.5 pF) are driven by a PMOS follower from the reference drain d,
which carries a 1 pF MIM. The follower loop crosses near 21 to 32 kHz with 63 to 70
degrees of margin, whatever the pin's capacitance.
The pin is held about one VGS above ground by a regulated cascode (MCG, MA) whose loop
gain is only 3.4 to 3.8, set by the MA to diode-stack ratio, so a 0.2 to 10 pF pin
settles in a few us and the pin loop keeps over 95 degrees at 0.2 pF. The stack current
equals IREF at DC whatever the regulator does. The pin stage runs from ibias_on, an
always-on tap of IBIAS, so it is biased whenever VDD is up (about 0.8 uA in all).} -220 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 1 {name=MR1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 0 320 0 {}
N 200 0 100 0 {}
N 200 30 200 50 {}
C {lab_wire.sym} 200 40 0 1 {name=w2 sig_type=std_logic lab=rs1}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 80 0 1 {name=MR2 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 80 320 80 {}
N 200 80 100 80 {}
N 200 110 200 130 {}
C {lab_wire.sym} 200 120 0 1 {name=w3 sig_type=std_logic lab=rs2}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 160 0 1 {name=MR3 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 160 320 160 {}
N 200 160 100 160 {}
N 200 190 200 210 {}
C {lab_wire.sym} 200 200 0 1 {name=w4 sig_type=std_logic lab=rs3}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 240 0 1 {name=MR4 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 240 320 240 {}
N 200 240 100 240 {}
N 200 270 200 290 {}
C {lab_wire.sym} 200 280 0 1 {name=w5 sig_type=std_logic lab=rs4}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 320 0 1 {name=MR5 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 320 320 320 {}
N 200 320 100 320 {}
N 200 350 200 370 {}
C {lab_wire.sym} 200 360 0 1 {name=w6 sig_type=std_logic lab=rs5}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 400 0 1 {name=MR6 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 400 320 400 {}
N 200 400 100 400 {}
N 200 430 200 450 {}
C {lab_wire.sym} 200 440 0 1 {name=w7 sig_type=std_logic lab=rs6}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 480 0 1 {name=MR7 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 480 320 480 {}
N 200 480 100 480 {}
N 200 510 200 530 {}
C {lab_wire.sym} 200 520 0 1 {name=w8 sig_type=std_logic lab=rs7}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 560 0 1 {name=MR8 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 560 320 560 {}
N 200 560 100 560 {}
N 200 590 200 610 {}
C {lab_wire.sym} 200 600 0 1 {name=w9 sig_type=std_logic lab=rs8}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 640 0 1 {name=MR9 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 640 320 640 {}
N 200 640 100 640 {}
N 200 670 200 690 {}
C {lab_wire.sym} 200 680 0 1 {name=w10 sig_type=std_logic lab=rs9}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 720 0 1 {name=MR10 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 720 320 720 {}
N 200 720 100 720 {}
N 200 750 200 770 {}
C {lab_wire.sym} 200 760 0 1 {name=w11 sig_type=std_logic lab=rs10}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 800 0 1 {name=MR11 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 800 320 800 {}
N 200 800 100 800 {}
N 200 830 200 850 {}
C {lab_wire.sym} 200 840 0 1 {name=w12 sig_type=std_logic lab=rs11}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 880 0 1 {name=MR12 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 880 320 880 {}
N 200 880 100 880 {}
N 200 910 200 930 {}
C {lab_wire.sym} 200 920 0 1 {name=w13 sig_type=std_logic lab=rs12}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 960 0 1 {name=MR13 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 960 320 960 {}
N 200 960 100 960 {}
N 200 990 200 1010 {}
C {lab_wire.sym} 200 1000 0 1 {name=w14 sig_type=std_logic lab=rc}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 40 0 0 {name=MO1 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 40 320 40 {}
N 440 40 540 40 {}
N 440 70 440 90 {}
C {lab_wire.sym} 440 80 0 0 {name=w16 sig_type=std_logic lab=os1}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=MO2 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 120 320 120 {}
N 440 120 540 120 {}
N 440 150 440 170 {}
C {lab_wire.sym} 440 160 0 0 {name=w17 sig_type=std_logic lab=os2}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MO3 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 200 320 200 {}
N 440 200 540 200 {}
N 440 230 440 250 {}
C {lab_wire.sym} 440 240 0 0 {name=w18 sig_type=std_logic lab=os3}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 280 0 0 {name=MO4 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 280 320 280 {}
N 440 280 540 280 {}
N 440 310 440 330 {}
C {lab_wire.sym} 440 320 0 0 {name=w19 sig_type=std_logic lab=os4}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 360 0 0 {name=MO5 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 360 320 360 {}
N 440 360 540 360 {}
N 440 390 440 410 {}
C {lab_wire.sym} 440 400 0 0 {name=w20 sig_type=std_logic lab=os5}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 440 0 0 {name=MO6 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 440 320 440 {}
N 440 440 540 440 {}
N 440 470 440 490 {}
C {lab_wire.sym} 440 480 0 0 {name=w21 sig_type=std_logic lab=os6}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MO7 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 520 320 520 {}
N 440 520 540 520 {}
N 440 550 440 570 {}
C {lab_wire.sym} 440 560 0 0 {name=w22 sig_type=std_logic lab=os7}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MO8 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 600 320 600 {}
N 440 600 540 600 {}
N 440 630 440 650 {}
C {lab_wire.sym} 440 640 0 0 {name=w23 sig_type=std_logic lab=os8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 680 0 0 {name=MO9 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 680 320 680 {}
N 440 680 540 680 {}
N 440 710 440 730 {}
C {lab_wire.sym} 440 720 0 0 {name=w24 sig_type=std_logic lab=os9}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 760 0 0 {name=MO10 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 760 320 760 {}
N 440 760 540 760 {}
N 440 790 440 810 {}
C {lab_wire.sym} 440 800 0 0 {name=w25 sig_type=std_logic lab=os10}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 840 0 0 {name=MO11 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 840 320 840 {}
N 440 840 540 840 {}
N 440 870 440 890 {}
C {lab_wire.sym} 440 880 0 0 {name=w26 sig_type=std_logic lab=os11}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 920 0 0 {name=MO12 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 920 320 920 {}
N 440 920 540 920 {}
N 440 950 440 970 {}
C {lab_wire.sym} 440 960 0 0 {name=w27 sig_type=std_logic lab=os12}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MO13 w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 1000 320 1000 {}
N 440 1000 540 1000 {}
N 440 1030 440 1050 {}
C {lab_wire.sym} 440 1040 0 0 {name=w28 sig_type=std_logic lab=oc}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1040 0 1 {name=MRC w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 1040 320 1040 {}
N 200 1040 100 1040 {}
N 200 -30 200 -50 {}
N 200 -50 100 -50 {}
N 200 -50 200 -70 {}
C {lab_pin.sym} 200 -70 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 100 -50 100 0 {}
N 100 0 100 80 {}
N 100 80 100 160 {}
N 100 160 100 240 {}
N 100 240 100 320 {}
N 100 320 100 400 {}
N 100 400 100 480 {}
N 100 480 100 560 {}
N 100 560 100 640 {}
N 100 640 100 720 {}
N 100 720 100 800 {}
N 100 800 100 880 {}
N 100 880 100 960 {}
N 100 960 100 1040 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1080 0 0 {name=MOC w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 1080 320 1080 {}
N 440 1080 540 1080 {}
N 440 10 440 -10 {}
N 440 -10 540 -10 {}
N 440 -10 440 -30 {}
C {lab_pin.sym} 440 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 540 -10 540 40 {}
N 540 40 540 120 {}
N 540 120 540 200 {}
N 540 200 540 280 {}
N 540 280 540 360 {}
N 540 360 540 440 {}
N 540 440 540 520 {}
N 540 520 540 600 {}
N 540 600 540 680 {}
N 540 680 540 760 {}
N 540 760 540 840 {}
N 540 840 540 920 {}
N 540 920 540 1000 {}
N 540 1000 540 1080 {}
N 320 -110 320 -80 {}
N 320 -80 320 0 {}
N 320 0 320 40 {}
N 320 40 320 80 {}
N 320 80 320 120 {}
N 320 120 320 160 {}
N 320 160 320 200 {}
N 320 200 320 240 {}
N 320 240 320 280 {}
N 320 280 320 320 {}
N 320 320 320 360 {}
N 320 360 320 400 {}
N 320 400 320 440 {}
N 320 440 320 480 {}
N 320 480 320 520 {}
N 320 520 320 560 {}
N 320 560 320 600 {}
N 320 600 320 640 {}
N 320 640 320 680 {}
N 320 680 320 720 {}
N 320 720 320 760 {}
N 320 760 320 800 {}
N 320 800 320 840 {}
N 320 840 320 880 {}
N 320 880 320 920 {}
N 320 920 320 960 {}
N 320 960 320 1000 {}
N 320 1000 320 1040 {}
N 320 1040 320 1080 {}
N 320 1080 320 1250 {}
C {lab_wire.sym} 320 1130 0 1 {name=w30 sig_type=std_logic lab=g}
T {mirror stack,
13 x 10 um,
each its own
mismatch draw} -40 440 0 0 0.15 0.15 {}
T {mirror stack,
13 x 10 um,
each its own
mismatch draw} 600 480 0 0 0.15 0.15 {}
T {wide-swing cascode on g:
65 times the stack W/L
leaves the stack about
0.25 V of VSD} -100 1010 0 0 0.15 0.15 {}
T {output cascode, holds the
mirror VSD as inn moves} 600 1060 0 0 0.15 0.15 {}
N 200 1070 200 1280 {}
N 200 1280 280 1280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1200 0 0 {name=MSO w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1200 0 0 {name=l35 sig_type=std_logic lab=on_b}
N 700 1200 800 1200 {}
C {lab_pin.sym} 800 1200 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 700 1230 700 1280 {}
N 700 1280 860 1280 {}
T {steer to the summing node} 720 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MSD w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l33 sig_type=std_logic lab=on}
N 440 1200 540 1200 {}
C {lab_pin.sym} 540 1200 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 440 1230 440 1290 {}
T {steer to dump, kept at VCM
so od does not move} 470 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1280 0 0 {name=MF w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 1280 320 1250 {}
N 320 1310 320 1330 {}
C {lab_pin.sym} 320 1330 0 1 {name=l31 sig_type=std_logic lab=vss}
T {gate follower, 4u x 1u for gm/C(g)
near 4 Meg rad/s; body on g in its
own n-well, which keeps d 1.2 V
or more above ground} -400 1180 0 0 0.15 0.15 {}
N 440 1110 440 1140 {}
N 440 1140 440 1170 {}
N 440 1140 700 1140 {}
N 700 1140 700 1170 {}
C {lab_wire.sym} 540 1140 0 1 {name=w32 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 0 {name=MK w=4u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -140 320 -170 {}
N 320 -170 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 280 -140 260 -140 {}
N 260 -140 260 -80 {}
N 260 -80 320 -80 {}
T {follower load, one stack unit at the stack VSG,
so 13 x IREF (0.52 uA). It pulls harder as g falls,
so g recovers quickly at power-up, and it needs
no bias before EN.} 400 -250 0 0 0.15 0.15 {}
N 200 1280 200 1500 {}
N 200 1500 200 1700 {}
C {lab_wire.sym} 200 1620 0 1 {name=w37 sig_type=std_logic lab=d}
C {sg13g2_pr/cap_cmim.sym} 120 1560 0 0 {name=CD w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
N 120 1530 120 1500 {}
N 120 1500 200 1500 {}
N 120 1590 120 1610 {}
C {lab_pin.sym} 120 1610 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1 pF on d: the follower
loop's dominant pole once
the pin is isolated} 20 1640 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1450 0 0 {name=MU w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 1420 320 1400 {}
C {lab_pin.sym} 320 1400 0 1 {name=l39 sig_type=std_logic lab=g}
N 280 1450 260 1450 {}
C {lab_pin.sym} 260 1450 0 0 {name=l40 sig_type=std_logic lab=c}
N 320 1450 360 1450 {}
C {lab_pin.sym} 360 1450 0 1 {name=l41 sig_type=std_logic lab=vss}
N 320 1480 320 1500 {}
N 320 1500 200 1500 {}
T {start-up: while d is
below the pin's level it
pulls g down and feeds the
pin from MK; off in use
(c - d below 0.3 V)} 380 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1730 0 1 {name=MCG w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 1730 160 1730 {}
C {lab_pin.sym} 160 1730 0 0 {name=l42 sig_type=std_logic lab=vss}
N 240 1730 440 1730 {}
N 200 1760 200 1800 {}
N -20 1800 200 1800 {}
T {common gate at 40 nA,
weak inversion, gm/I near
27 /V} 60 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1650 0 0 {name=MPC w=1u l=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 440 1650 440 1620 {}
N 440 1620 440 1600 {}
C {lab_pin.sym} 440 1600 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 400 1650 380 1650 {}
C {lab_pin.sym} 380 1650 0 0 {name=l44 sig_type=std_logic lab=ibias_on}
N 440 1680 440 1730 {}
N 440 1730 440 1770 {}
C {lab_wire.sym} 440 1710 0 1 {name=w45 sig_type=std_logic lab=c}
T {twice the tap,
0.55 uA into c} 300 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1760 0 1 {name=MA w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1730 440 1730 {}
N 580 1760 600 1760 {}
C {lab_pin.sym} 600 1760 0 1 {name=l46 sig_type=std_logic lab=iref}
N 540 1760 500 1760 {}
C {lab_pin.sym} 500 1760 0 0 {name=l47 sig_type=std_logic lab=vss}
N 540 1790 540 1810 {}
C {lab_pin.sym} 540 1810 0 0 {name=l48 sig_type=std_logic lab=vss}
T {regulating amplifier, 0.39 uA;
the pin sits at its VGS,
0.49 to 0.66 V} 620 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=MD1 w=2.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 1800 400 1770 {}
N 400 1770 440 1770 {}
N 440 1800 480 1800 {}
C {lab_pin.sym} 480 1800 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1860 0 0 {name=MD2 w=5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 1860 400 1830 {}
N 400 1830 440 1830 {}
C {lab_wire.sym} 420 1830 0 1 {name=w50 sig_type=std_logic lab=cm}
N 440 1860 480 1860 {}
C {lab_pin.sym} 480 1860 0 1 {name=l51 sig_type=std_logic lab=vss}
N 440 1890 440 1910 {}
C {lab_pin.sym} 440 1910 0 1 {name=l52 sig_type=std_logic lab=vss}
T {diode stack, 1.25 times MCG
over MA, 0.16 uA: c sits at two
VGS and the loop gain, gm(MA)
over gm(diode)/2, is 3.4 to 3.8} 500 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1650 0 0 {name=MPD w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1650 940 1620 {}
N 940 1620 940 1600 {}
C {lab_pin.sym} 940 1600 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 940 1680 940 1700 {}
N 940 1700 900 1700 {}
N 900 1700 900 1650 {}
N 940 1700 940 1740 {}
C {lab_pin.sym} 940 1740 0 1 {name=l54 sig_type=std_logic lab=ibias_on}
T {diode for the always-on
tap, 0.28 uA, L = 4u as in
the bias cell} 980 1620 0 0 0.15 0.15 {}
