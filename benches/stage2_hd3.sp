* Stage-2 open-loop HD3 at the fixture's peak per side into the real load

.param amp=0.02
.csparam target_peak={stage2_peak}

* A 1 Tohm shunt on every node gives the resistors' thermal nodes and the
* Miller nodes a DC path. Without it the first transient step failed on
* "timestep too small" at o1 (ss_hot, and later ff_cold), with either
* integration method and tighter tolerances. It carries at most 1.3 pA.
.option rshunt=1e12

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp 0 vdd 0 bias

* STAGE 2 AND ITS LOAD
* The error amplifier's vcmfb drives nothing here, so its diode alone holds it.
xstage2 o1p o1n outp outn vbp 0 vdd 0 stage2
cload outp outn 2p
xcmfb outp outn vcmfb vbp vocm 0 vdd 0 cmfb
xnetwork inp inn gp gn outp outn 0 gain_network
vcm cm 0 0.25
rsp cm inp 1k
rsn cm inn 1k

* O1 COMMON MODE
* A servo from the output CM sets the o1 level. At DC the low-pass is a wire,
* so the operating point puts the output CM at VDD/2, and its 1000 s time
* constant holds o1 still during the tone. The fixture's o1_servo keeps
* Newton's early iterates within the variant's o1 range.
bservo target 0 v = o1_servo(1000*((v(outp)+v(outn))/2 - v(vdd)/2))
rservo target o1cm 1meg
cservo o1cm 0 1m

* DRIVE
vo1p o1p o1cm dc 0 ac 0.5 sin(0 {amp} 100k)
vo1n o1n o1cm dc 0 ac -0.5 sin(0 {-amp} 100k)

.save v(vdd) v(outp) v(outn) v(o1p) v(o1n)

.control
* The tone is first sized from the small-signal gain, then corrected once from
* the output swing, because the stage compresses at its peak. Vectors do not
* outlive their plot, so the sizes are carried in variables.
ac lin 1 100k 100k
let gain_small = mag(v(outp)-v(outn))
let amp_new = target_peak/gain_small
set amp_ac = $&amp_new
set gain_ac = $&gain_small
alterparam amp = $&amp_new
reset

tran 2n 30u 10u 2n
let swing = v(outp)-v(outn)
meas tran swing_pp pp swing from=10u to=30u
let amp_new = $amp_ac*4*target_peak/swing_pp
let gain_small = $gain_ac
alterparam amp = $&amp_new
reset
let peak_per_side = target_peak
print gain_small amp_new peak_per_side > drive.txt

* Five periods after 10 us of settling, on a uniform 2 ns grid.
tran 2n 60u 10u 2n
linearize v(outp) v(outn) v(o1p) v(o1n) v(vdd)
let vout = v(outp)-v(outn)
let vsrc = v(o1p)-v(o1n)
let vocm_err = (v(outp)+v(outn))/2 - v(vdd)/2
set wr_singlescale
set wr_vecnames
wrdata stage2.dat vout vsrc vocm_err
.endc
.end
