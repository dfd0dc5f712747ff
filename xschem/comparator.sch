v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=nb}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MT L=4 W=1 nf=1 mult=9 model=nfet_g5v0d10v5 spiceprefix=X}
T {MT: tail: 9 unit mirrors of I_ref (~0.88 uA at tt); a tenth would take iq to 0.98 uA} 40 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M1 L=1.0 W=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M1: input, fb side: gate only (fb is ~400 kOhm); W/L 4 keeps it near weak inversion} 360 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=fb}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=M2 L=1.0 W=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {M2: input, vref side} 680 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MP1 L=1.0 W=2.0 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP1: diode load, W=2 L=1: small gate area keeps nodes a, b fast} 1000 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=a}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=MP2 L=1.0 W=2.0 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP2: diode load, W=2 L=1: small gate area keeps nodes a, b fast} 1320 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l18 lab=b}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MP3 L=1.0 W=2.38 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP3: cross-coupled, 1.19 x diode: sets the ~5 mV hysteresis on 9 tail units} 40 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=VIN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=a}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 220 0 0 {name=MP4 L=1.0 W=2.38 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP4: cross-coupled, 1.19 x diode} 360 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 190 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 340 250 0 1 {name=l26 lab=b}
C {devices/lab_pin.sym} 300 220 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 340 220 0 1 {name=l28 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 220 0 0 {name=MP5 L=1.0 W=1.0 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP5: second stage, half the diode: copies the fb-side current, light load on a} 680 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 190 0 1 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 660 250 0 1 {name=l30 lab=c1}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 660 220 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 220 0 0 {name=MP6 L=1.0 W=1.0 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP6: second stage, half the diode: copies the vref-side current} 1000 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 980 250 0 1 {name=l34 lab=c}
C {devices/lab_pin.sym} 940 220 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 980 220 0 1 {name=l36 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 220 0 0 {name=MN5 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN5: mirror diode, small so that c1 rises fast} 1320 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l37 lab=c1}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l38 lab=c1}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l39 lab=GND}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l40 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MN6 L=0.5 W=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN6: mirror output, 2 x MN5: c high when fb < vref; the doubled pull-down lets cmp fall as soon as a meets b} 40 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=c}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 lab=c1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l43 lab=GND}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 440 0 0 {name=MI1P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI1P: inverter: squares the edge of c; small, to keep c light} 360 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 410 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 340 470 0 1 {name=l46 lab=d}
C {devices/lab_pin.sym} 300 440 0 0 {name=l47 lab=c}
C {devices/lab_pin.sym} 340 440 0 1 {name=l48 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 440 0 0 {name=MI1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {MI1N: inverter} 680 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 410 0 1 {name=l49 lab=d}
C {devices/lab_pin.sym} 620 440 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} 660 470 0 1 {name=l51 lab=GND}
C {devices/lab_pin.sym} 660 440 0 1 {name=l52 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 440 0 0 {name=MI2P L=0.5 W=0.5 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI2P: output driver} 1000 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 410 0 1 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 980 470 0 1 {name=l54 lab=cmp}
C {devices/lab_pin.sym} 940 440 0 0 {name=l55 lab=d}
C {devices/lab_pin.sym} 980 440 0 1 {name=l56 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 440 0 0 {name=MI2N L=0.5 W=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
T {MI2N: output driver} 1320 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l57 lab=cmp}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l58 lab=d}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l59 lab=GND}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l60 lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 320 660 0 0 {name=MC1 L=0.9 W=0.42 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
T {MC1: native clamp: holds the higher of a and b about 0.4 V above the other, so a decision slews 0.4 V, not 1 V} 360 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 630 0 1 {name=l61 lab=a}
C {devices/lab_pin.sym} 300 660 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 340 690 0 1 {name=l63 lab=b}
C {devices/lab_pin.sym} 340 660 0 1 {name=l64 lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 640 660 0 0 {name=MC2 L=0.9 W=0.42 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
T {MC2: native clamp, b side; off near the trips, where a and b are close} 680 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 630 0 1 {name=l65 lab=b}
C {devices/lab_pin.sym} 620 660 0 0 {name=l66 lab=b}
C {devices/lab_pin.sym} 660 690 0 1 {name=l67 lab=a}
C {devices/lab_pin.sym} 660 660 0 1 {name=l68 lab=GND}
