v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oneshot: t_on = K/(VIN - VOUT), K = 1.0 uV.s from R1 C1 VREF; zero current while en is low} -400 -360 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=go}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=ton}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {M1: en inverter, 2:1 for a mid-rail trip} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=GND}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
T {M2: en inverter, L 1 for its leakage with VIN across in idle} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=go}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=gob}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VIN}
T {M3: go inverter} 580 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=gob}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=go}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=GND}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
T {M4: go inverter, L 1 as M2} 900 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=M5 L=0.5 W=80 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VOUT}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=g}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=g}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VOUT}
T {M5: VOUT replica diode, 2x M7 at half its current: x sits 45-80 mV above VOUT, for the IR drop of the inductor and switches} 1220 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M6 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=g}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=nm}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=GND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=GND}
T {M6: replica bias, I(R1)/2} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 lab=g}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 lab=rbn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=GND}
T {R2: start-up and floor bias ~2 uA, so the self-biased loop cannot rest at zero} -60 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 240 0 0 {name=M26 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 1 {name=l28 lab=rbn}
C {devices/lab_pin.sym} 300 240 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 340 270 0 1 {name=l30 lab=GND}
C {devices/lab_pin.sym} 340 240 0 1 {name=l31 lab=GND}
T {M26: R2 enable, L 1 as M2} 260 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 240 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l32 lab=VIN}
C {devices/lab_pin.sym} 620 240 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 660 270 0 1 {name=l34 lab=rt}
C {devices/lab_pin.sym} 660 240 0 1 {name=l35 lab=VIN}
T {M8: R1 enable, ~2 kOhm} 580 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=R1 W=0.69 L=217 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 210 0 1 {name=l36 lab=rt}
C {devices/lab_pin.sym} 960 270 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 940 240 0 0 {name=l38 lab=GND}
T {R1: I = (VIN - VOUT)/R1, 6.8-26 uA; K = 2 R1 C1 VREF} 900 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 240 0 0 {name=M7 L=0.5 W=40 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l40 lab=g}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l41 lab=nm}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l42 lab=x}
T {M7: holds x at VOUT; own n-well on its source} 1220 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 240 0 0 {name=M9 L=1 W=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l43 lab=nm}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l44 lab=nm}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=GND}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l46 lab=GND}
T {M9: mirror input, long L for ratio} 1540 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l47 lab=nm}
C {devices/lab_pin.sym} -20 480 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l49 lab=GND}
C {devices/lab_pin.sym} 20 480 0 1 {name=l50 lab=GND}
T {M10: mirror off while en is low} -60 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 480 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 450 0 1 {name=l51 lab=pm}
C {devices/lab_pin.sym} 300 480 0 0 {name=l52 lab=nm}
C {devices/lab_pin.sym} 340 510 0 1 {name=l53 lab=GND}
C {devices/lab_pin.sym} 340 480 0 1 {name=l54 lab=GND}
T {M11: ramp current, I(R1)/2} 260 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 480 0 0 {name=M27 L=4 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 1 {name=l55 lab=VIN}
C {devices/lab_pin.sym} 620 480 0 0 {name=l56 lab=pm}
C {devices/lab_pin.sym} 660 510 0 1 {name=l57 lab=pm}
C {devices/lab_pin.sym} 660 480 0 1 {name=l58 lab=VIN}
T {M27: ramp mirror input} 580 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 480 0 0 {name=M28 L=4 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 1 {name=l59 lab=VIN}
C {devices/lab_pin.sym} 940 480 0 0 {name=l60 lab=pm}
C {devices/lab_pin.sym} 980 510 0 1 {name=l61 lab=r1}
C {devices/lab_pin.sym} 980 480 0 1 {name=l62 lab=VIN}
T {M28: ramp source into C1. L 4: at L 2 the ff model's output conductance gave 1.35 times M27's current at VIN 4.5 V} 900 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 480 0 0 {name=C1 W=46.2 L=46.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l63 lab=r1}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l64 lab=GND}
T {C1: ramp cap, t_on = 2 R1 C1 VREF/(VIN - VOUT); 46.2 um sets K 1.10 uV.s at 3.3 V} 1220 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 480 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l65 lab=r1}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l66 lab=gob}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l67 lab=GND}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l68 lab=GND}
T {M12: ramp reset while go is low} 1540 525 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l69 lab=VREF}
C {devices/lab_pin.sym} 0 750 0 1 {name=l70 lab=vr}
C {devices/lab_pin.sym} -20 720 0 0 {name=l71 lab=GND}
T {R4: VREF filter, isolates the pin from the pair's kickback} -60 765 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 720 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l72 lab=vr}
C {devices/lab_pin.sym} 320 750 0 1 {name=l73 lab=GND}
T {C3: VREF filter, ~0.8 pF; no static current} 260 765 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 720 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l74 lab=ca}
C {devices/lab_pin.sym} 620 720 0 0 {name=l75 lab=r1}
C {devices/lab_pin.sym} 660 750 0 1 {name=l76 lab=tail}
C {devices/lab_pin.sym} 660 720 0 1 {name=l77 lab=GND}
T {M29: trip pair, ramp side} 580 765 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 720 0 0 {name=M30 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 1 {name=l78 lab=co}
C {devices/lab_pin.sym} 940 720 0 0 {name=l79 lab=vr}
C {devices/lab_pin.sym} 980 750 0 1 {name=l80 lab=tail}
C {devices/lab_pin.sym} 980 720 0 1 {name=l81 lab=GND}
T {M30: trip pair, VREF side} 900 765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 720 0 0 {name=M31 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l82 lab=VIN}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l83 lab=ca}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l84 lab=ca}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l85 lab=VIN}
T {M31: pair load} 1220 765 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 720 0 0 {name=M32 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l86 lab=VIN}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l87 lab=ca}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l88 lab=co}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l89 lab=VIN}
T {M32: pair load} 1540 765 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=M33 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l90 lab=tail}
C {devices/lab_pin.sym} -20 960 0 0 {name=l91 lab=nm}
C {devices/lab_pin.sym} 20 990 0 1 {name=l92 lab=GND}
C {devices/lab_pin.sym} 20 960 0 1 {name=l93 lab=GND}
T {M33: pair tail, I(R1)/2; wide, since tail sits ~0.2 V up at ss_cold} -60 1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 960 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 930 0 1 {name=l94 lab=co}
C {devices/lab_pin.sym} 300 960 0 0 {name=l95 lab=enb}
C {devices/lab_pin.sym} 340 990 0 1 {name=l96 lab=GND}
C {devices/lab_pin.sym} 340 960 0 1 {name=l97 lab=GND}
T {M34: holds co low while en is low} 260 1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 960 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 1 {name=l98 lab=VIN}
C {devices/lab_pin.sym} 620 960 0 0 {name=l99 lab=co}
C {devices/lab_pin.sym} 660 990 0 1 {name=l100 lab=cob}
C {devices/lab_pin.sym} 660 960 0 1 {name=l101 lab=VIN}
T {M35: trip inverter} 580 1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 960 0 0 {name=M36 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 1 {name=l102 lab=cob}
C {devices/lab_pin.sym} 940 960 0 0 {name=l103 lab=co}
C {devices/lab_pin.sym} 980 990 0 1 {name=l104 lab=GND}
C {devices/lab_pin.sym} 980 960 0 1 {name=l105 lab=GND}
T {M36: trip inverter, L 1 as M2} 900 1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 960 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l106 lab=VIN}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l107 lab=cob}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l108 lab=d}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l109 lab=VIN}
T {M18: trip, once the ramp passes VREF} 1220 1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l110 lab=VIN}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l111 lab=enb}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l112 lab=ct}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l113 lab=VIN}
T {M13: R3 enable} 1540 1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l114 lab=ct}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l115 lab=nc}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l116 lab=GND}
T {R3: clamp reference current (VIN - Vgs)/R3} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1200 0 0 {name=M14 L=1 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l117 lab=nc}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l118 lab=nc}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l119 lab=GND}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l120 lab=GND}
T {M14: clamp mirror input} 260 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1200 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l121 lab=nc}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l122 lab=enb}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l123 lab=GND}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l124 lab=GND}
T {M15: clamp mirror off while en is low} 580 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1200 0 0 {name=M16 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l125 lab=r2}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l126 lab=nc}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l127 lab=GND}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l128 lab=GND}
T {M16: clamp ramp sink, long L for a small current} 900 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1200 0 0 {name=C2 W=25.3 L=25.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l129 lab=r2}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l130 lab=VIN}
T {C2: clamp ramp cap, ends a packet about 3.4 us after the enable at 3.3 V} 1220 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l131 lab=VIN}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l132 lab=en}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l133 lab=r2}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l134 lab=VIN}
T {M17: clamp ramp reset while en is low, so the clamp counts from the packet start and ends a packet whose HS never turns on} 1540 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1440 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l135 lab=VIN}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l136 lab=r2}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l137 lab=d}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l138 lab=VIN}
T {M19: clamp trip, wired-OR with M18} -60 1485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1440 0 0 {name=M20 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1410 0 1 {name=l139 lab=d}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l140 lab=nc}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l141 lab=GND}
C {devices/lab_pin.sym} 340 1440 0 1 {name=l142 lab=GND}
T {M20: trip load} 260 1485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1440 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1410 0 1 {name=l143 lab=d}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l144 lab=enb}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l145 lab=GND}
C {devices/lab_pin.sym} 660 1440 0 1 {name=l146 lab=GND}
T {M21: clears the trip when the one-shot is disabled} 580 1485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1600 0 0 {name=M37 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l900 lab=VIN}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l901 lab=db}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l902 lab=d}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l903 lab=VIN}
T {M37: holds the trip to the packet's end, weaker than M21. A ton that ended as SW fell could end before the
sequencer's OFF latch had flipped (seen at ff_hot, 4.5 V: HS off, LS never on, the packet stuck)} 580 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1600 0 0 {name=C4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1570 0 1 {name=l904 lab=d}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l905 lab=GND}
T {C4: ~0.1 pF on d, so the trip node cannot be flipped within a few ns by coupling or by M37 alone: its
low state is held only by M20's microamps; M18 still charges it in about 1 ns} 900 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1440 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1410 0 1 {name=l147 lab=VIN}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l148 lab=d}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l149 lab=db}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l150 lab=VIN}
T {M22: first gain stage, low trip to catch d early} 900 1485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1440 0 0 {name=M23 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1410 0 1 {name=l151 lab=db}
C {devices/lab_pin.sym} 1260 1440 0 0 {name=l152 lab=d}
C {devices/lab_pin.sym} 1300 1470 0 1 {name=l153 lab=GND}
C {devices/lab_pin.sym} 1300 1440 0 1 {name=l154 lab=GND}
T {M23: first gain stage, L 1 as M2} 1220 1485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1440 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l155 lab=VIN}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l156 lab=db}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l157 lab=ton}
C {devices/lab_pin.sym} 1620 1440 0 1 {name=l158 lab=VIN}
T {M24: output driver} 1540 1485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1680 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l159 lab=ton}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l160 lab=db}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l161 lab=GND}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l162 lab=GND}
T {M25: output driver} -60 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1600 0 0 {name=M38 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l906 lab=VIN}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l907 lab=en}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l908 lab=pm}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l909 lab=VIN}
T {M38: ties the ramp mirror off while en is low. Left floating, pm crept up through M27 for tens of us and M28 passed the tail to ground} 1220 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1600 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l910 lab=VOUT}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l911 lab=en}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l912 lab=g}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l913 lab=VOUT}
T {M39: ties the replica gate to VOUT while en is low, for the same reason on M5} 1540 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1840 0 0 {name=M40 L=0.5 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l1001 lab=VOUT}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l1002 lab=g}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l1003 lab=fe}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l1004 lab=VOUT}
T {M40: M5 sense, 1/8: carries I/16 while the replica holds x, none on its floor} -60 1885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1840 0 0 {name=M41 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1810 0 1 {name=l1005 lab=fe}
C {devices/lab_pin.sym} 300 1840 0 0 {name=l1006 lab=fe}
C {devices/lab_pin.sym} 340 1870 0 1 {name=l1007 lab=GND}
C {devices/lab_pin.sym} 340 1840 0 1 {name=l1008 lab=GND}
T {M41: sense mirror input} 260 1885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1840 0 0 {name=M42 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1810 0 1 {name=l1009 lab=fl}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l1010 lab=fe}
C {devices/lab_pin.sym} 660 1870 0 1 {name=l1011 lab=GND}
C {devices/lab_pin.sym} 660 1840 0 1 {name=l1012 lab=GND}
T {M42: I/4 down against M43's I/8 up: fl low while M5 conducts} 580 1885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1840 0 0 {name=M43 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1810 0 1 {name=l1013 lab=VIN}
C {devices/lab_pin.sym} 940 1840 0 0 {name=l1014 lab=pm}
C {devices/lab_pin.sym} 980 1870 0 1 {name=l1015 lab=fl}
C {devices/lab_pin.sym} 980 1840 0 1 {name=l1016 lab=VIN}
T {M43: floor flag pull-up, I/8 from the ramp mirror} 900 1885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1840 0 0 {name=M44 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1810 0 1 {name=l1017 lab=fw}
C {devices/lab_pin.sym} 1260 1840 0 0 {name=l1018 lab=fl}
C {devices/lab_pin.sym} 1300 1870 0 1 {name=l1019 lab=nm}
C {devices/lab_pin.sym} 1300 1840 0 1 {name=l1020 lab=GND}
T {M44: R5 into the mirror input while the replica is on its floor; on nm, not x, for its gate drive at VIN 2.3 V, ss, -20 C} 1220 1885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1840 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1810 0 1 {name=l1021 lab=fl}
C {devices/lab_pin.sym} 1580 1840 0 0 {name=l1022 lab=enb}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l1023 lab=GND}
C {devices/lab_pin.sym} 1620 1840 0 1 {name=l1024 lab=GND}
T {M45: floor flag low while en is low} 1540 1885 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R5 W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l1025 lab=rt}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l1026 lab=fw}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l1027 lab=GND}
T {R5: 0.83 R1 into the mirror while VOUT is under the replica's reach (x held near 1 V): the ramp current stays at least VIN/R1, its VOUT = 0 value, down to VIN 2.3 V at ss, -20 C} -60 2125 0 0 0.15 0.15 {}
