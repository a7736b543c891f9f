* two-stage amplifier netlist for split_node tests
.subckt amp inn vcm out vdd vss probe
XM1 d1 inn tail vdd pch w=1u l=1u
XM2 n1 vcm tail vdd pch w=1u l=1u
XM6 out n1 vss vss nch w=2u l=1u m=5
XM7 out bias probe probe pch w=2u l=1u
XCC out nz cap w=20u l=40u
XRZ nz n1 vss res w=0.5u l=25u
XCF inn out cap w=1u l=1u m=35
.ends
.subckt other out vss
XM6 out vss vss vss nch w=1u l=1u
.ends
