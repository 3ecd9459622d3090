* leaf holding a planted sg13_lv device, for the device check's failing case
.subckt planted_leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
.ends planted_leaf
