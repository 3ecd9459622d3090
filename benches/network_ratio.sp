* Side-to-side match of the gain network's Rf/Rin

* Each output is driven with 1 V and each input held at 0 V, with the summing
* nodes left open, so v(gp) = Rin/(Rin + Rf) on the p side and v(gn) on the n side.
vinp inp 0 0
vinn inn 0 0
voutp outp 0 1
voutn outn 0 1
xdut inp inn gp gn outp outn 0 gain_network

.control
op
let ratio_p = 1/v(gp) - 1
let ratio_n = 1/v(gn) - 1
let ratio_diff_pct = 200*(ratio_p - ratio_n)/(ratio_p + ratio_n)
print ratio_p ratio_n ratio_diff_pct
.endc
.end
