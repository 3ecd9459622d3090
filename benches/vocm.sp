* Output common mode against a driven vocm pin

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
* vocm_end 0 drives the pin at 0.54 V and 1 at VDD - 0.54 V, the two ends of
* its range; at 1.08 V both are VDD/2.
.param vocm_end=0
.param vocm_fraction={vocm_end}
.param vocm_level={0.54 + vocm_fraction*(vdd - 1.08)}
vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k
vvocm vocm 0 {vocm_level}

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.tran 10n 20u
.meas tran cm avg par('(v(outp)+v(outn))/2') from=15u to=20u
.meas tran vocm_pin avg v(vocm) from=15u to=20u
.meas tran vocm_err_mv param='(cm-vocm_pin)*1e3'
.end
