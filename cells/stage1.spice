* First stage, PMOS input pair with CMFB-controlled NMOS loads

.subckt stage1 gp gn o1p o1n vbp vcmfb vdd vss

* TAIL
* L of 1.04 um keeps the tail's output conductance low. The output CM returns
* through the network to the pair's sources, and a tail with low output
* resistance turns that path into a positive loop of gain above 1 at ss_cold.
xtail tail vbp vdd vdd sg13_lv_pmos w=4.8u l=1.04u ng=1 m=45 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; 45 PMOS units, 180 uA, replica density of the vbp diode

* INPUT PAIR
* Four instances a side for common-centroid layout and for offset, each
* drawing its own mismatch. Bulk on the common source.
xinp1 o1p gp tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u   ; gm/ID 15 at 22.5 uA, L 0.52 for gds and offset
xinp2 o1p gp tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u
xinp3 o1p gp tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u
xinp4 o1p gp tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u
xinn1 o1n gn tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u
xinn2 o1n gn tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u
xinn3 o1n gn tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u
xinn4 o1n gn tail tail sg13_lv_pmos w=26.08u l=0.52u ng=4 as=4.43p ad=4.43p ps=26.76u pd=26.76u

* LOADS
* Same L and density as the error amplifier diodes, so the load current is a
* fixed ratio of the error amplifier current at every corner.
xldp1 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u   ; NMOS unit, gm/ID 12 at 10 uA, nine a side for 90 uA
xldp2 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp3 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp4 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp5 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp6 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp7 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp8 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldp9 o1p vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn1 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn2 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn3 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn4 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn5 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn6 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn7 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn8 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn9 o1n vcmfb vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u

.ends stage1
