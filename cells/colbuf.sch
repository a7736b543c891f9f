v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {opin.sym} -400 80 0 0 {name=p2 lab=out}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbc}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
T {BETSI column buffer} -100 -300 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MF w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=out}
T {follower in its own n-well, body to source; wide for low VSG, so OUT stays below 2.3 V} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=ML[2:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {3 uA load, three unit sources as separate instances, each with its own mismatch} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MC[2:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {cascode keeps the load current flat over the 1.4 V swing} 760 40 0 0 0.15 0.15 {}
