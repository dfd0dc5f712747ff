v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=GND}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=nb}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=pb}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=ready}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN1: unit diode W=1 L=4: nb sinks I_ref in any unit} 40 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MN2 L=4 W=1 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN2: 8 units: dVgs=nVt ln8 (moderate inv.) across R1} 360 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R1 W=0.69 L=1865.6 model=res_high_po spiceprefix=X mult=1}
T {R1: sets I_ref = dVgs/R1 ~100 nA; res_high_po, drawn as 44 x 42.4 um: res_xhigh_po units of 13 um
were thrown onto a false branch by a Newton step (nr at 140 kV) and the bias never restarted} 680 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=nr}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP1: unit PMOS mirror: feeds the nb diode} 1000 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 980 0 0 1 {name=l15 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP2: unit PMOS diode: pb sources I_ref in any unit} 1320 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=pb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l19 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MS1 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS1: start-up injector, L=8 limits the kick to a few uA} 40 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l20 lab=VIN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=su}
C {devices/lab_pin.sym} 20 220 0 1 {name=l23 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 220 0 0 {name=MS2 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS2: unit: charges su once the core runs; its drain junction resets su when VIN falls} 360 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 190 0 1 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 340 250 0 1 {name=l25 lab=su}
C {devices/lab_pin.sym} 300 220 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 340 220 0 1 {name=l27 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 220 0 0 {name=CS W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CS: 50 fF holds MS1 on during any VIN ramp until the core charges it} 680 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 190 0 0 {name=l28 lab=su}
C {devices/lab_pin.sym} 640 250 0 0 {name=l29 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 220 0 0 {name=MR1 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MR1: unit source from pb into the VIN detector} 1000 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l30 lab=VIN}
C {devices/lab_pin.sym} 980 250 0 1 {name=l31 lab=r1}
C {devices/lab_pin.sym} 940 220 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 980 220 0 1 {name=l33 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 220 0 0 {name=MR2 L=16 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MR2: diode: drops ~1.1 V, sets the VIN threshold} 1320 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l34 lab=r1}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l35 lab=f}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l36 lab=f}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l37 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MR3 L=16 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR3: sink ~I_ref/4: f low unless the PMOS path beats it} 40 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l38 lab=f}
C {devices/lab_pin.sym} -20 440 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l40 lab=GND}
C {devices/lab_pin.sym} 20 440 0 1 {name=l41 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 440 0 0 {name=MR4 L=16 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR4: second sink, only while not ready: VIN hysteresis} 360 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 410 0 1 {name=l42 lab=f}
C {devices/lab_pin.sym} 300 440 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} 340 470 0 1 {name=l44 lab=h1}
C {devices/lab_pin.sym} 340 440 0 1 {name=l45 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 440 0 0 {name=MR5 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR5: switch: on while g high (not ready)} 680 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 410 0 1 {name=l46 lab=h1}
C {devices/lab_pin.sym} 620 440 0 0 {name=l47 lab=g}
C {devices/lab_pin.sym} 660 470 0 1 {name=l48 lab=GND}
C {devices/lab_pin.sym} 660 440 0 1 {name=l49 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 440 0 0 {name=CF W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CF: 18 fF holds f low during a fast VIN ramp} 1000 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 410 0 0 {name=l50 lab=f}
C {devices/lab_pin.sym} 960 470 0 0 {name=l51 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 440 0 0 {name=MR6 L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR6: pulls g low once f passes its Vgs, through MR8} 1320 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l52 lab=g}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l53 lab=f}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l54 lab=g6}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l55 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 440 0 0 {name=MR8 L=10 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR8: 0.4 unit of nb against MR7's 1/4 unit of pb. g falls only once MN2 carries under 1.6x MN1, which takes R1's drop: at low current MN2 carries 8x, so g stays high} 1640 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l90 lab=g6}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l91 lab=nb}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l92 lab=GND}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l93 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MR7 L=16 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MR7: pull-up ~I_ref/4 on g} 40 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l56 lab=VIN}
C {devices/lab_pin.sym} 20 690 0 1 {name=l57 lab=g}
C {devices/lab_pin.sym} -20 660 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 20 660 0 1 {name=l59 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 660 0 0 {name=CG W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CG: 18 fF ties g to VIN while the core is off: ready low} 360 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 630 0 0 {name=l60 lab=VIN}
C {devices/lab_pin.sym} 320 690 0 0 {name=l61 lab=g}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 660 0 0 {name=MI1P L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI1P: long inverter: slow g edge, limited crossbar} 680 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 630 0 1 {name=l62 lab=VIN}
C {devices/lab_pin.sym} 660 690 0 1 {name=l63 lab=ga}
C {devices/lab_pin.sym} 620 660 0 0 {name=l64 lab=g}
C {devices/lab_pin.sym} 660 660 0 1 {name=l65 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 660 0 0 {name=MI1N L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MI1N: long inverter} 1000 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 630 0 1 {name=l66 lab=ga}
C {devices/lab_pin.sym} 940 660 0 0 {name=l67 lab=g}
C {devices/lab_pin.sym} 980 690 0 1 {name=l68 lab=GND}
C {devices/lab_pin.sym} 980 660 0 1 {name=l69 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 660 0 0 {name=MI2P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI2P: buffer} 1320 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l70 lab=VIN}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l71 lab=gb}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l72 lab=ga}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l73 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MI2N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MI2N: buffer} 40 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l74 lab=gb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l75 lab=ga}
C {devices/lab_pin.sym} 20 910 0 1 {name=l76 lab=GND}
C {devices/lab_pin.sym} 20 880 0 1 {name=l77 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 880 0 0 {name=MI3P L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI3P: output driver: ready = not g} 360 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 850 0 1 {name=l78 lab=VIN}
C {devices/lab_pin.sym} 340 910 0 1 {name=l79 lab=ready}
C {devices/lab_pin.sym} 300 880 0 0 {name=l80 lab=gb}
C {devices/lab_pin.sym} 340 880 0 1 {name=l81 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 880 0 0 {name=CB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CB: 50 fF: gb follows VIN while all gates are below threshold} 680 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 850 0 0 {name=l82 lab=VIN}
C {devices/lab_pin.sym} 640 910 0 0 {name=l83 lab=gb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 880 0 0 {name=CR W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CR: 50 fF: ready stays low while VIN rises below threshold} 1000 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 850 0 0 {name=l84 lab=ready}
C {devices/lab_pin.sym} 960 910 0 0 {name=l85 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 880 0 0 {name=MI3N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MI3N: output driver} 1320 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l86 lab=ready}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l87 lab=gb}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l88 lab=GND}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l89 lab=GND}
