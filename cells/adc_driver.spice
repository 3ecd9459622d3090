* ADC driver, gain 4 from a 1 kohm-per-side source

.subckt adc_driver inp inn outp outn iref vdd vss
xbias iref vbp vdd vss bias
xcore gp gn outp outn vbp vdd vss ota_core
xnetwork inp inn gp gn outp outn vss gain_network

* ESTIMATED WIRE LOADS
* Removed for the drawn core once its extraction replaces the schematic.
cwgp gp vss 20f
cwgn gn vss 20f
cwop outp vss 30f
cwon outn vss 30f
cwbp vbp vss 15f
.ends adc_driver
