* Stage-2 open-loop HD3 at the fixture's peak per side into the real load

.param amp=0.02
.param hold=0 o1_hold=0 cm_shift=0  ; set by the control block
.csparam target_peak={stage2_peak}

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
* With hold at 0 a servo from the output CM sets the o1 level, and an
* operating point puts the output CM at VDD/2 plus cm_shift. With hold at 1
* the source stands at o1_hold, the level that the servo found, so o1 stays
* still during the tone. The hold is a source and not a large capacitor,
* because a 1 mF hold stalled the transient step. The fixture's o1_servo keeps
* Newton's early iterates within the variant's o1 range.
bservo o1cm 0 v = {hold} > 0.5 ? {o1_hold} : o1_servo(1000*((v(outp)+v(outn))/2 - v(vdd)/2 - {cm_shift}))

* DRIVE
vo1p o1p o1cm dc 0 ac 0.5 sin(0 {amp} 100k)
vo1n o1n o1cm dc 0 ac -0.5 sin(0 {-amp} 100k)

.save v(vdd) v(outp) v(outn) v(o1p) v(o1n) v(o1cm)

.control
* REST LEVEL
op
let o1_level = v(o1cm)
set o1_rest = $&o1_level
alterparam hold = 1
alterparam o1_hold = $o1_rest
reset

* TONE FROM THE SMALL-SIGNAL GAIN
* Vectors do not outlive their plot, so the sizes are carried in variables.
ac lin 1 100k 100k
let gain_small = mag(v(outp)-v(outn))
let amp_new = target_peak/gain_small
set amp_ac = $&amp_new
set gain_ac = $&gain_small
alterparam amp = $&amp_new
reset

* SWING AND OUTPUT CM CORRECTED ONCE
* The stage compresses at its peak, so the tone is scaled once from the
* swing. Its even order also moves the mean output CM while o1 is held. That
* mean is read over two whole periods, and the servo's set point is moved by
* as much the other way before o1 is held again.
tran 2n 30u 10u 2n
let swing = v(outp)-v(outn)
let cm_error = (v(outp)+v(outn))/2 - v(vdd)/2
meas tran swing_pp pp swing from=10u to=30u
meas tran cm_mean avg cm_error from=10u to=30u
let amp_new = $amp_ac*4*target_peak/swing_pp
let shift_new = -cm_mean
set amp_tran = $&amp_new
set shift_tran = $&shift_new
alterparam amp = $&amp_new
alterparam hold = 0
alterparam cm_shift = $&shift_new
reset

op
let o1_level = v(o1cm)
set o1_tone = $&o1_level
alterparam hold = 1
alterparam o1_hold = $o1_tone
reset
let gain_small = $gain_ac
let amp_new = $amp_tran
let cm_shift = $shift_tran
let o1_rest = $o1_rest
let o1_tone = $o1_tone
let peak_per_side = target_peak
print gain_small amp_new cm_shift o1_rest o1_tone peak_per_side > drive.txt

* RECORD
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
