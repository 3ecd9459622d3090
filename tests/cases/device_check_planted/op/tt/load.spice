* load, a PMOS of the 1.2 V kit type planted across the 3.3 V supply
.subckt load out vdd
xm2 out out vdd vdd
+ sg13_lv_pmos w=4.8u l=1.04u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u
.ends load
