* Second stage of the 3.3 V driver, class-A common source with Miller compensation

.subckt stage2 o1p o1n outp outn vbp pd vdd vss

* POSITIVE SIDE
xdrvp outp o1p vss vss sg13_hv_nmos w=8u l=1u ng=1 m=26 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 26 NMOS units, about 410 uA once the network takes its share
xldp outp vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=140 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 140 PMOS units, 560 uA
xccp outp zp cap_cmim w=31.6u l=31.6u                                                        ; 1.5 pF
xrzp zp o1p vss rppd w=2u l=12u                                                              ; 1.6 kohm

* NEGATIVE SIDE
xdrvn outn o1n vss vss sg13_hv_nmos w=8u l=1u ng=1 m=26 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn outn vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=140 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xccn outn zn cap_cmim w=31.6u l=31.6u
xrzn zn o1n vss rppd w=2u l=12u

* POWER-DOWN
* Pull o1 to vss, so the drivers turn off once vbp has stopped the tail.
xpdp o1p pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; near minimum, o1 only needs holding at vss
xpdn o1n pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends stage2
