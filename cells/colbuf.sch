v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 20 0 0 {name=p1 lab=in}
C {opin.sym} 420 -60 0 0 {name=p2 lab=out}
C {ipin.sym} 60 140 0 0 {name=p3 lab=vbp}
C {ipin.sym} 60 180 0 0 {name=p4 lab=vbc}
C {iopin.sym} 60 220 0 0 {name=p5 lab=vdd}
C {iopin.sym} 60 260 0 0 {name=p6 lab=vss}
T {BETSI column buffer} 40 -400 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 20 0 0 {name=MF w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l3 sig_type=std_logic lab=vss}
N 300 20 300 -10 {}
N 300 50 300 70 {}
N 140 20 260 20 {}
T {follower in its own n-well,
body to source; wide for
low VSG, so OUT stays
below 2.3 V} 440 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -240 0 0 {name=ML[2:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -290 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -240 0 0 {name=l6 sig_type=std_logic lab=vbp}
N 300 -270 300 -290 {}
N 300 -240 300 -270 {}
T {3 uA load, three unit sources
as separate instances, each
with its own mismatch} 440 -260 0 0 0.15 0.15 {}
N 300 -210 300 -170 {}
C {lab_wire.sym} 300 -190 0 1 {name=w1 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -140 0 0 {name=MC[2:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -140 0 0 {name=l10 sig_type=std_logic lab=vbc}
N 300 -140 380 -140 {}
C {lab_pin.sym} 380 -140 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {cascode keeps the load
current flat over the
1.4 V swing} 440 -160 0 0 0.15 0.15 {}
N 300 -110 300 -60 {}
N 300 -60 300 -10 {}
N 300 -60 420 -60 {}
