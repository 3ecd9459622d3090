Two-pole differential loop of ideal controlled sources, with its own common-mode loop

* LOOP VALUES
.param gd1=1e-3 rd1=1e5 cd1=1.5915494e-09
.param gd2=1e-3 rd2=1e4 cd2=7.9577472e-12
.param gc1=1e-3 rc1=3e4 cc1=1.7683883e-09
.param gc2=1e-3 rc2=1e4 cc2=2.6525824e-11
.param rin=1e4 rout=1e3

* BREAK POINTS
vinjp yp xp dc 0 ac 1
vinjn yn xn dc 0 ac 1 180
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0 180
rinp yp 0 {rin}
rinn yn 0 {rin}

* DIFFERENTIAL PATH
gd1 0 d1 yp yn {gd1}
rd1 d1 0 {rd1}
cd1 d1 0 {cd1}
gd2 0 d2 d1 0 {gd2}
rd2 d2 0 {rd2}
cd2 d2 0 {cd2}

* COMMON-MODE PATH
gc1p 0 c1 yp 0 {gc1/2}
gc1n 0 c1 yn 0 {gc1/2}
rc1 c1 0 {rc1}
cc1 c1 0 {cc1}
gc2 0 c2 c1 0 {gc2}
rc2 c2 0 {rc2}
cc2 c2 0 {cc2}

* OUTPUTS
bep ep 0 v = -v(d2)/2 - v(c2)
ben en 0 v = v(d2)/2 - v(c2)
routp ep xp {rout}
routn en xn {rout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential, voltage injection
ac dec 50 1k 1g
let v1p = v(yp)
let v1n = v(yn)
let i1p = i(vinjp)
let i1n = i(vinjn)

* differential, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 50 1k 1g
let v2p = v(yp)
let v2n = v(yn)
let i2p = i(vinjp)
let i2n = i(vinjn)
let v1p = ac1.v1p
let v1n = ac1.v1n
let i1p = ac1.i1p
let i1n = ac1.i1n
wrdata loop_dm.dat v1p v1n i1p i1n v2p v2n i2p i2n

* common mode, voltage injection
alter @vinjn[acphase] = 0
alter @iinjn[acphase] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
ac dec 50 1k 1g
let v1p = v(yp)
let v1n = v(yn)
let i1p = i(vinjp)
let i1n = i(vinjn)

* common mode, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 50 1k 1g
let v2p = v(yp)
let v2n = v(yn)
let i2p = i(vinjp)
let i2n = i(vinjn)
let v1p = ac3.v1p
let v1n = ac3.v1n
let i1p = ac3.i1p
let i1n = ac3.i1n
wrdata loop_cm.dat v1p v1n i1p i1n v2p v2n i2p i2n
.endc

.end
