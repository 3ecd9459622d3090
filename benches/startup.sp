* Start-up after a 5 us supply and reference ramp

.include ../cells/adc_driver.spice

vsup vdd 0 pwl(0 0 5u {vdd})
iref vdd iref pwl(0 0 5u 10u)
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.control
tran 5n 20u uic
let vocm = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
meas tran rest_cm avg vocm from=15u to=20u
meas tran rest_dm avg vod from=15u to=20u
let rest_cm_err_mv = (rest_cm - v(vdd)[length(time)-1]/2)*1e3
let rest_dm_mv = rest_dm*1e3
print rest_cm_err_mv rest_dm_mv
let cm_error = abs(vocm - rest_cm)
let late = cm_error * (time gt 4.75u)

* Settling counts from VDD at 95 %, 4.75 us into the ramp. A start-up that
* meets the 10 us row has settled by 14.75 us, before the rest window. A run
* that does not come to rest near VDD/2 is given the whole run length, 20 us.
let settle_us = 20
if abs(rest_cm_err_mv) < 25 & abs(rest_dm_mv) < 50
  let settle_us = 0
  if vecmax(late) > 0.01
    meas tran last_out when late=0.01 fall=last
    let settle_us = (last_out - 4.75e-6)*1e6
  end
end
print settle_us
.endc
.end
