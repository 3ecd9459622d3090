Two-pole single-ended loop of ideal controlled sources, broken for Tian's method

* LOOP VALUES
.param gm1=1e-3 r1=1e5 c1=1.5915494e-09
.param gm2=1e-3 r2=1e4 c2=1.5915494e-11
.param rin=1e4 rout=1e3

* LOOP A, plus side of vinja on the amplifier input
vinja ya xa dc 0 ac 1
iinja 0 ya dc 0 ac 0
rina ya 0 {rin}
g1a 0 n1a ya 0 {gm1}
r1a n1a 0 {r1}
c1a n1a 0 {c1}
g2a 0 n2a n1a 0 {gm2}
r2a n2a 0 {r2}
c2a n2a 0 {c2}
e3a ea 0 n2a 0 -1
routa ea xa {rout}

* LOOP B, the same loop with vinjb the other way round
vinjb xb yb dc 0 ac 1
iinjb 0 xb dc 0 ac 0
rinb yb 0 {rin}
g1b 0 n1b yb 0 {gm1}
r1b n1b 0 {r1}
c1b n1b 0 {c1}
g2b 0 n2b n1b 0 {gm2}
r2b n2b 0 {r2}
c2b n2b 0 {c2}
e3b eb 0 n2b 0 -1
routb eb xb {rout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 50 1k 1g
let v1a = v(ya)
let i1a = i(vinja)
let v1b = v(xb)
let i1b = i(vinjb)

* current injection
alter @vinja[acmag] = 0
alter @vinjb[acmag] = 0
alter @iinja[acmag] = 1
alter @iinjb[acmag] = 1
ac dec 50 1k 1g
let v2 = v(ya)
let i2 = i(vinja)
let v1 = ac1.v1a
let i1 = ac1.i1a
wrdata loop_cm.dat v1 i1 v2 i2
let v2 = v(xb)
let i2 = i(vinjb)
let v1 = ac1.v1b
let i1 = ac1.i1b
wrdata loop_flipped.dat v1 i1 v2 i2
.endc

.end
