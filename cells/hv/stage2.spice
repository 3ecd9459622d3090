* Second stage of the 3.3 V driver, class-A common source with Miller compensation

.subckt stage2 o1p o1n outp outn vbp pd vdd vss

* Each output sends 140 uA at tt, and up to 276 uA at ff_hot with vocm at
* VDD - 1.0 V, into the network against the 0.25 V source, and swings a
* further 137 uA peak at 4 Vppd. The load therefore carries 560 uA, so the
* driver never falls below about a quarter of its rest current.
* The driver's Vgs is o1, and the input pair's |Vds| is gp plus its Vsg less
* o1. At vocm 1.0 V gp is lowest and the driver carries the most, so the
* driver is drawn wide and short to keep its Vgs low there.

* POSITIVE SIDE
xdrvp outp o1p vss vss sg13_hv_nmos w=8u l=0.5u ng=1 m=52 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 52 units at L 0.5 um, about 400 uA at tt: o1 low enough for the pair at vocm 1.0 V, gate area of 26 long units
xldp outp vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=140 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 140 PMOS units, 560 uA
xccp outp zp cap_cmim w=29.4u l=29.4u                                                        ; 1.3 pF, 36 dB of loop gain at 300 kHz at ss_hot
xrzp zp o1p vss rppd w=2u l=18.3u                                                            ; 2.4 kohm, LHP zero near 60 MHz for phase margin at ff_cold

* NEGATIVE SIDE
xdrvn outn o1n vss vss sg13_hv_nmos w=8u l=0.5u ng=1 m=52 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xldn outn vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=140 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xccn outn zn cap_cmim w=29.4u l=29.4u
xrzn zn o1n vss rppd w=2u l=18.3u

* POWER-DOWN
* Pull o1 to vss, so the drivers turn off once vbp has stopped the tail.
xpdp o1p pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; near minimum, o1 only needs holding at vss
xpdn o1n pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends stage2
