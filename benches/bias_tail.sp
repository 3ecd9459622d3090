* Stage-1 tail current set by the bias block

.include ../cells/bias.spice

* SUPPLY AND BIAS
* pd is tied low, so the block runs as in the driver's default mode.
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp 0 vdd 0 bias

* TAIL REPLICA
* The drain is held at the tail node's rest level in the driver at tt.
xtail tail vbp vdd vdd sg13_lv_pmos w=4.8u l=1.04u ng=1 m=45 as=1.63p ad=1.63p ps=10.28u pd=10.28u
vtail tail 0 0.77

.control
op
let tail_ua = i(vtail)*1e6
print tail_ua
.endc
.end
