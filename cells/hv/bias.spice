* Bias distribution of the 3.3 V driver, 10 uA in, vbp out

.subckt bias iref vbp pd vdd vss

* REFERENCE BRANCH
* The drop across rcas sets the cascode gate one I*R above ngate, so mb1
* sits near I*R + Vgs(mb0) - Vgs(mb1c).
xrcas1 cascode rcas1 vss rhigh w=1u l=14u   ; 3 x 20.9 kohm, 0.63 V at 10 uA: mb1 keeps 100 mV at ff_hot, where rhigh is lowest
xrcas2 rcas1 rcas2 vss rhigh w=1u l=14u
xrcas3 rcas2 ngate vss rhigh w=1u l=14u
xmb0 ngate ngate vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; NMOS unit at 10 uA

* MIRROR TO THE PMOS DIODE
xmb1c vbp cascode ncas1 vss sg13_hv_nmos w=8u l=1u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; cascode, four units at 20 uA
xmb1 ncas1 ngate vss vss sg13_hv_nmos w=8u l=1u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 2 NMOS units, 20 uA

* PMOS DIODE
xmpd vbp vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 5 PMOS units, 4 uA each

* POWER-DOWN
* pd high opens the transmission gate, so the chip's reference stops drawing
* current, and pulls ngate to vss and vbp to vdd, which turns off every PMOS
* source of the driver.
xminvn pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum size
xminvp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; no static current at either level of pd
xmtgn cascode pdb iref vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtgp cascode pd iref vdd sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.5p ps=17.4u pd=8.7u
xmoffp vbp pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; leakage alone
xmoffn ngate pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leakage alone

.ends bias
