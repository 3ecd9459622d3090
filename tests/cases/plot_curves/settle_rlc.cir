Ringing step from -0.4 V to +0.4 V, settled as the settle bench does

.param resistance=50 inductance=1u capacitance=100p
vs s 0 pwl(0 -0.4 2u -0.4 2.0002u 0.4)
rs s a {resistance}
ls a b {inductance}
cs b 0 {capacitance}

.control
tran 0.1n 3u 0 0.5n
let vod = v(b)
meas tran final avg vod from=2.9u to=3u
let error = abs(vod - final)
let band = 122u
meas tran settle_end when error=band fall=last from=2u to=3u
let settle_ns = (settle_end - 2u)*1e9
print settle_ns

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
