* Bias distribution, 10 uA in, vbp out

.subckt bias iref vbp vdd vss

* REFERENCE BRANCH
* The drop across rcas sets the cascode gate iref one I*R above ngate, so the
* mirror device mb1 sits near I*R + Vgs(mb0) - Vgs(mb1c) and mb1c takes what
* is left of vbp. I*R is set so that the two share the window: mb1 is tightest
* at ff_hot and 1.08 V (low R, low Vgs(mb0)), mb1c at ss_hot (high R, vbp
* low). The reference diode carries no cascode of its own, because Vgs(mb0) at
* ff_hot is too low to hold two devices in saturation.
xrcas iref ngate vss rppd w=2u l=166u                                                            ; 21.6 kohm, 0.22 V at 10 uA: mb1 and mb1c keep 100 mV at ff_hot 1.08 V and ss_hot
xmb0 ngate ngate vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u   ; NMOS unit, gm/ID 12 at 10 uA

* MIRROR TO THE PMOS DIODE
xmb1c vbp iref ncas1 vss sg13_lv_nmos w=7.22u l=0.52u ng=1 m=4 as=2.45p ad=2.45p ps=15.12u pd=15.12u   ; cascode, gm/ID 23: low Vdsat for the ss_hot window
xmb1 ncas1 ngate vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 m=2 as=1.06p ad=1.06p ps=6.92u pd=6.92u   ; 2 NMOS units, 20 uA

* PMOS DIODE
xmpd vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=1.04u ng=1 m=5 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; 5 PMOS units of gm/ID 12 at 4 uA

.ends bias
