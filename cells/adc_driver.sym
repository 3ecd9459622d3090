v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -60 -100 -60 100 {}
L 4 -60 -100 140 0 {}
L 4 -60 100 140 0 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 40 -60 40 {}
L 4 -100 80 -60 80 {}
L 4 100 -20 180 -20 {}
L 4 100 20 180 20 {}
L 4 0 -120 0 -70 {}
L 4 0 70 0 120 {}
L 4 -100 -80 -60 -80 {}
L 4 60 40 60 120 {}
L 4 -50 -40 -40 -40 {}
L 4 -45 -45 -45 -35 {}
L 4 -50 40 -40 40 {}
L 4 105 -30 115 -30 {}
L 4 110 -35 110 -25 {}
L 4 105 30 115 30 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in pinnumber=1}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in pinnumber=2}
B 5 177.5 -22.5 182.5 -17.5 {name=outp dir=out pinnumber=3}
B 5 177.5 17.5 182.5 22.5 {name=outn dir=out pinnumber=4}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vocm dir=in pinnumber=5}
B 5 57.5 117.5 62.5 122.5 {name=pd dir=in pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=iref dir=in pinnumber=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=8}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=9}
T {inp} -95 -55 0 0 0.2 0.2 {}
T {inn} -95 25 0 0 0.2 0.2 {}
T {iref} -95 65 0 0 0.2 0.2 {}
T {vocm} -95 -95 0 0 0.2 0.2 {}
T {pd} 65 105 0 0 0.2 0.2 {}
T {outp} 175 -35 0 1 0.2 0.2 {}
T {outn} 175 5 0 1 0.2 0.2 {}
T {vdd} 5 -120 0 0 0.2 0.2 {}
T {vss} 5 105 0 0 0.2 0.2 {}
T {@symname} -50 -8 0 0 0.25 0.25 {}
T {@name} 40 -85 0 0 0.2 0.2 {}
