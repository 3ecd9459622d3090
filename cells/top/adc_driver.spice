* ADC driver as drawn, the three blocks and the level above them

.include ../bias.spice
.include ../ota_core.spice
.include ../gain_network.spice
.include ../adc_driver.spice
