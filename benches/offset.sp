* Input-referred offset at rest

.include ../cells/adc_driver.spice

vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.control
* REST STATE
* The transient starts from the operating point, which can fail silently.
* From every node at zero the driver comes to rest within 1 us at every
* corner, so the rest window is 4 to 5 us, and the figure is printed only if
* the microsecond before it agrees within 1 uV.
tran 50n 5u
let vod = v(outp)-v(outn)
meas tran vod_before avg vod from=3u to=4u
meas tran vod_rest avg vod from=4u to=5u

* The noise gain is 1 + Rf/(Rs + Rin) = 5.
if abs(vod_rest - vod_before) < 1e-6
  let vos_mv = vod_rest/5*1e3
  print vos_mv
else
  echo "offset: the output still moves in the rest window; no figure"
end
.endc
.end
