v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -400 -320 0 0 {name=p10 lab=tap}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=t4}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=tst}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RTB W=0.69 L=1159.00 model=res_high_po spiceprefix=X mult=1}
T {RT: top leg: 0.5 x R_bot(16), FB/VOUT = 2/3 at code 16; RTB (547 kOhm) above the tap, RTA (72.6 kOhm) below it} 40 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=tap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RF W=0.69 L=2302.12 model=res_high_po spiceprefix=X mult=1}
T {RF: fixed bottom: R_bot(16) less 16.5 LSB} 360 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=FB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=n6}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RO1 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=2}
T {RO1: TEST offset: 2 units in parallel = 1 LSB} 680 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 lab=n6}
C {devices/lab_pin.sym} 640 30 0 0 {name=l8 lab=n6a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RO2 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=4}
T {RO2: TEST offset: 4 units in parallel = 0.5 LSB} 1000 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l10 lab=n6a}
C {devices/lab_pin.sym} 960 30 0 0 {name=l11 lab=n5}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MSO L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MSO: shorts the 1.5 LSB offset: +0.37% of VOUT} 1320 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=n6}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 lab=tst}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=n5}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R0 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=2}
T {R0: bit 0: R_u/2 = 1 LSB (0.744% of R_bot(16))} 1640 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=n5}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=n4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MS0 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS0: switch: Ron << LSB at VIN 2.5 V ss cold} 40 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l20 lab=n5}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=t0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=n4}
C {devices/lab_pin.sym} 20 220 0 1 {name=l23 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=R1 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R1: bit 1: one unit = 2 LSB} 360 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 190 0 0 {name=l24 lab=n4}
C {devices/lab_pin.sym} 320 250 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} 300 220 0 0 {name=l26 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 220 0 0 {name=MS1 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS1: switch} 680 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 190 0 1 {name=l27 lab=n4}
C {devices/lab_pin.sym} 620 220 0 0 {name=l28 lab=t1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l29 lab=n3}
C {devices/lab_pin.sym} 660 220 0 1 {name=l30 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 220 0 0 {name=R2_0 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R2_0: bit 2: unit 1 of 2 in series} 1000 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 190 0 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 960 250 0 0 {name=l32 lab=b2_1}
C {devices/lab_pin.sym} 940 220 0 0 {name=l33 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1280 220 0 0 {name=R2_1 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R2_1: bit 2: unit 2 of 2 in series} 1320 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l34 lab=b2_1}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l35 lab=n2}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l36 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 220 0 0 {name=MS2 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS2: switch} 1640 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l38 lab=t2}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l39 lab=n2}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l40 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R3_0 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R3_0: bit 3: unit 1 of 4 in series} 40 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 410 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 0 470 0 0 {name=l42 lab=b3_1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 320 440 0 0 {name=R3_1 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R3_1: bit 3: unit 2 of 4 in series} 360 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 410 0 0 {name=l44 lab=b3_1}
C {devices/lab_pin.sym} 320 470 0 0 {name=l45 lab=b3_2}
C {devices/lab_pin.sym} 300 440 0 0 {name=l46 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=R3_2 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R3_2: bit 3: unit 3 of 4 in series} 680 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 410 0 0 {name=l47 lab=b3_2}
C {devices/lab_pin.sym} 640 470 0 0 {name=l48 lab=b3_3}
C {devices/lab_pin.sym} 620 440 0 0 {name=l49 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 440 0 0 {name=R3_3 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R3_3: bit 3: unit 4 of 4 in series} 1000 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 410 0 0 {name=l50 lab=b3_3}
C {devices/lab_pin.sym} 960 470 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 940 440 0 0 {name=l52 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 440 0 0 {name=MS3 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS3: switch} 1320 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l53 lab=n2}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l54 lab=t3}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l56 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 440 0 0 {name=R4_0 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_0: bit 4: unit 1 of 8 in series} 1640 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l58 lab=b4_1}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l59 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R4_1 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_1: bit 4: unit 2 of 8 in series} 40 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 630 0 0 {name=l60 lab=b4_1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l61 lab=b4_2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l62 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 320 660 0 0 {name=R4_2 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_2: bit 4: unit 3 of 8 in series} 360 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 630 0 0 {name=l63 lab=b4_2}
C {devices/lab_pin.sym} 320 690 0 0 {name=l64 lab=b4_3}
C {devices/lab_pin.sym} 300 660 0 0 {name=l65 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 640 660 0 0 {name=R4_3 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_3: bit 4: unit 4 of 8 in series} 680 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 630 0 0 {name=l66 lab=b4_3}
C {devices/lab_pin.sym} 640 690 0 0 {name=l67 lab=b4_4}
C {devices/lab_pin.sym} 620 660 0 0 {name=l68 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 660 0 0 {name=R4_4 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_4: bit 4: unit 5 of 8 in series} 1000 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 630 0 0 {name=l69 lab=b4_4}
C {devices/lab_pin.sym} 960 690 0 0 {name=l70 lab=b4_5}
C {devices/lab_pin.sym} 940 660 0 0 {name=l71 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1280 660 0 0 {name=R4_5 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_5: bit 4: unit 6 of 8 in series} 1320 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l72 lab=b4_5}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l73 lab=b4_6}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l74 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 660 0 0 {name=R4_6 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_6: bit 4: unit 7 of 8 in series} 1640 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l75 lab=b4_6}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l76 lab=b4_7}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l77 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R4_7 W=0.69 L=38.32 model=res_high_po spiceprefix=X mult=1}
T {R4_7: bit 4: unit 8 of 8 in series} 40 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 850 0 0 {name=l78 lab=b4_7}
C {devices/lab_pin.sym} 0 910 0 0 {name=l79 lab=GND}
C {devices/lab_pin.sym} -20 880 0 0 {name=l80 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 880 0 0 {name=MS4 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS4: switch} 360 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 850 0 1 {name=l81 lab=n1}
C {devices/lab_pin.sym} 300 880 0 0 {name=l82 lab=t4}
C {devices/lab_pin.sym} 340 910 0 1 {name=l83 lab=GND}
C {devices/lab_pin.sym} 340 880 0 1 {name=l84 lab=GND}
T {Resistor: res_high_po W=0.69 (325 Ohm/sq, a linear model). The kit's res_xhigh_po model has a voltage
coefficient, 1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2) with bp2 < 0, that turns its resistance negative across a
segment above about 50 V (short units) to 2 kV (RT, RF); whole-converter transients fell into that branch at the
HS edge (FB ran to 840 V and the divider charged VOUT). Lengths keep each segment's resistance at tt:
unit 38.32 um = 18.6 kOhm, RT 1313.68 um = 620 kOhm, RF 2302.12 um = 1.086 MOhm.} -400 -460 0 0 0.15 0.15 {}
T {tap: 11.7% of RT up from FB, for the VOUT detector (a second comparator on VREF). Its trip, VOUT = 1.2 V / (r + 0.117 (1 - r))
with r = FB/VOUT at the code: 1.65 V at code 0, 1.70 V at code 16, 1.76 V at code 31, each above the 1.6 V POR and below the
code's set point. No DC load: it feeds a gate.} -400 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -400 -620 0 0 {name=RTA W=0.69 L=152.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -650 0 0 {name=l900 lab=tap}
C {devices/lab_pin.sym} -400 -590 0 0 {name=l901 lab=FB}
C {devices/lab_pin.sym} -420 -620 0 0 {name=l902 lab=GND}
