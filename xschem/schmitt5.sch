v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {schmitt5: inverting Schmitt trigger on 5 V devices; cleans the slow ramps of delay capacitors and receivers} -300 -320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -240 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -160 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {input stack W=2 (PMOS), W=1 (NMOS): inverter strength} 60 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l4 lab=p}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=p}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {feedback W=1: about half the stack's strength, a hysteresis of some hundreds of mV} 260 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=p}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l16 lab=n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l17 lab=n}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 20 160 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M6 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {feedback W=0.5: half the NMOS stack} 260 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=Y}
C {devices/lab_pin.sym} 220 100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 130 0 1 {name=l24 lab=n}
