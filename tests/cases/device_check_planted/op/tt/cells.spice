* stage, with an lv device planted one include down
.include load.spice
.subckt stage in out vdd vss
xm1 out in vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload out vdd load
.ends stage
