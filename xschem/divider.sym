v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VOUT dir=inout}
L 4 -120 -160 -100 -160 {}
T {VOUT} -95 -165 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=FB dir=out}
L 4 100 -160 120 -160 {}
T {FB} 95 -165 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=tap dir=out}
L 4 100 -140 120 -140 {}
T {tap} 95 -145 0 1 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=GND dir=inout}
L 4 -120 -140 -100 -140 {}
T {GND} -95 -145 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=t0 dir=in}
L 4 -120 -120 -100 -120 {}
T {t0} -95 -125 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=t1 dir=in}
L 4 -120 -100 -100 -100 {}
T {t1} -95 -105 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=t2 dir=in}
L 4 -120 -80 -100 -80 {}
T {t2} -95 -85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=t3 dir=in}
L 4 -120 -60 -100 -60 {}
T {t3} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=t4 dir=in}
L 4 -120 -40 -100 -40 {}
T {t4} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=tst dir=in}
L 4 -120 -20 -100 -20 {}
T {tst} -95 -25 0 0 0.2 0.2 {}
T {@symname} -40 -200 0 0 0.25 0.25 {}
T {@name} -40 190 0 0 0.25 0.25 {}
