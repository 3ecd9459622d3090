* Bias distribution, 10 uA in, vbp out

.subckt bias iref vbp vdd vss

* REFERENCE BRANCH
* The drop across rcas sets the cascode gate iref one I*R above vgn, so the
* mirror device mb1 sits at about I*R, 0.2 V, above its Vdsat. The reference
* diode carries no cascode of its own, because Vgs(mb0) at ff_hot is too low to
* hold two devices in saturation.
xrcas iref ngate vss rppd w=2u l=154u                                                            ; 20 kohm, 0.2 V at 10 uA
xmb0 ngate ngate vss vss sg13_lv_nmos w=3u l=1.04u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; NMOS unit, 10 uA at gm/ID ~12

* MIRROR TO THE PMOS DIODE
xmb1c vbp iref ncas1 vss sg13_lv_nmos w=6u l=0.52u ng=1 m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; cascode, gm/ID ~15
xmb1 ncas1 ngate vss vss sg13_lv_nmos w=3u l=1.04u ng=1 m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; 2 units, 20 uA

* PMOS DIODE
xmpd vbp vbp vdd vdd sg13_lv_pmos w=5u l=1.04u ng=1 m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; PMOS unit, 4 uA at gm/ID ~12, 20 uA

.ends bias
