* OTA core of the 3.3 V driver, the unit that is drawn

.include stage1.spice
.include stage2.spice
.include cmfb.spice

.subckt ota_core gp gn outp outn sensep sensen vbp vocm pd vdd vss
xstage1 gp gn o1p o1n vbp vcmfb vdd vss stage1
xstage2 o1p o1n outp outn vbp pd vdd vss stage2
xcmfb sensep sensen vcmfb vbp vocm pd vdd vss cmfb
.ends ota_core
