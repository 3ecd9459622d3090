* First stage of the 3.3 V driver, PMOS input pair with CMFB-controlled NMOS loads

.subckt stage1 gp gn o1p o1n vbp vcmfb vdd vss

* TAIL
xtail tail vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=45 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 45 PMOS units, 180 uA, the vbp diode's density

* INPUT PAIR
* Four instances a side for common-centroid layout and for offset, each
* drawing its own mismatch. Bulk on the common source.
xinp1 o1p gp tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u   ; gm/ID 15 at 22.5 uA, three times the lv area for the hv Vth mismatch
xinp2 o1p gp tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u
xinp3 o1p gp tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u
xinp4 o1p gp tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u
xinn1 o1n gn tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u
xinn2 o1n gn tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u
xinn3 o1n gn tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u
xinn4 o1n gn tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6p ad=13.6p ps=87.2u pd=87.2u

* LOADS
* One NMOS unit with the error amplifier diodes, so the load current is a
* fixed ratio of the error amplifier current at every corner.
xldp1 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; NMOS unit, gm/ID 10.5 at 10 uA, nine a side for 90 uA
xldp2 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp3 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp4 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp5 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp6 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp7 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp8 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldp9 o1p vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn1 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn2 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn3 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn4 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn5 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn6 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn7 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn8 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn9 o1n vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends stage1
