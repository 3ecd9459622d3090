* Bias distribution, 10 uA in, vbp out

.subckt bias iref vbp pd vdd vss

* REFERENCE BRANCH
* The drop across rcas sets the cascode gate one I*R above ngate, so the
* mirror device mb1 sits near I*R + Vgs(mb0) - Vgs(mb1c) and mb1c takes what
* is left of vbp. I*R is set so that the two share the window: mb1 is tightest
* at ff_hot and 1.08 V (low R, low Vgs(mb0)), mb1c at ss_hot (high R, vbp
* low). The reference diode carries no cascode of its own, because Vgs(mb0) at
* ff_hot is too low to hold two devices in saturation.
* rcas is drawn as eight straight rppd units in series, and each unit adds two
* 17.5 ohm contact heads, so the bodies are shortened to keep the total of the
* single 166 um unit.
xrcas1 cascode rcas1 vss rppd w=2u l=20.14u                                                        ; 21.1 kohm in all, 0.211 V at 10 uA: mb1 and mb1c keep 100 mV at ff_hot 1.08 V and ss_hot
xrcas2 rcas1 rcas2 vss rppd w=2u l=20.14u                                                       ; 8 x (129.2 ohm/um x 20.14 um + 35 ohm) = 21,097 ohm
xrcas3 rcas2 rcas3 vss rppd w=2u l=20.14u
xrcas4 rcas3 rcas4 vss rppd w=2u l=20.14u
xrcas5 rcas4 rcas5 vss rppd w=2u l=20.14u
xrcas6 rcas5 rcas6 vss rppd w=2u l=20.14u
xrcas7 rcas6 rcas7 vss rppd w=2u l=20.14u
xrcas8 rcas7 ngate vss rppd w=2u l=20.14u
xmb0 ngate ngate vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 as=1.06p ad=1.06p ps=6.92u pd=6.92u   ; NMOS unit, gm/ID 12 at 10 uA

* MIRROR TO THE PMOS DIODE
xmb1c vbp cascode ncas1 vss sg13_lv_nmos w=7.22u l=0.52u ng=1 m=4 as=2.45p ad=2.45p ps=15.12u pd=15.12u   ; cascode, gm/ID 23: low Vdsat for the ss_hot window
xmb1 ncas1 ngate vss vss sg13_lv_nmos w=3.12u l=1.04u ng=1 m=2 as=1.06p ad=1.06p ps=6.92u pd=6.92u   ; 2 NMOS units, 20 uA

* PMOS DIODE
* Both mirrors lose current to channel-length modulation, because mb1 sits
* at a lower Vds than mb0 and the stage-1 tail at a lower Vsd than mpd. At
* ss_cold the tail fell 11 % short of 180 uA, so the diode's fingers are
* narrowed to 0.95 of the tail's unit, which raises the ratio to 9.47.
xmpd vbp vbp vdd vdd sg13_lv_pmos w=4.56u l=1.04u ng=1 m=5 as=1.55p ad=1.55p ps=9.8u pd=9.8u   ; 5 PMOS units narrowed to 0.95 of the tail unit

* POWER-DOWN
* pd high opens the transmission gate, so the chip's reference stops drawing
* current, and pulls ngate to vss and vbp to vdd, which turns off every PMOS
* source of the driver. With pd low the gate's drop only raises the iref pin,
* and the switches add their leakage alone.
xminvn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; minimum size, pdb drives two small gates
xminvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; minimum size, no static current at either level of pd
xmtgn cascode pdb iref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; takes over where the node sits low (ff, 1.32 V); near cut-off at ss_cold and 1.08 V
xmtgp cascode pd iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 8.9 mV at 10 uA, ss_cold and 1.08 V: the pin at 0.68 V leaves the reference's mirror 0.40 V
xmoffp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; leakage alone: L of 0.5 um leaks a tenth of minimum L, 0.7 nA into vbp at ff_hot
xmoffn ngate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; leakage alone, least at minimum L on sg13_lv: 1.5 nA of mb0's 10 uA at ff_hot

.ends bias
