* THD and gain at 100 kHz, vout_pp differential out

.include ../cells/adc_driver.spice

* SOURCE AND SUPPLY
.param vout_pp=1  ; differential output, peak to peak
.param tone_scale=1
vsup vdd 0 {vdd}
iref vdd iref 10u
vsp sp 0 dc 0.25 ac 0.5 sin(0.25 {tone_scale*vout_pp/16} 100k)
vsn sn 0 dc 0.25 ac -0.5 sin(0.25 {-tone_scale*vout_pp/16} 100k)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

* WINDOW MARK
* A corner of this source puts a time point at the window's start, so that
* linearize reads the first sample there. Without it the first sample is
* extrapolated and is several uV off at a 10 ns step.
vmark mark 0 pwl(0 0 2u 0)

.control
* The tone is sized from the small-signal gain at 100 kHz, so the output is
* vout_pp at every corner and not only where the gain is exactly 4.
ac lin 1 100k 100k
let gain_small = mag(v(outp)-v(outn))
let scale_new = 4/gain_small
alterparam tone_scale = $&scale_new
reset

* One period after a 2 us lead, on a uniform 10 ns grid. From 0.2 us on the
* output repeats from one period to the next within 1 nV at every corner.
tran 10n 12u 2u 10n
linearize v(outp) v(outn) v(sp) v(sn)
let vout = v(outp)-v(outn)
let vsrc = v(sp)-v(sn)

* The window must close on itself, or the output has not settled.
let closure = abs(vout[length(vout)-1] - vout[0])
if closure < 1e-6
  set wr_singlescale
  set wr_vecnames
  wrdata tran.dat vout vsrc
else
  echo "tran: the output moves by more than 1 uV over the period; no record"
end
.endc
.end
