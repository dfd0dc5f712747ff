v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VIN dir=inout}
L 4 -120 -60 -100 -60 {}
T {VIN} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=GND dir=inout}
L 4 -120 -40 -100 -40 {}
T {GND} -95 -45 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=nb dir=out}
L 4 100 -60 120 -60 {}
T {nb} 95 -65 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=pb dir=out}
L 4 100 -40 120 -40 {}
T {pb} 95 -45 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ready dir=out}
L 4 100 -20 120 -20 {}
T {ready} 95 -25 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 90 0 0 0.25 0.25 {}
