Model in the gain-of-4 loop with vocm driven, vocm open and in power-down

.param vdd=1.2 edge=0.54
.model behaviour adc_driver_model

* CLOSED LOOP
* The model's outputs reach the network and the load through zero-volt
* sources, which carry the output currents.
.subckt loop vocm pd vdd
vsp sp 0 0.25
vsn sn 0 0.25
rsp sp inp 1k
rsn sn inn 1k
rinp inp gp 1k
rinn inn gn 1k
rfp outn gp 8k
rfn outp gn 8k
ndriver gp gn drivep driven vocm pd vdd 0 behaviour
vcurrentp drivep outp 0
vcurrentn driven outn 0
cload outp outn 2p
.ends

* MODES
vsup vdd 0 {vdd}
vlow low 0 {edge}
vhigh high 0 {vdd - edge}
xlow low 0 vdd loop
xhigh high 0 vdd loop
xopen open 0 vdd loop
xdown down vdd vdd loop

.control
tran 1n 2u
let cm_low_v = (v(xlow.outp) + v(xlow.outn)) / 2
let cm_high_v = (v(xhigh.outp) + v(xhigh.outn)) / 2
let cm_open_v = (v(xopen.outp) + v(xopen.outn)) / 2
meas tran cm_low avg cm_low_v from=1.5u to=2u
meas tran cm_high avg cm_high_v from=1.5u to=2u
meas tran cm_open avg cm_open_v from=1.5u to=2u
meas tran on_p avg i(v.xopen.vcurrentp) from=1.5u to=2u
meas tran on_n avg i(v.xopen.vcurrentn) from=1.5u to=2u
meas tran down_p avg i(v.xdown.vcurrentp) from=1.5u to=2u
meas tran down_n avg i(v.xdown.vcurrentn) from=1.5u to=2u
.endc
.end
