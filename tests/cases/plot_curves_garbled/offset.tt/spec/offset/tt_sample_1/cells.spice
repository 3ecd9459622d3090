* The cells of bench offset
* ota_core, extracted by Magic
.subckt ota_core gp gn outp outn sensep sensen vbp vdd vss
.ends ota_core
