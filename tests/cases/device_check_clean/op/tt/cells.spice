* stage
.subckt stage in out vdd vss
xm1 out in vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; not sg13_lv_nmos
xm2 out out vdd vdd sg13_hv_pmos w=5u l=1u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends stage
