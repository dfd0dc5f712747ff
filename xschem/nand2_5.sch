v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2_5: two-input NAND on 5 V devices} -300 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -60 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {parallel PMOS W=2: one alone pulls up as fast as the inverter's} 260 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l8 lab=Y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {series NMOS W=2 each: the stack pulls down like one W=1 device} 60 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l12 lab=n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 20 160 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l16 lab=VSS}
