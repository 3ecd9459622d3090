* ADC driver, gain 4 from a 1 kohm-per-side source

.subckt adc_driver inp inn outp outn vocm pd iref vdd vss
xbias iref vbp pd vdd vss bias
xcore gp gn outp outn outp outn vbp vocm pd vdd vss ota_core
xnetwork inp inn gp gn outp outn vss gain_network
.ends adc_driver
