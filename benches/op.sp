* Rest currents and output common mode

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

* Rest levels come from a transient, since a failed operating point would
* silently fall back to one.
.tran 10n 20u
.meas tran idd_ma avg par('-i(vsup)*1e3') from=15u to=20u
.meas tran vocm avg par('(v(outp)+v(outn))/2') from=15u to=20u
.meas tran vod avg par('v(outp)-v(outn)') from=15u to=20u
.meas tran vocm_err_mv param='(vocm-vdd/2)*1e3'
.end
