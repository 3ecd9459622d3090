v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -40 -100 -40 {lab=inp}
N -140 40 -100 40 {lab=inn}
N -140 80 -100 80 {lab=iref}
N 180 -20 220 -20 {lab=outp}
N 180 20 220 20 {lab=outn}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=vss}
N -140 -80 -100 -80 {lab=vocm}
N 60 120 60 160 {lab=pd}
C {adc_driver.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -40 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 40 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 80 0 0 {name=p3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -20 0 1 {name=p4 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 20 0 1 {name=p5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -160 1 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 3 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -80 0 0 {name=p8 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 60 160 3 0 {name=p9 sig_type=std_logic lab=pd}
