* ADC driver, gain 4 from a 1 kohm-per-side source

.subckt adc_driver inp inn outp outn iref vdd vss
xbias iref vbp vdd vss bias
xcore gp gn outp outn outp outn vbp vdd vss ota_core
xnetwork inp inn gp gn outp outn vss gain_network
.ends adc_driver
