v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VIN dir=inout}
L 4 -120 -50 -100 -50 {}
T {VIN} -95 -55 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VOUT dir=inout}
L 4 -120 -30 -100 -30 {}
T {VOUT} -95 -35 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=GND dir=inout}
L 4 -120 -10 -100 -10 {}
T {GND} -95 -15 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VREF dir=in}
L 4 -120 10 -100 10 {}
T {VREF} -95 5 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
L 4 -120 30 -100 30 {}
T {en} -95 25 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=go dir=in}
L 4 -120 50 -100 50 {}
T {go} -95 45 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=ton dir=out}
L 4 100 -50 120 -50 {}
T {ton} 95 -55 0 1 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 80 0 0 0.25 0.25 {}
