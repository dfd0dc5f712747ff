v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx: receiver for a 1.8 V logic pin in the VIN domain (the Celhys design review, R7). A ground-referenced NMOS
reads the pin against a ~50 nA PMOS load, and a Schmitt trigger squares the result, so the trip sits near the NMOS
threshold (~0.8 V) whatever VIN is. The pin is pulled down by ~50 nA. Y is high when the pin is high.} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -300 -280 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=NB}
C {devices/opin.sym} -300 -240 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 60 0 0 {name=M1 L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {pin pull-down: unit mirror at twice the length, ~50 nA} -40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 30 0 1 {name=l1 lab=P}
C {devices/lab_pin.sym} -120 60 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} -80 60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -80 90 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -60 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {load: unit PMOS mirror at twice the length, ~50 nA, drawn only while the pin is high} 260 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l8 lab=r}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=M3 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {reader: 1.8 V on the gate sinks microamps against the 50 nA load; L=1 keeps its leakage low} 260 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 lab=r}
C {devices/lab_pin.sym} 180 60 0 0 {name=l10 lab=P}
C {devices/lab_pin.sym} 220 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l12 lab=VSS}
C {schmitt5.sym} 450 0 0 0 {name=x1}
C {devices/lab_pin.sym} 410 0 0 0 {name=l13 lab=r}
C {devices/lab_pin.sym} 490 0 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 450 40 0 1 {name=l16 lab=VSS}
