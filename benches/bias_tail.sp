* Stage-1 tail current set by the bias block

* SUPPLY AND BIAS
* pd is tied low, so the block runs as in the driver's default mode.
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp 0 vdd 0 bias

* TAIL REPLICA
* The variant's own tail device, from its fixture, with the drain held at
* the tail node's rest level in the driver at tt.
xtail tail vbp vdd tail_replica
vtail tail 0 {tail_level}

.control
op
let tail_ua = i(vtail)*1e6
print tail_ua
.endc
.end
