* First stage of the 3.3 V driver, PMOS input pair with CMFB-controlled NMOS loads

.subckt stage1 gp gn o1p o1n vbp vcmfb vdd vss

* TAIL
* At 3.3 V the tail keeps more than 1.5 V across it, so L of 1 um gives it
* ample output resistance.
xtail tail vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=45 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 45 PMOS units, 180 uA, gm/ID 8 like every device on vbp

* INPUT PAIR
* Four instances a side for common-centroid layout and for offset, each
* drawing its own mismatch. Bulk on the common source.
xinp1 o1p gp tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u   ; gm/ID 15 at 22.5 uA, 4.2 times the lv area against the hv Vth mismatch
xinp2 o1p gp tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
xinp3 o1p gp tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
xinp4 o1p gp tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
xinn1 o1n gn tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
xinn2 o1n gn tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
xinn3 o1n gn tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
xinn4 o1n gn tail tail sg13_hv_pmos w=96u l=0.6u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u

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
