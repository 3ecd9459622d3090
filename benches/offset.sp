* Input-referred offset at rest

.include ../cells/adc_driver.spice

vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

* The noise gain is 1 + Rf/(Rs + Rin) = 5.
.tran 10n 20u
.meas tran vod avg par('v(outp)-v(outn)') from=15u to=20u
.meas tran vos_mv param='vod/5*1e3'
.end
