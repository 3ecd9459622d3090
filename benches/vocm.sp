* Output common mode against a driven vocm pin

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
* vocm_end 0 drives the pin at vocm_margin and 1 at VDD - vocm_margin, the
* two ends of its range. vocm_margin comes from the variant's fixture (0.54 V
* for the 1.2 V driver, where both ends are VDD/2 at 1.08 V).
.param vocm_end=0
.param vocm_fraction={vocm_end}
.param vocm_level={vocm_margin + vocm_fraction*(vdd - 2*vocm_margin)}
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
