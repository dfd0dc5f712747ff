v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oneshot: t_on = K/(VIN - VOUT), K = 1.0 uV.s; zero current while en is low} -400 -360 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=go}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=ton}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M1: en inverter, 2:1 for a mid-rail trip} -60 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M2: en inverter} 260 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=GND}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M3: go inverter} 580 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=gob}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=go}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M4: go inverter} 900 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=gob}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=go}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=GND}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M5: VOUT replica diode, 1/2 of M7 at 1/2 of its current, body on source like M7, so x sits at VOUT} 1220 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=g}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=g}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VOUT}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M6 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M6: replica bias = I(R1)/2, so M5 and M7 run at one current density at any VIN and x tracks VOUT} 1540 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=g}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=nm}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=GND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {R2: start-up and floor bias ~2 uA: the self-biased replica loop cannot rest at zero current} -60 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 lab=g}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 lab=rbn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 240 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M26: enable switch for R2} 260 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 210 0 1 {name=l28 lab=rbn}
C {devices/lab_pin.sym} 300 240 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 340 270 0 1 {name=l30 lab=GND}
C {devices/lab_pin.sym} 340 240 0 1 {name=l31 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 240 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M8: enable switch for R1, Ron ~2 kOhm << R1} 580 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 270 0 1 {name=l32 lab=rt}
C {devices/lab_pin.sym} 620 240 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 660 210 0 1 {name=l34 lab=VIN}
C {devices/lab_pin.sym} 660 240 0 1 {name=l35 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=R1 W=0.69 L=217 model=res_high_po spiceprefix=X mult=1}
T {R1: I = (VIN - VOUT)/R1 ~ 15 uA at 3.3 V; sized with C1 for t_on at tt} 900 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 210 0 1 {name=l36 lab=rt}
C {devices/lab_pin.sym} 960 270 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 940 240 0 0 {name=l38 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 240 0 0 {name=M7 L=0.5 W=40 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M7: cascode holds x at VOUT; own n-well on source (no body effect) and wide for a low Vsg; at cold start x bottoms at one Vsg, bounding t_on} 1220 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l39 lab=nm}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l40 lab=g}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l42 lab=x}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 240 0 0 {name=M9 L=1 W=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
T {M9: mirror input, long L for ratio accuracy} 1540 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l43 lab=nm}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l44 lab=nm}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=GND}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l46 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M10: holds the mirror off while en is low} -60 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 450 0 1 {name=l47 lab=nm}
C {devices/lab_pin.sym} -20 480 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l49 lab=GND}
C {devices/lab_pin.sym} 20 480 0 1 {name=l50 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 480 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M11: ramp sink, 1/2 of I(R1)} 260 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 450 0 1 {name=l51 lab=r1}
C {devices/lab_pin.sym} 300 480 0 0 {name=l52 lab=nm}
C {devices/lab_pin.sym} 340 510 0 1 {name=l53 lab=GND}
C {devices/lab_pin.sym} 340 480 0 1 {name=l54 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 480 0 0 {name=C1 W=49 L=49 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C1: ramp cap, referred to VIN; t_on = C1*dV*R1*2/(VIN-VOUT)} 580 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 450 0 1 {name=l55 lab=r1}
C {devices/lab_pin.sym} 640 510 0 1 {name=l56 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 480 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M12: ramp reset while go is low; recharges C1 in < 50 ns} 900 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l57 lab=r1}
C {devices/lab_pin.sym} 940 480 0 0 {name=l58 lab=go}
C {devices/lab_pin.sym} 980 450 0 1 {name=l59 lab=VIN}
C {devices/lab_pin.sym} 980 480 0 1 {name=l60 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 480 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M13: enable switch for R3} 1220 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l61 lab=ct}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l63 lab=VIN}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l64 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=R3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
T {R3: clamp reference current (VIN - Vgs)/R3} 1540 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l65 lab=ct}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l66 lab=nc}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l67 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=M14 L=1 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M14: clamp mirror input} -60 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l68 lab=nc}
C {devices/lab_pin.sym} -20 720 0 0 {name=l69 lab=nc}
C {devices/lab_pin.sym} 20 750 0 1 {name=l70 lab=GND}
C {devices/lab_pin.sym} 20 720 0 1 {name=l71 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 720 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M15: holds the clamp mirror off while en is low} 260 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 690 0 1 {name=l72 lab=nc}
C {devices/lab_pin.sym} 300 720 0 0 {name=l73 lab=enb}
C {devices/lab_pin.sym} 340 750 0 1 {name=l74 lab=GND}
C {devices/lab_pin.sym} 340 720 0 1 {name=l75 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 720 0 0 {name=M16 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M16: clamp ramp sink, long L for a small current} 580 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 690 0 1 {name=l76 lab=r2}
C {devices/lab_pin.sym} 620 720 0 0 {name=l77 lab=nc}
C {devices/lab_pin.sym} 660 750 0 1 {name=l78 lab=GND}
C {devices/lab_pin.sym} 660 720 0 1 {name=l79 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 720 0 0 {name=C2 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C2: clamp ramp cap: ends t_on near 3 us at 3.3 V when VIN - VOUT is small} 900 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 690 0 1 {name=l80 lab=r2}
C {devices/lab_pin.sym} 960 750 0 1 {name=l81 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 720 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M17: clamp ramp reset while go is low} 1220 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l82 lab=r2}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l83 lab=go}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l84 lab=VIN}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l85 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 720 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M18: trip: conducts once C1 has fallen ~|Vtp| below VIN} 1540 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l86 lab=d}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l87 lab=r1}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l88 lab=VIN}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l89 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M19: clamp trip, wired-OR with M18} -60 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 990 0 1 {name=l90 lab=d}
C {devices/lab_pin.sym} -20 960 0 0 {name=l91 lab=r2}
C {devices/lab_pin.sym} 20 930 0 1 {name=l92 lab=VIN}
C {devices/lab_pin.sym} 20 960 0 1 {name=l93 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 960 0 0 {name=M20 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M20: trip load, small current sets the threshold near |Vtp|} 260 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 930 0 1 {name=l94 lab=d}
C {devices/lab_pin.sym} 300 960 0 0 {name=l95 lab=nc}
C {devices/lab_pin.sym} 340 990 0 1 {name=l96 lab=GND}
C {devices/lab_pin.sym} 340 960 0 1 {name=l97 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 960 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M21: clears the trip while go is low (ton falls within ns)} 580 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 930 0 1 {name=l98 lab=d}
C {devices/lab_pin.sym} 620 960 0 0 {name=l99 lab=gob}
C {devices/lab_pin.sym} 660 990 0 1 {name=l100 lab=GND}
C {devices/lab_pin.sym} 660 960 0 1 {name=l101 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 960 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M22: first gain stage, low trip to catch d early} 900 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 990 0 1 {name=l102 lab=db}
C {devices/lab_pin.sym} 940 960 0 0 {name=l103 lab=d}
C {devices/lab_pin.sym} 980 930 0 1 {name=l104 lab=VIN}
C {devices/lab_pin.sym} 980 960 0 1 {name=l105 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 960 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M23: first gain stage} 1220 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l106 lab=db}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l107 lab=d}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l108 lab=GND}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l109 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M24: output driver, rail to rail into a 5 V inverter} 1540 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l110 lab=ton}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l111 lab=db}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l112 lab=VIN}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l113 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M25: output driver} -60 1245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l114 lab=ton}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l115 lab=db}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l116 lab=GND}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l117 lab=GND}
