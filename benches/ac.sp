* Closed-loop differential response from the source

.include ../cells/adc_driver.spice

vsup vdd 0 {vdd}
iref vdd iref 10u
vsp sp 0 dc 0.25 ac 0.5
vsn sn 0 dc 0.25 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.control
ac dec 50 10k 1g
let response_db = vdb(outp,outn)
let corner_db = response_db[0] - 3
meas ac peak_db max response_db
meas ac bw_hz when response_db=$&corner_db fall=last
let bw_mhz = bw_hz/1e6
let peaking_db = peak_db - response_db[0]
print bw_mhz peaking_db

* The source is 1 V differential, so vout is the closed-loop gain itself.
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
wrdata ac.dat vout
.endc
.end
