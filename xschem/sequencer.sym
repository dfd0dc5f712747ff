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
L 4 100 -180 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -180 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VIN dir=inout}
L 4 -120 -160 -100 -160 {}
T {VIN} -95 -165 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=GND dir=inout}
L 4 -120 -140 -100 -140 {}
T {GND} -95 -145 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VOUT dir=inout}
L 4 -120 -120 -100 -120 {}
T {VOUT} -95 -125 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=nb dir=in}
L 4 -120 -100 -100 -100 {}
T {nb} -95 -105 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pb dir=in}
L 4 -120 -80 -100 -80 {}
T {pb} -95 -85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ready dir=in}
L 4 -120 -60 -100 -60 {}
T {ready} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=cmp dir=in}
L 4 -120 -40 -100 -40 {}
T {cmp} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ton dir=in}
L 4 -120 -20 -100 -20 {}
T {ton} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=zc dir=in}
L 4 -120 0 -100 0 {}
T {zc} -95 -5 0 0 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=swh dir=in}
L 4 100 100 120 100 {}
T {swh} 95 95 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tap dir=in}
B 5 117.5 117.5 122.5 122.5 {name=vref dir=in}
L 4 100 120 120 120 {}
T {vref} 95 115 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {tap} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TEST dir=in}
L 4 -120 40 -100 40 {}
T {TEST} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM0 dir=in}
L 4 -120 60 -100 60 {}
T {TRIM0} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM1 dir=in}
L 4 -120 80 -100 80 {}
T {TRIM1} -95 75 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM2 dir=in}
L 4 -120 100 -100 100 {}
T {TRIM2} -95 95 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM3 dir=in}
L 4 -120 120 -100 120 {}
T {TRIM3} -95 115 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM4 dir=in}
L 4 -120 140 -100 140 {}
T {TRIM4} -95 135 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=hs_on dir=out}
L 4 100 -160 120 -160 {}
T {hs_on} 95 -165 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=ls_on dir=out}
L 4 100 -140 120 -140 {}
T {ls_on} 95 -145 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=pre dir=out}
L 4 100 -120 120 -120 {}
T {pre} 95 -125 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ar_on dir=out}
L 4 100 -100 120 -100 {}
T {ar_on} 95 -105 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=os_en dir=out}
L 4 100 -80 120 -80 {}
T {os_en} 95 -85 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=zcd_en dir=out}
L 4 100 -60 120 -60 {}
T {zcd_en} 95 -65 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=t0 dir=out}
L 4 100 -40 120 -40 {}
T {t0} 95 -45 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=t1 dir=out}
L 4 100 -20 120 -20 {}
T {t1} 95 -25 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=t2 dir=out}
L 4 100 0 120 0 {}
T {t2} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=t3 dir=out}
L 4 100 20 120 20 {}
T {t3} 95 15 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=t4 dir=out}
L 4 100 40 120 40 {}
T {t4} 95 35 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=tst dir=out}
L 4 100 60 120 60 {}
T {tst} 95 55 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=cmp18 dir=out}
L 4 100 80 120 80 {}
T {cmp18} 95 75 0 1 0.2 0.2 {}
T {@symname} -40 -200 0 0 0.25 0.25 {}
T {@name} -40 170 0 0 0.25 0.25 {}
