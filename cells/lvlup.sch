v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {opin.sym} -400 80 0 0 {name=p2 lab=out}
C {opin.sym} -400 120 0 0 {name=p3 lab=out_b}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vlogic}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
T {BETSI level shifter} -100 -300 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {complement of in on vlogic} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vlogic}
T {twice the NMOS width for equal edges} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MN1 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sees only vlogic at the gate: wide enough to beat MP1 with 4x margin at ss_cold} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 240 0 0 {name=MN2 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 340 240 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 380 270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same as MN1} 400 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MP1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 510 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 480 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {weak cross-coupled load; a stronger one slows the flip} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 480 0 0 {name=MP2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l22 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 510 0 1 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 480 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {same as MP1} 400 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MN3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 720 0 0 {name=l26 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 750 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l28 sig_type=std_logic lab=vss}
T {output inverter for 50 fF of gate load} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 720 0 0 {name=MP3 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 720 0 0 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 750 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 720 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {twice the NMOS width for equal edges} 400 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MN4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l33 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -20 960 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 990 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same as MN3} 40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 960 0 0 {name=MP4 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 960 0 0 {name=l38 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 990 0 1 {name=l39 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 380 960 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {same as MP3} 400 1000 0 0 0.15 0.15 {}
