* Second stage, class-A common source with Miller compensation

.subckt stage2 o1p o1n outp outn vbp vdd vss

* POSITIVE SIDE
xdrvp outp o1p vss vss sg13_lv_nmos w=3u l=1.04u ng=1 m=30 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 30 NMOS units, 300 uA, shared density
xldp outp vbp vdd vdd sg13_lv_pmos w=5u l=1.04u ng=1 m=75 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 75 PMOS units, 300 uA
xccp outp zp cap_cmim w=31.6u l=31.6u                                                                 ; 1.5 pF, GBW ~140 MHz at tt
xrzp zp o1p vss rppd w=2u l=12u                                                                       ; 1.6 kohm, LHP zero near 90 MHz lifts both loops

* NEGATIVE SIDE
xdrvn outn o1n vss vss sg13_lv_nmos w=3u l=1.04u ng=1 m=30 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xldn outn vbp vdd vdd sg13_lv_pmos w=5u l=1.04u ng=1 m=75 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xccn outn zn cap_cmim w=31.6u l=31.6u
xrzn zn o1n vss rppd w=2u l=12u

.ends stage2
