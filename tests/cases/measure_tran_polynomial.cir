Differential tone through a known polynomial, for the distortion post

* SOURCE AND POLYNOMIAL
.param amplitude=0.25 square=2.5e-3 cube=0.064
vsp sp 0 dc 0 sin(0 {amplitude/2} 100k)
vsn sn 0 dc 0 sin(0 {-amplitude/2} 100k)
boutp outp 0 v = -2 * v(sp,sn) * (1 + {square} * v(sp,sn) + {cube} * v(sp,sn) * v(sp,sn))
boutn outn 0 v = 2 * v(sp,sn) * (1 + {square} * v(sp,sn) + {cube} * v(sp,sn) * v(sp,sn))
rloadp outp 0 1k
rloadn outn 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 120u 20u 10n
let vout = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
linearize vout vsrc
wrdata tran.dat vout vsrc
.endc

.end
