* Supply rejection at 100 kHz, referred to the gain of 4

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
* The supply carries a 1 V AC ripple, the sources are quiet at 0.25 V, and
* iref is an ideal current source, so the ripple reaches the driver through
* its supply pin alone. The CMFB's reference divider sets the output common
* mode at half the supply, so the output common mode follows half the
* ripple, and a mismatch between the sides turns part of it differential.
vsup vdd 0 dc {vdd} ac 1
iref vdd iref 10u
vsp sp 0 0.25
vsn sn 0 0.25
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.control
* OPERATING POINT
* A failed operating point silently falls back to a transient one and can
* leave the common-mode loop at a wrong state. The AC run below linearises at
* the operating point that op finds, so that point is checked against the
* rest state of a transient (as benches/op.sp takes it) before any figure is
* printed. op and ac compute the same operating point of the same circuit.
* From every node at zero the driver comes to rest within 1 us at every
* corner, so the rest window is 4 to 5 us.
op
* Vectors stay in the plot that made them, so the levels are carried to the
* transient's plot in variables.
let level = v(outp)
set op_outp = $&level
let level = v(outn)
set op_outn = $&level
let level = v(xdut.vbp)
set op_vbp = $&level
let level = v(xdut.gp)
set op_gp = $&level
let level = v(xdut.gn)
set op_gn = $&level
tran 50n 5u
meas tran rest_outp avg v(outp) from=4u to=5u
meas tran rest_outn avg v(outn) from=4u to=5u
meas tran rest_vbp avg v(xdut.vbp) from=4u to=5u
meas tran rest_gp avg v(xdut.gp) from=4u to=5u
meas tran rest_gn avg v(xdut.gn) from=4u to=5u
* Largest level difference, and the difference in the differential output,
* which carries the offset that a mismatch sample sets.
let dev = abs($op_outp - rest_outp)
let dev = max(dev, abs($op_outn - rest_outn))
let dev = max(dev, abs($op_vbp - rest_vbp))
let dev = max(dev, abs($op_gp - rest_gp))
let dev = max(dev, abs($op_gn - rest_gn))
let op_dev_mv = dev*1e3
let op_vod_dev_mv = abs(($op_outp - $op_outn) - (rest_outp - rest_outn))*1e3
print op_dev_mv op_vod_dev_mv

if op_dev_mv < 1 and op_vod_dev_mv < 0.1
  * SUPPLY TO DIFFERENTIAL GAIN
  ac lin 1 100k 100k
  let aps = mag(v(outp) - v(outn))
  let aps_db = db(aps)
  let psrr_db = 20*log10(4) - aps_db
  print aps_db psrr_db
else
  echo "psrr: the operating point differs from the transient rest state; no figure"
end
.endc
.end
