v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dlyf: passes a rising edge at once and a falling edge after a delay. The capacitor on CX (outside, so each
use sets its own delay) is charged at once and discharged by five unit mirrors of the bias current (about 0.5 uA at tt):
t = C_X (VDD - V_trip) / 0.5 uA. The delay follows the bias current as the comparator's delay does, and the cell
draws current only while CX discharges.} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -280 0 0 {name=p2 lab=NB}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=CX}
C {devices/opin.sym} -300 -240 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {inv5.sym} -100 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -60 0 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} -100 -40 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -100 40 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -60 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {W=2: charges CX in a few ns, so a rising edge passes at once} 160 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l8 lab=CX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {switch: enables the discharge only while A is low} 160 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 1 {name=l9 lab=CX}
C {devices/lab_pin.sym} 80 60 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 120 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 90 0 1 {name=l12 lab=s1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 160 0 0 {name=M3 L=4 W=1 nf=1 mult=5 model=nfet_g5v0d10v5 spiceprefix=X}
T {5 x unit mirror (W=1 L=4 on nb = 100 nA each): 0.5 uA discharge} 160 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 130 0 1 {name=l13 lab=s1}
C {devices/lab_pin.sym} 80 160 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 120 160 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 190 0 1 {name=l16 lab=VSS}
C {schmitt5.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 260 0 0 0 {name=l17 lab=CX}
C {devices/lab_pin.sym} 340 0 0 1 {name=l18 lab=y1}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 300 40 0 1 {name=l20 lab=VSS}
C {inv5.sym} 450 0 0 0 {name=x3}
C {devices/lab_pin.sym} 410 0 0 0 {name=l21 lab=y1}
C {devices/lab_pin.sym} 490 0 0 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 450 40 0 1 {name=l24 lab=VSS}
