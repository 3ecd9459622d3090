* Wake from power-down, the later of two wakes in one run

.include ../cells/adc_driver.spice

* REFERENCE
* The variant's PMOS mirror from its fixture, with its output on vdd.
vsup vdd 0 {vdd}
vdio dio 0 {vdd}
xreference iref dio vdd 0 reference_mirror

* SOURCE AND POWER-DOWN
* A DC input of 0.1 V between the sources gives 0.4 V out. pd starts high,
* falls at 1 us, rises at 5 us and falls again at 8 us; the second wake
* starts from a power-down that followed a full wake.
vsp sp 0 0.3
vsn sn 0 0.2
rsp sp inp 1k
rsn sn inn 1k
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 8u {vdd} 8.001u 0)

xdut inp inn outp outn vocm pd iref vdd 0 adc_driver
cload outp outn 2p

* In power-down at the cold corners the extracted netlist holds nodes that
* only leakage and parasitic capacitance tie down, and the transient then
* stalls on timestep too small. A 1 Tohm shunt on every node holds them; it
* draws 1 pA a volt, far below any current that sets the wake.
.option rshunt=1e12

.control
tran 1n 16u 0 5n
let vod = v(outp) - v(outn)
meas tran final avg vod from=15u to=16u
meas tran first_final avg vod from=4.5u to=5u
let error = abs(vod - final)
let band = 122u
meas tran wake_end when error=band fall=last from=8u to=16u
let wake_us = (wake_end - 8u)*1e6
meas tran error_end find error at=16u
print final first_final error_end wake_us

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata wake.dat vod v(pd)
.endc
.end
