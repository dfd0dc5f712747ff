v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VIN dir=inout}
L 4 -120 -40 -100 -40 {}
T {VIN} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SW dir=inout}
L 4 -120 -20 -100 -20 {}
T {SW} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=GND dir=inout}
L 4 -120 0 -100 0 {}
T {GND} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
L 4 -120 20 -100 20 {}
T {en} -95 15 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=zc dir=out}
L 4 100 -40 120 -40 {}
T {zc} 95 -45 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 70 0 0 0.25 0.25 {}
