* tiledlut pmos_ss_m40 L=0.26u W=8u in 4 instances
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=11
.temp -40

vtop s 0 1.2
vgs s g 0
vds s d 0.2

vm0 d0 d 0
x0_0 d0 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x0_1 d0 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x0_2 d0 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x0_3 d0 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
vm1 d1 d 0
x1_0 d1 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x1_1 d1 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x1_2 d1 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x1_3 d1 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
vm2 d2 d 0
x2_0 d2 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x2_1 d2 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x2_2 d2 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
x2_3 d2 g s s sg13_lv_pmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.control
set wr_singlescale
set wr_vecnames
alter vds dc=0.19
dc vgs 0 1.2 0.02
wrdata vds0_lo.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.21
dc vgs 0 1.2 0.02
wrdata vds0_hi.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.29
dc vgs 0 1.2 0.02
wrdata vds1_lo.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.31
dc vgs 0 1.2 0.02
wrdata vds1_hi.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.44
dc vgs 0 1.2 0.02
wrdata vds2_lo.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.46
dc vgs 0 1.2 0.02
wrdata vds2_hi.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.69
dc vgs 0 1.2 0.02
wrdata vds3_lo.txt i(vm0) i(vm1) i(vm2)
alter vds dc=0.71
dc vgs 0 1.2 0.02
wrdata vds3_hi.txt i(vm0) i(vm1) i(vm2)
.endc
.end
