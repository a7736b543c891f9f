v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 0 0 0 {name=p1 lab=in}
C {opin.sym} 940 -100 0 0 {name=p2 lab=out}
C {opin.sym} 680 -100 0 0 {name=p3 lab=out_b}
C {iopin.sym} -80 400 0 0 {name=p4 lab=vdd}
C {iopin.sym} -80 440 0 0 {name=p5 lab=vlogic}
C {iopin.sym} -80 480 0 0 {name=p6 lab=vss}
T {BETSI level shifter} -80 -460 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 280 0 0 {name=MNI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 330 0 1 {name=l3 sig_type=std_logic lab=vss}
N 100 310 100 330 {}
N 100 280 100 310 {}
T {complement of in
on vlogic} 180 270 0 0 0.15 0.15 {}
N -60 0 40 0 {}
N 40 0 140 0 {}
N 40 0 40 160 {}
N 40 160 40 280 {}
N 40 160 60 160 {}
N 40 280 60 280 {}
N 100 190 100 220 {}
N 100 220 100 250 {}
N 100 220 420 220 {}
N 420 220 420 0 {}
N 420 0 400 0 {}
C {lab_wire.sym} 300 220 0 0 {name=w1 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 160 0 0 {name=MPI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 110 0 1 {name=l5 sig_type=std_logic lab=vlogic}
N 100 130 100 110 {}
N 100 160 100 130 {}
T {twice the NMOS width
for equal edges} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MN1 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 1 {name=l11 sig_type=std_logic lab=vss}
N 180 0 180 30 {}
N 180 30 180 50 {}
T {sees only vlogic at the gate:
wide enough to beat MP1 with
4x margin at ss_cold} 200 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 1 {name=MN2 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 50 0 1 {name=l15 sig_type=std_logic lab=vss}
N 360 0 360 30 {}
N 360 30 360 50 {}
T {same as MN1} 440 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 1 {name=MP1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 180 -200 180 -230 {}
N 180 -230 180 -250 {}
T {weak cross-coupled load;
a stronger one slows the flip} -80 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -200 0 0 {name=MP2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -250 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 360 -200 360 -230 {}
N 360 -230 360 -250 {}
T {same as MP1} 420 -220 0 0 0.15 0.15 {}
N 180 -170 180 -140 {}
N 180 -140 180 -30 {}
C {lab_wire.sym} 180 -70 0 1 {name=w2 sig_type=std_logic lab=xn}
N 360 -170 360 -100 {}
N 360 -100 360 -30 {}
N 320 -200 300 -200 {}
N 300 -200 300 -140 {}
N 300 -140 180 -140 {}
N 220 -200 240 -200 {}
N 240 -200 240 -100 {}
N 240 -100 360 -100 {}
N 360 -100 540 -100 {}
C {lab_wire.sym} 460 -100 0 0 {name=w3 sig_type=std_logic lab=xp}
N 300 -200 300 -300 {}
N 300 -300 800 -300 {}
N 800 -300 800 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l27 sig_type=std_logic lab=vss}
N 860 0 860 30 {}
N 860 30 860 50 {}
T {output inverter for
50 fF of gate load} 940 -10 0 0 0.15 0.15 {}
N 820 -200 800 -200 {}
N 800 -200 800 0 {}
N 800 0 820 0 {}
N 860 -170 860 -100 {}
N 860 -100 860 -30 {}
N 860 -100 940 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -200 0 0 {name=MP3 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 860 -200 860 -230 {}
N 860 -230 860 -250 {}
T {twice the NMOS width
for equal edges} 930 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 0 {name=MN4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 50 0 1 {name=l35 sig_type=std_logic lab=vss}
N 600 0 600 30 {}
N 600 30 600 50 {}
T {same as MN3} 680 -10 0 0 0.15 0.15 {}
N 560 -200 540 -200 {}
N 540 -200 540 -100 {}
N 540 -100 540 0 {}
N 540 0 560 0 {}
N 600 -170 600 -100 {}
N 600 -100 600 -30 {}
N 600 -100 680 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -200 0 0 {name=MP4 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -250 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 600 -200 600 -230 {}
N 600 -230 600 -250 {}
T {same as MP3} 670 -220 0 0 0.15 0.15 {}
