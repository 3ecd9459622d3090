* Bench fixture of the 1.2 V driver on sg13_lv

* LEVELS
.param vocm_margin=0.54  ; vocm range ends, from each rail
