* The cells of bench wake
* bias, extracted by Magic
* ota_core, extracted by Magic
* gain_network, extracted by Magic
.subckt ota_core gp gn outp outn sensep sensen vbp vdd vss
.ends ota_core
