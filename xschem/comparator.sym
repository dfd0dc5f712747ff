v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VIN dir=inout}
L 4 -120 -100 -100 -100 {}
T {VIN} -95 -105 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=GND dir=inout}
L 4 -120 -80 -100 -80 {}
T {GND} -95 -85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=fb dir=in}
L 4 -120 -60 -100 -60 {}
T {fb} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vref dir=in}
L 4 -120 -40 -100 -40 {}
T {vref} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=nb dir=in}
L 4 -120 -20 -100 -20 {}
T {nb} -95 -25 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=cmp dir=out}
L 4 100 -100 120 -100 {}
T {cmp} 95 -105 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 130 0 0 0.25 0.25 {}
