* Differential and common-mode loop gain by Tian's method

.include ../cells/ota_core.spice
.include ../cells/adc_driver.spice

* LOOP-BROKEN AMPLIFIER
* As adc_driver, with injection points at gp and gn for the differential loop
* and at the stage-1 load gates (vcmfb) for the common-mode loop.
.subckt adc_driver_loop inp inn outp outn iref vdd vss gp gn gp_net gn_net vcm_gate vcm_drive
xbias iref vbp vdd vss bias
xnetwork inp inn gp_net gn_net outp outn vss gain_network
xstage1 gp gn o1p o1n vbp vcm_gate vdd vss stage1
xstage2 o1p o1n outp outn vbp vdd vss stage2
xcmfb outp outn vcm_drive vbp vdd vss cmfb
cwgp gp vss 20f
cwgn gn vss 20f
cwop outp vss 30f
cwon outn vss 30f
cwbp vbp vss 15f
.ends adc_driver_loop

vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

xdut inp inn outp outn iref vdd 0 gp gn gp_net gn_net vcm_gate vcm_drive adc_driver_loop
cload outp outn 2p

* INJECTION
vinjp gp gp_net dc 0 ac 1
vinjn gn gn_net dc 0 ac 1 180
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0 180
vinjc vcm_gate vcm_drive dc 0 ac 0
iinjc 0 vcm_gate dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL, voltage then current injection
ac dec 20 1k 1g
let v1p = v(gp)
let v1n = v(gn)
let i1p = i(vinjp)
let i1n = i(vinjn)
let amp_in = v(gp) - v(gn)
let amp_out = v(outp) - v(outn)
let a0_db = db(amp_out[0]/amp_in[0])
print a0_db
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 1k 1g
let v2p = v(gp)
let v2n = v(gn)
let i2p = i(vinjp)
let i2n = i(vinjn)
let v1p = ac1.v1p
let v1n = ac1.v1n
let i1p = ac1.i1p
let i1n = ac1.i1n
wrdata loop_dm.dat v1p v1n i1p i1n v2p v2n i2p i2n

* COMMON MODE, voltage then current injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 1k 1g
let v1 = v(vcm_gate)
let i1 = i(vinjc)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 1g
let v2 = v(vcm_gate)
let i2 = i(vinjc)
let v1 = ac3.v1
let i1 = ac3.i1
wrdata loop_cm.dat v1 i1 v2 i2
.endc
.end
