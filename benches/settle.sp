* Settling of a full-scale step, -0.4 V to +0.4 V out

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
* The sources step by 0.1 V differential in 0.2 ns at 2 us, which takes the
* output across 0.8 V.
vsup vdd 0 {vdd}
iref vdd iref 10u
vsp sp 0 pwl(0 0.2 2u 0.2 2.0002u 0.3)
vsn sn 0 pwl(0 0.3 2u 0.3 2.0002u 0.2)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.control
tran 0.1n 3u 0 0.5n
let vod = v(outp) - v(outn)
meas tran start avg vod from=1.8u to=2u
meas tran final avg vod from=2.9u to=3u
let error = abs(vod - final)
let band = 122u
meas tran settle_end when error=band fall=last from=2u to=3u
let settle_ns = (settle_end - 2u)*1e9
meas tran error_end find error at=3u
print start final error_end settle_ns

* WAVEFORM FOR THE DATASHEET
* Only the points from 1.9 us on are written. The slice needs a time vector
* of its own as its scale, because the plot's scale keeps every point.
let first = floor(length(time)*mean(time lt 1.9u) + 0.5)
let last = length(time) - 1
let step_time = time[first,last]
let step_vod = vod[first,last]
setscale step_vod step_time
set wr_singlescale
set wr_vecnames
wrdata settle.dat step_vod
.endc
.end
