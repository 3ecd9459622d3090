* Supply current in power-down, the reference's mirror included

.include ../cells/adc_driver.spice

* REFERENCE
* The chip's reference is a PMOS mirror on vdd, from the variant's fixture.
* Its diode runs from its own supply and is not counted; the mirror's output
* device is, because in power-down the transmission gate in the bias must
* stop its current.
vsup vdd 0 {vdd}
vdio dio 0 {vdd}
vmir mir 0 {vdd}
xreference iref dio mir 0 reference_mirror

* SOURCE
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k
vpd pd 0 {vdd}

xdut inp inn outp outn vocm pd iref vdd 0 adc_driver
cload outp outn 2p

* In power-down the driver has no loop and no state to settle, and a
* transient crawls on its leakage-level nodes, so the currents come from the
* operating point.
.control
op
let pd_current_ua = (-i(vsup) - i(vmir))*1e6
let pd_iref_ua = -i(vmir)*1e6
print pd_current_ua pd_iref_ua
.endc
.end
