v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vclamp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=clamp}
C {ipin.sym} -400 160 0 0 {name=p4 lab=clamp_b}
C {ipin.sym} -400 200 0 0 {name=p5 lab=sample}
C {ipin.sym} -400 240 0 0 {name=p6 lab=sample_b}
C {opin.sym} -400 280 0 0 {name=p7 lab=x}
C {opin.sym} -400 320 0 0 {name=p8 lab=hold}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
T {BETSI clamp-and-sample CDS} -100 -300 0 0 0.6 0.6 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCL w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=x}
T {clamp cap 1.95 pF: 100 times Csh keeps the CDS gain near 0.99} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 380 30 0 1 {name=l5 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {clamp to VCLAMP} 400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MCP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {clamp to VCLAMP} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MSN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1100 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sample switch, NMOS conducts over the whole 0.1 to 1.5 V swing} 1120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MSP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1460 30 0 1 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1460 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {sample switch, PMOS helps near the top} 1480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MDN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {half-size dummy takes back the NMOS channel charge} 1840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MDP w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {half-size dummy takes back the PMOS channel charge} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CSH w=3.6u l=3.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 360 230 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hold cap 20 fF: kT/C 0.5 mV at 85 C} 400 240 0 0 0.15 0.15 {}
