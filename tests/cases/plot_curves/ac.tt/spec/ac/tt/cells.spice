* The cells of bench ac
* ota_core, extracted by Magic
.subckt ota_core gp gn outp outn sensep sensen vbp vdd vss
.ends ota_core
