* op at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.include cells.spice
vsup vdd 0 {vdd}
xdut in out vdd 0 stage
.control
* a control line naming an lv element is not a device
print @n.xdut.xm1.nsg13_lv_nmos[vgs]
.endc
.end
