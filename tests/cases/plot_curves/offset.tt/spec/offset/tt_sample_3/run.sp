* run at tt, 1.2 V, 27 C
.option seed=3 reltol=1e-4 method=gear
.temp 27
.include cells.spice
.end
