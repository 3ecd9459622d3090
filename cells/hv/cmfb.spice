* Continuous-time common-mode feedback of the 3.3 V driver

.subckt cmfb sensep sensen vcmfb vbp vocm pd vdd vss

* SENSE, vcs = 0.5 x output CM
* Six rhigh units from each sense port to vcs and three from vcs to vss, all
* the same unit so that only the ratio matters. Over the vocm range vcs sits
* between 0.5 and 1.3 V, so the error amplifier's tail keeps more than 1 V.
xsp1 sensep sp1 vss rhigh w=1u l=14u
xsp2 sp1 sp2 vss rhigh w=1u l=14u
xsp3 sp2 sp3 vss rhigh w=1u l=14u
xsp4 sp3 sp4 vss rhigh w=1u l=14u
xsp5 sp4 sp5 vss rhigh w=1u l=14u
xsp6 sp5 vcs vss rhigh w=1u l=14u
xsn1 sensen sn1 vss rhigh w=1u l=14u
xsn2 sn1 sn2 vss rhigh w=1u l=14u
xsn3 sn2 sn3 vss rhigh w=1u l=14u
xsn4 sn3 sn4 vss rhigh w=1u l=14u
xsn5 sn4 sn5 vss rhigh w=1u l=14u
xsn6 sn5 vcs vss rhigh w=1u l=14u
xsg1 vcs sg1 vss rhigh w=1u l=14u
xsg2 sg1 sg2 vss rhigh w=1u l=14u
xsg3 sg2 vss vss rhigh w=1u l=14u

* SENSE BYPASS
* The sense node sees about 28 kohm, so with the error amplifier's gate it
* would add a pole near the common-mode crossover. The caps hold the same
* 0.5 ratio at high frequency, counting the gate of xsense in the lower arm.
xcsp sensep vcs cap_cmim w=11.5u l=11.5u   ; 200 fF
xcsn sensen vcs cap_cmim w=11.5u l=11.5u
xcsg vcs vss cap_cmim w=14.4u l=14.4u     ; 310 fF, plus the gate of xsense

* REFERENCE, vocm = 0.5 x VDD when open, vref = 0.5 x vocm
* The switch's on-resistance lowers the open vocm level by its share of the
* 20 units, which is below 0.1 % with the hv PMOS fully on at 2.97 V.
xsw rtop pd vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=26.72u pd=13.52u   ; about 0.1 % of the divider
xrt1 rtop rt1 vss rhigh w=1u l=14u
xrt2 rt1 rt2 vss rhigh w=1u l=14u
xrt3 rt2 rt3 vss rhigh w=1u l=14u
xrt4 rt3 rt4 vss rhigh w=1u l=14u
xrt5 rt4 rt5 vss rhigh w=1u l=14u
xrt6 rt5 rt6 vss rhigh w=1u l=14u
xrt7 rt6 rt7 vss rhigh w=1u l=14u
xrt8 rt7 rt8 vss rhigh w=1u l=14u
xrt9 rt8 rt9 vss rhigh w=1u l=14u
xrt10 rt9 vocm vss rhigh w=1u l=14u
xrt11 vocm rt11 vss rhigh w=1u l=14u
xrt12 rt11 rt12 vss rhigh w=1u l=14u
xrt13 rt12 rt13 vss rhigh w=1u l=14u
xrt14 rt13 rt14 vss rhigh w=1u l=14u
xrt15 rt14 vref vss rhigh w=1u l=14u
xrb1 vref rb1 vss rhigh w=1u l=14u
xrb2 rb1 rb2 vss rhigh w=1u l=14u
xrb3 rb2 rb3 vss rhigh w=1u l=14u
xrb4 rb3 rb4 vss rhigh w=1u l=14u
xrb5 rb4 vss vss rhigh w=1u l=14u

* ERROR AMPLIFIER
xtail tail vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=15 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 15 PMOS units, 60 uA, replica of the stage-1 tail
xsense vcmfb vcs tail tail sg13_hv_pmos w=96u l=0.5u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u   ; gm/ID 14 at 30 uA, its source near 1.6 V leaves the tail 1.3 V at 2.97 V
xref dref vref tail tail sg13_hv_pmos w=96u l=0.5u ng=12 as=16.3p ad=16.3p ps=104.7u pd=104.7u
* Three units a diode, so that vcmfb, which carries the gates of 18 load
* units, keeps its pole well above the common-mode crossover.
xdcm1 vcmfb vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; NMOS unit, three a diode for 30 uA, 1:3 to each stage-1 load
xdcm2 vcmfb vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdcm3 vcmfb vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdref1 dref dref vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdref2 dref dref vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdref3 dref dref vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends cmfb
