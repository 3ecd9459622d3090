Resistor noise through one pole, for the noise post

* NETWORK
.param resistance=1e4 capacitance=1.5915494e-11
vs s 0 dc 0 ac 1
r1 s out {resistance}
c1 out 0 {capacitance}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs dec 20 1k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
