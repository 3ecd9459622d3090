* Differential output noise, source and network resistors included

.include ../cells/adc_driver.spice

vsup vdd 0 {vdd}
iref vdd iref 10u
vsp sp 0 dc 0.25 ac 0.5
vsn sn 0 dc 0.25 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

* KLU gives wrong .noise results here, so the default sparse solver stays.
.control
noise v(outp,outn) vsp dec 50 1k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
