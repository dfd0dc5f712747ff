v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VIN dir=inout}
L 4 -120 -80 -100 -80 {}
T {VIN} -95 -85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=GND dir=inout}
L 4 -120 -60 -100 -60 {}
T {GND} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SW dir=inout}
L 4 -120 -40 -100 -40 {}
T {SW} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BOOT dir=inout}
L 4 -120 -20 -100 -20 {}
T {BOOT} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VOUT dir=inout}
L 4 -120 0 -100 0 {}
T {VOUT} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=hs_on dir=in}
L 4 -120 20 -100 20 {}
T {hs_on} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ls_on dir=in}
L 4 -120 40 -100 40 {}
T {ls_on} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pre dir=in}
L 4 -120 60 -100 60 {}
T {pre} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ar_on dir=in}
L 4 -120 80 -100 80 {}
T {ar_on} -95 75 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=swh dir=out}
L 4 100 -80 120 -80 {}
T {swh} 95 -85 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
