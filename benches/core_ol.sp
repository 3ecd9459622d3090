* Open-loop gain of the OTA core alone, 2 pF differential load

* SUPPLY AND BIAS
* The bias cell is the variant's own, included by the configuration.
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp 0 vdd 0 bias

* CORE
* The sense ports are tied to the outputs as in the driver. The network is
* left out, so the outputs see only the load.
xcore gp gn outp outn outp outn vbp vocm 0 vdd 0 ota_core
cload outp outn 2p

* DC FEEDBACK
* Each input rests where the driver's network would hold it, a fifth of the way
* from the 0.25 V source to the opposite output. The 1 Gohm and 1 F low-pass
* closes this loop at DC only, so the AC response is the open-loop one.
rlpp outp outp_dc 1g
clpp outp_dc 0 1
rlpn outn outn_dc 1g
clpn outn_dc 0 1
egp gp_dc 0 value = {0.2 + 0.2*v(outn_dc)}
egn gn_dc 0 value = {0.2 + 0.2*v(outp_dc)}
vinp gp gp_dc dc 0 ac 0.5
vinn gn gn_dc dc 0 ac -0.5

.control
ac dec 50 10 1g
let gain = (v(outp) - v(outn))/(v(gp) - v(gn))
let gain_db = db(gain)
let a0_db = gain_db[0]
meas ac gbw_hz when gain_db=0 fall=1
let gbw_mhz = gbw_hz/1e6
print a0_db gbw_mhz
.endc
.end
