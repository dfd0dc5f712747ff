v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zcd: zc rises when SW (= -I_L * Ron_LS) nears 0 V; blanked 50-100 ns after en; zero current while en is low} -400 -360 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=SW}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=zc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M1: en inverter} -60 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M2: en inverter; L=1 for low leakage at 85 C, VIN across it in idle} 260 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=GND}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M3: en buffer, drives the blanking RC} 580 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=enbuf}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M4: en buffer} 900 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=enbuf}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=GND}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=M5 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M5: bias diode, one mirror's size, so the bias branch carries one load current; L=2 for mirror accuracy} 1220 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=pb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VIN}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
T {R1: sets I0 = (VIN - Vsg)/R1 ~ 2.1 uA at 3.3 V} 1540 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l21 lab=pb}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l22 lab=rb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M6: enable switch: no bias current while en is low; L=1 for low leakage at 85 C} -60 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 210 0 1 {name=l24 lab=rb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=GND}
C {devices/lab_pin.sym} 20 240 0 1 {name=l27 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 240 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M7: parks the bias line at VIN while en is low (all sources off)} 260 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 270 0 1 {name=l28 lab=pb}
C {devices/lab_pin.sym} 300 240 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 340 210 0 1 {name=l30 lab=VIN}
C {devices/lab_pin.sym} 340 240 0 1 {name=l31 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 240 0 0 {name=M8 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M8: I0 into the reference branch} 580 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 270 0 1 {name=l32 lab=ng}
C {devices/lab_pin.sym} 620 240 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 660 210 0 1 {name=l34 lab=VIN}
C {devices/lab_pin.sym} 660 240 0 1 {name=l35 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 240 0 0 {name=M9 L=0.5 W=4.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M9: reference common-gate diode; 4.6/4 wider than M11 sets the negative trip (anticipation)} 900 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 210 0 1 {name=l36 lab=ng}
C {devices/lab_pin.sym} 940 240 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 980 270 0 1 {name=l38 lab=sref}
C {devices/lab_pin.sym} 980 240 0 1 {name=l39 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1280 240 0 0 {name=R2 W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
T {R2: matches R3 so its IR drop cancels} 1220 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l40 lab=sref}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l41 lab=GND}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l42 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 240 0 0 {name=M10 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M10: I0 load of the sensing branch} 1540 285 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l43 lab=o1}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l44 lab=pb}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l46 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M11: sensing common-gate: SW below the trip pulls o1 low; Vgs -5.3 V worst when SW is at VIN+0.8 and ng at 0} -60 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 450 0 1 {name=l47 lab=o1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l48 lab=ng}
C {devices/lab_pin.sym} 20 510 0 1 {name=l49 lab=sin}
C {devices/lab_pin.sym} 20 480 0 1 {name=l50 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 320 480 0 0 {name=R3 W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
T {R3: input resistor: limits body-diode current when SW is at -0.8 V} 260 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 450 0 1 {name=l51 lab=SW}
C {devices/lab_pin.sym} 320 510 0 1 {name=l52 lab=sin}
C {devices/lab_pin.sym} 300 480 0 0 {name=l53 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 480 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M12: holds the gate line low while en is low} 580 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 450 0 1 {name=l54 lab=ng}
C {devices/lab_pin.sym} 620 480 0 0 {name=l55 lab=enb}
C {devices/lab_pin.sym} 660 510 0 1 {name=l56 lab=GND}
C {devices/lab_pin.sym} 660 480 0 1 {name=l57 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 480 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M13: holds o1 low while en is low} 900 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 450 0 1 {name=l58 lab=o1}
C {devices/lab_pin.sym} 940 480 0 0 {name=l59 lab=enb}
C {devices/lab_pin.sym} 980 510 0 1 {name=l60 lab=GND}
C {devices/lab_pin.sym} 980 480 0 1 {name=l61 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 480 0 0 {name=M14 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M14: I0 load of the second stage} 1220 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l62 lab=o2}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l63 lab=pb}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l64 lab=VIN}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l65 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 480 0 0 {name=M15 L=1 W=4.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M15: second stage, same density as M9 so it balances where o1 = ng} 1540 525 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l66 lab=o2}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l67 lab=o1}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l68 lab=GND}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l69 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M16: parks o2 high (zc low) while en is low} -60 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 750 0 1 {name=l70 lab=o2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l71 lab=en}
C {devices/lab_pin.sym} 20 690 0 1 {name=l72 lab=VIN}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 320 720 0 0 {name=R4 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
T {R4: blanking RC, tau ~ R4*C1 ~ 100 ns} 260 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 690 0 1 {name=l74 lab=enbuf}
C {devices/lab_pin.sym} 320 750 0 1 {name=l75 lab=dl}
C {devices/lab_pin.sym} 300 720 0 0 {name=l76 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 720 0 0 {name=C1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C1: blanking RC capacitor, kept small: each packet charges it to VIN} 580 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 690 0 1 {name=l77 lab=dl}
C {devices/lab_pin.sym} 640 750 0 1 {name=l78 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 720 0 0 {name=M17 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M17: NAND(dl, enbuf): blank high until dl crosses ~VIN/2; L=1 limits crowbar on the slow edge} 900 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 750 0 1 {name=l79 lab=blank}
C {devices/lab_pin.sym} 940 720 0 0 {name=l80 lab=dl}
C {devices/lab_pin.sym} 980 690 0 1 {name=l81 lab=VIN}
C {devices/lab_pin.sym} 980 720 0 1 {name=l82 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 720 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M18: blank rises at once when en falls} 1220 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l83 lab=blank}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l84 lab=enbuf}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l86 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 720 0 0 {name=M19 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M19: NAND pull-down} 1540 765 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l87 lab=blank}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l88 lab=dl}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l89 lab=nx}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l90 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M20: NAND pull-down} -60 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 930 0 1 {name=l91 lab=nx}
C {devices/lab_pin.sym} -20 960 0 0 {name=l92 lab=enbuf}
C {devices/lab_pin.sym} 20 990 0 1 {name=l93 lab=GND}
C {devices/lab_pin.sym} 20 960 0 1 {name=l94 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 960 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M21: NOR pull-up, 4x for a rail-to-rail edge into a 5 V inverter} 260 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 990 0 1 {name=l95 lab=ny}
C {devices/lab_pin.sym} 300 960 0 0 {name=l96 lab=blank}
C {devices/lab_pin.sym} 340 930 0 1 {name=l97 lab=VIN}
C {devices/lab_pin.sym} 340 960 0 1 {name=l98 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 960 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {M22: NOR pull-up} 580 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 990 0 1 {name=l99 lab=zc}
C {devices/lab_pin.sym} 620 960 0 0 {name=l100 lab=o2}
C {devices/lab_pin.sym} 660 930 0 1 {name=l101 lab=ny}
C {devices/lab_pin.sym} 660 960 0 1 {name=l102 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 960 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M23: holds zc low during blanking and while en is low} 900 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 930 0 1 {name=l103 lab=zc}
C {devices/lab_pin.sym} 940 960 0 0 {name=l104 lab=blank}
C {devices/lab_pin.sym} 980 990 0 1 {name=l105 lab=GND}
C {devices/lab_pin.sym} 980 960 0 1 {name=l106 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 960 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M24: NOR pull-down} 1220 1005 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l107 lab=zc}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l108 lab=o2}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l109 lab=GND}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l110 lab=GND}
