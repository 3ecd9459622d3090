* Bench fixture of the 3.3 V driver on sg13_hv

* LEVELS
.param vocm_margin=1.0  ; vocm range ends, from each rail
