* OTA core, the unit that is drawn

.subckt ota_core gp gn outp outn vbp vdd vss
xstage1 gp gn o1p o1n vbp vcmfb vdd vss stage1
xstage2 o1p o1n outp outn vbp vdd vss stage2
xcmfb outp outn vcmfb vbp vdd vss cmfb
.ends ota_core
