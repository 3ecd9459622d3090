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

.control
* REST STATE
* The transient starts from the operating point, which can fail silently.
* From every node at zero the driver comes to rest within 1 us at every
* corner, so the rest window is 4 to 5 us, and the figure is printed only if
* the microsecond before it agrees within 1 uV.
tran 50n 5u
let out_cm = (v(outp)+v(outn))/2
let cm_err = (out_cm - v(vocm))*1e3
meas tran cm_err_before avg cm_err from=3u to=4u
meas tran cm_err_rest avg cm_err from=4u to=5u
meas tran cm_rest avg out_cm from=4u to=5u
meas tran pin_rest avg v(vocm) from=4u to=5u

* cm_err in mV
if abs(cm_err_rest - cm_err_before) < 1e-3
  let cm = cm_rest
  let vocm_pin = pin_rest
  let vocm_err_mv = cm_err_rest
  print cm vocm_pin vocm_err_mv
else
  echo "vocm: the output still moves in the rest window; no figure"
end
.endc
.end
