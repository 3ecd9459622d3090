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

.control
* REST STATE
* Rest levels come from a transient, since a failed operating point would
* silently fall back to one. From every node at zero the driver comes to rest
* within 1 us at every corner, so the rest window is 4 to 5 us, and the
* figures are printed only if the microsecond before it agrees within 1 uV
* and 0.1 uA.
tran 50n 5u
let idd = -i(vsup)*1e3
let out_cm = (v(outp)+v(outn))/2
let out_dm = v(outp)-v(outn)
let cm_err = (out_cm - v(vdd)/2)*1e3
meas tran idd_before avg idd from=3u to=4u
meas tran cm_err_before avg cm_err from=3u to=4u
meas tran dm_before avg out_dm from=3u to=4u
meas tran idd_rest avg idd from=4u to=5u
meas tran cm_err_rest avg cm_err from=4u to=5u
meas tran dm_rest avg out_dm from=4u to=5u
meas tran cm_rest avg out_cm from=4u to=5u

* Levels in V, cm_err in mV and idd in mA.
let level_moved = max(abs(cm_err_rest - cm_err_before)*1e-3, abs(dm_rest - dm_before))
if level_moved < 1e-6 and abs(idd_rest - idd_before) < 1e-4
  let idd_ma = idd_rest
  let vocm = cm_rest
  let vod = dm_rest
  let vocm_err_mv = cm_err_rest
  print idd_ma vocm vod vocm_err_mv
else
  echo "op: the driver still moves in the rest window; no figure"
end
.endc
.end
