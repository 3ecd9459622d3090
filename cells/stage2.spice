* Second stage, class-A common source with Miller compensation

.subckt stage2 o1p o1n outp outn vbp pd vdd vss

* POSITIVE SIDE
xdrvp outp o1p vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 m=24 as=1.06p ad=1.06p ps=6.92u pd=6.92u   ; 24 NMOS units, 360 uA, denser than the stage-1 loads so o1 rests above vcmfb
xldp outp vbp vdd vdd sg13_lv_pmos w=4.8u l=1.04u ng=1 m=90 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; 90 PMOS units, 360 uA
xccp outp zp cap_cmim w=31.6u l=31.6u                                                                 ; 1.5 pF, GBW ~140 MHz at tt
xrzp zp o1p vss rppd w=2u l=12u                                                                       ; 1.6 kohm, LHP zero near 90 MHz lifts both loops

* NEGATIVE SIDE
xdrvn outn o1n vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 m=24 as=1.06p ad=1.06p ps=6.92u pd=6.92u
xldn outn vbp vdd vdd sg13_lv_pmos w=4.8u l=1.04u ng=1 m=90 as=1.63p ad=1.63p ps=10.28u pd=10.28u
xccn outn zn cap_cmim w=31.6u l=31.6u
xrzn zn o1n vss rppd w=2u l=12u

* POWER-DOWN
* Pull o1 to vss, so the drivers turn off once vbp has stopped the tail.
* Off in normal operation, each puts about 0.5 fF of junction and overlap on
* o1, which the loop sees, and leaks 8 nA at ff_hot, so they are kept small.
xpdp o1p pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; near minimum, o1 only needs holding at vss
xpdn o1n pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends stage2
