* First stage, PMOS input pair with CMFB-controlled NMOS loads

.subckt stage1 gp gn o1p o1n vbp vcmfb vdd vss

* TAIL
* L of 1.04 um keeps the tail's output conductance low. The output CM returns
* through the network to the pair's sources, and a tail with low output
* resistance turns that path into a positive loop of gain above 1 at ss_cold.
xtail tail vbp vdd vdd sg13_lv_pmos w=5u l=1.04u ng=1 m=45 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 45 PMOS units, 180 uA, replica density of the vbp diode

* INPUT PAIR
* Four instances a side for common-centroid layout and for offset, each
* drawing its own mismatch. Bulk on the common source.
xinp1 o1p gp tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u   ; gm/ID 15, 22.5 uA, L 0.52 for gds and offset
xinp2 o1p gp tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u
xinp3 o1p gp tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u
xinp4 o1p gp tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u
xinn1 o1n gn tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u
xinn2 o1n gn tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u
xinn3 o1n gn tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u
xinn4 o1n gn tail tail sg13_lv_pmos w=26u l=0.52u ng=4 as=4.42p ad=4.42p ps=27.4u pd=27.4u

* LOADS
* Same L and density as the error amplifier diodes and the stage-2 NMOS, so
* o1 rests at the level of vcmfb at every corner.
xldp1 o1p vcmfb vss vss sg13_lv_nmos w=3u l=1.04u ng=1 m=9 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 9 NMOS units, 90 uA, gm/ID ~12
xldn1 o1n vcmfb vss vss sg13_lv_nmos w=3u l=1.04u ng=1 m=9 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends stage1
