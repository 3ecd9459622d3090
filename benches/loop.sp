* Differential and common-mode loop gain by Tian's method

.include ../cells/adc_driver.spice

* LOOP-BROKEN AMPLIFIER
* As adc_driver, with the differential loop broken at gp and gn and the
* common-mode loop at the core's outputs, between them and all that they
* drive (sense ports, network and load). The common-mode break must enclose
* the input pair as well as the CMFB, because the output CM also returns
* through the network to the pair's tail, a positive inner loop that a break
* at vcmfb or vcs would leave open. Both breaks lie on ota_core's ports, so
* they hold for the extracted core.
vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

xbias iref vbp 0 vdd 0 bias
xcore gp gn outp_core outn_core outp outn vbp vocm 0 vdd 0 ota_core
xnetwork inp inn gp_net gn_net outp outn 0 gain_network
cload outp outn 2p

* INJECTION
vinjp gp gp_net dc 0 ac 1
vinjn gn gn_net dc 0 ac 1 180
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0 180
vinjcp outp outp_core dc 0 ac 0
vinjcn outn outn_core dc 0 ac 0
iinjcp 0 outp dc 0 ac 0
iinjcn 0 outn dc 0 ac 0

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

* COMMON MODE, voltage then current injection, in phase on both sides
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjcp[acmag] = 1
alter @vinjcn[acmag] = 1
ac dec 20 1k 1g
let v1p = v(outp)
let v1n = v(outn)
let i1p = i(vinjcp)
let i1n = i(vinjcn)
alter @vinjcp[acmag] = 0
alter @vinjcn[acmag] = 0
alter @iinjcp[acmag] = 1
alter @iinjcn[acmag] = 1
ac dec 20 1k 1g
let v2p = v(outp)
let v2n = v(outn)
let i2p = i(vinjcp)
let i2n = i(vinjcn)
let v1p = ac3.v1p
let v1n = ac3.v1n
let i1p = ac3.i1p
let i1n = ac3.i1n
wrdata loop_cm.dat v1p v1n i1p i1n v2p v2n i2p i2n
.endc
.end
