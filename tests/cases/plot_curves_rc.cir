One differential pole, written as the ac bench writes its response

* NETWORK
.param resistance=1e3 capacitance=1e-11
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rp sp outp {resistance}
rn sn outn {resistance}
cload outp outn {capacitance}

.control
set num_threads=1
ac dec 50 10k 1g
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
wrdata ac.dat vout
.endc

.end
