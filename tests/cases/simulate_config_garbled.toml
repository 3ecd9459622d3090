include = "signoff/adc_driver_hv.limits.toml"

[library]
cells = ["bias", "ota_core"
schematic = "cells/hv/{cell}.spice"
