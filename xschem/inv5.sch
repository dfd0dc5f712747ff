v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv5: static CMOS inverter on 5 V devices, for the VIN-domain logic of the sequencer} -300 -220 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -140 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {W=2: twice the NMOS width for about equal edges (hole mobility)} 60 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=Y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {W=1, L=0.5: smallest practical 5 V device; a few ns into a few gates} 60 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
