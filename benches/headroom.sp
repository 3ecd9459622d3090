* Saturation margin of every MOS device at rest

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
vsup vdd 0 {vdd}
iref vdd iref 10u
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

* VOCM
* Open unless vocm_end, which the header always sets, picks an end of the range.
.if (vocm_end == -1)
vvocm vocm 0 {vocm_margin}
.elseif (vocm_end == 1)
vvocm vocm 0 {vdd-vocm_margin}
.endif

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

.save v(vdd) v(vocm) v(outp) v(outn) v(xdut.xcore.o1p) v(xdut.xcore.o1n)

.control
* Device values are read after the transient, at its last point, so they
* belong to the rest state and not to an operating point that may have failed.
tran 10n 20u
let last = length(time) - 1
let rest_vdd = v(vdd)[last]
let rest_vocm = v(vocm)[last]
let rest_outp = v(outp)[last]
let rest_outn = v(outn)[last]
let rest_o1p = v(xdut.xcore.o1p)[last]
let rest_o1n = v(xdut.xcore.o1n)[last]
print rest_vdd rest_vocm rest_outp rest_outn rest_o1p rest_o1n > rest.txt

* NMOS
* Both variants' cells hold these instances. The kit's element inside each
* device is named by the fixture, and the post checks the list against the
* run's own netlist.
foreach device xbias.xmb0 xbias.xmb1c xbias.xmb1 xcore.xstage1.xldp1 xcore.xstage1.xldp2 xcore.xstage1.xldp3 xcore.xstage1.xldp4 xcore.xstage1.xldp5 xcore.xstage1.xldp6 xcore.xstage1.xldp7 xcore.xstage1.xldp8 xcore.xstage1.xldp9 xcore.xstage1.xldn1 xcore.xstage1.xldn2 xcore.xstage1.xldn3 xcore.xstage1.xldn4 xcore.xstage1.xldn5 xcore.xstage1.xldn6 xcore.xstage1.xldn7 xcore.xstage1.xldn8 xcore.xstage1.xldn9 xcore.xstage2.xdrvp xcore.xstage2.xdrvn xcore.xcmfb.xdcm1 xcore.xcmfb.xdcm2 xcore.xcmfb.xdcm3 xcore.xcmfb.xdref1 xcore.xcmfb.xdref2 xcore.xcmfb.xdref3
  print @n.xdut.{$device}.{$nmos_element}[vgs] @n.xdut.{$device}.{$nmos_element}[vds] @n.xdut.{$device}.{$nmos_element}[vdss] @n.xdut.{$device}.{$nmos_element}[ids] @n.xdut.{$device}.{$nmos_element}[gm] >> devices.txt
end

* PMOS
foreach device xbias.xmpd xcore.xstage1.xtail xcore.xstage1.xinp1 xcore.xstage1.xinp2 xcore.xstage1.xinp3 xcore.xstage1.xinp4 xcore.xstage1.xinn1 xcore.xstage1.xinn2 xcore.xstage1.xinn3 xcore.xstage1.xinn4 xcore.xstage2.xldp xcore.xstage2.xldn xcore.xcmfb.xtail xcore.xcmfb.xsense xcore.xcmfb.xref
  print @n.xdut.{$device}.{$pmos_element}[vgs] @n.xdut.{$device}.{$pmos_element}[vds] @n.xdut.{$device}.{$pmos_element}[vdss] @n.xdut.{$device}.{$pmos_element}[ids] @n.xdut.{$device}.{$pmos_element}[gm] >> devices.txt
end
.endc
.end
