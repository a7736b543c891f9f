BETSI column buffer, follower gain over the CDS swing

.param vdd=3.3
vvdd vdd 0 {vdd}

* load bias: the bias cell's PMOS diodes at their 1 uA
ivbp vbp 0 1u
xmbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
ivbc vbc 0 1u
xmbc vbc vbc vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* hold swept over the swing of x, out on its column line
vin in 0 1.5
xbuf in out vbp vbc vdd 0 colbuf
ccol out 0 1p

.control
dc vin 0.1 1.5 0.01
let g_sf = (v(out)[140] - v(out)[0])/1.4
let slope = deriv(v(out))
let g_sf_min = vecmin(slope)
let out_top_v = v(out)[140]
print g_sf g_sf_min out_top_v
.endc
.end
