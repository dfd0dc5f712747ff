v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sequencer: packet state machine, arming and receivers, static 5 V CMOS from VIN} -200 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -180 0 0 {name=p2 lab=GND}
C {devices/iopin.sym} -600 -160 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -600 -140 0 0 {name=p4 lab=nb}
C {devices/ipin.sym} -600 -120 0 0 {name=p5 lab=pb}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=ready}
C {devices/ipin.sym} -600 -80 0 0 {name=p7 lab=cmp}
C {devices/ipin.sym} -600 -60 0 0 {name=p8 lab=ton}
C {devices/ipin.sym} -600 -40 0 0 {name=p9 lab=zc}
C {devices/ipin.sym} -600 -740 0 0 {name=p92 lab=swh}
C {devices/ipin.sym} -600 -700 0 0 {name=p90 lab=tap}
C {devices/ipin.sym} -600 -720 0 0 {name=p91 lab=vref}
C {devices/ipin.sym} -600 -20 0 0 {name=p10 lab=TEST}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=TRIM0}
C {devices/ipin.sym} -600 20 0 0 {name=p12 lab=TRIM1}
C {devices/ipin.sym} -600 40 0 0 {name=p13 lab=TRIM2}
C {devices/ipin.sym} -600 60 0 0 {name=p14 lab=TRIM3}
C {devices/ipin.sym} -600 80 0 0 {name=p15 lab=TRIM4}
C {devices/opin.sym} -600 100 0 0 {name=p16 lab=hs_on}
C {devices/opin.sym} -600 120 0 0 {name=p17 lab=ls_on}
C {devices/opin.sym} -600 140 0 0 {name=p18 lab=pre}
C {devices/opin.sym} -600 160 0 0 {name=p19 lab=ar_on}
C {devices/opin.sym} -600 180 0 0 {name=p20 lab=os_en}
C {devices/opin.sym} -600 200 0 0 {name=p21 lab=zcd_en}
C {devices/opin.sym} -600 220 0 0 {name=p22 lab=t0}
C {devices/opin.sym} -600 240 0 0 {name=p23 lab=t1}
C {devices/opin.sym} -600 260 0 0 {name=p24 lab=t2}
C {devices/opin.sym} -600 280 0 0 {name=p25 lab=t3}
C {devices/opin.sym} -600 300 0 0 {name=p26 lab=t4}
C {devices/opin.sym} -600 320 0 0 {name=p27 lab=tst}
C {devices/opin.sym} -600 340 0 0 {name=p28 lab=cmp18}
T {Receivers: TRIM0..4 and TEST, 1.8 V logic, pulled down} 0 -80 0 0 0.25 0.25 {}
C {rx.sym} 0 0 0 0 {name=xr0}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l1 lab=TRIM0}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} -40 20 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 lab=tr0}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 0 40 0 1 {name=l6 lab=GND}
C {rx.sym} 200 0 0 0 {name=xr1}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l7 lab=TRIM1}
C {devices/lab_pin.sym} 160 0 0 0 {name=l8 lab=pb}
C {devices/lab_pin.sym} 160 20 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 240 0 0 1 {name=l10 lab=tr1}
C {devices/lab_pin.sym} 200 -40 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 200 40 0 1 {name=l12 lab=GND}
C {rx.sym} 400 0 0 0 {name=xr2}
C {devices/lab_pin.sym} 360 -20 0 0 {name=l13 lab=TRIM2}
C {devices/lab_pin.sym} 360 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 360 20 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 440 0 0 1 {name=l16 lab=tr2}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 400 40 0 1 {name=l18 lab=GND}
C {rx.sym} 600 0 0 0 {name=xr3}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l19 lab=TRIM3}
C {devices/lab_pin.sym} 560 0 0 0 {name=l20 lab=pb}
C {devices/lab_pin.sym} 560 20 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 640 0 0 1 {name=l22 lab=tr3}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 600 40 0 1 {name=l24 lab=GND}
C {rx.sym} 800 0 0 0 {name=xr4}
C {devices/lab_pin.sym} 760 -20 0 0 {name=l25 lab=TRIM4}
C {devices/lab_pin.sym} 760 0 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 760 20 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 840 0 0 1 {name=l28 lab=tr4}
C {devices/lab_pin.sym} 800 -40 0 1 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 800 40 0 1 {name=l30 lab=GND}
C {rx.sym} 1000 0 0 0 {name=xrt}
C {devices/lab_pin.sym} 960 -20 0 0 {name=l31 lab=TEST}
C {devices/lab_pin.sym} 960 0 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 960 20 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l34 lab=test_r}
C {devices/lab_pin.sym} 1000 -40 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l36 lab=GND}
T {Code and TEST act only once armed} 0 120 0 0 0.25 0.25 {}
C {nand2_5.sym} 0 200 0 0 {name=xn0}
C {devices/lab_pin.sym} -40 190 0 0 {name=l37 lab=armed}
C {devices/lab_pin.sym} -40 210 0 0 {name=l38 lab=tr0}
C {devices/lab_pin.sym} 40 200 0 1 {name=l39 lab=nt0}
C {devices/lab_pin.sym} 0 160 0 1 {name=l40 lab=VIN}
C {devices/lab_pin.sym} 0 240 0 1 {name=l41 lab=GND}
C {inv5.sym} 0 320 0 0 {name=xi0}
C {devices/lab_pin.sym} -40 320 0 0 {name=l42 lab=nt0}
C {devices/lab_pin.sym} 40 320 0 1 {name=l43 lab=t0}
C {devices/lab_pin.sym} 0 280 0 1 {name=l44 lab=VIN}
C {devices/lab_pin.sym} 0 360 0 1 {name=l45 lab=GND}
C {nand2_5.sym} 200 200 0 0 {name=xn1}
C {devices/lab_pin.sym} 160 190 0 0 {name=l46 lab=armed}
C {devices/lab_pin.sym} 160 210 0 0 {name=l47 lab=tr1}
C {devices/lab_pin.sym} 240 200 0 1 {name=l48 lab=nt1}
C {devices/lab_pin.sym} 200 160 0 1 {name=l49 lab=VIN}
C {devices/lab_pin.sym} 200 240 0 1 {name=l50 lab=GND}
C {inv5.sym} 200 320 0 0 {name=xi1}
C {devices/lab_pin.sym} 160 320 0 0 {name=l51 lab=nt1}
C {devices/lab_pin.sym} 240 320 0 1 {name=l52 lab=t1}
C {devices/lab_pin.sym} 200 280 0 1 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 200 360 0 1 {name=l54 lab=GND}
C {nand2_5.sym} 400 200 0 0 {name=xn2}
C {devices/lab_pin.sym} 360 190 0 0 {name=l55 lab=armed}
C {devices/lab_pin.sym} 360 210 0 0 {name=l56 lab=tr2}
C {devices/lab_pin.sym} 440 200 0 1 {name=l57 lab=nt2}
C {devices/lab_pin.sym} 400 160 0 1 {name=l58 lab=VIN}
C {devices/lab_pin.sym} 400 240 0 1 {name=l59 lab=GND}
C {inv5.sym} 400 320 0 0 {name=xi2}
C {devices/lab_pin.sym} 360 320 0 0 {name=l60 lab=nt2}
C {devices/lab_pin.sym} 440 320 0 1 {name=l61 lab=t2}
C {devices/lab_pin.sym} 400 280 0 1 {name=l62 lab=VIN}
C {devices/lab_pin.sym} 400 360 0 1 {name=l63 lab=GND}
C {nand2_5.sym} 600 200 0 0 {name=xn3}
C {devices/lab_pin.sym} 560 190 0 0 {name=l64 lab=armed}
C {devices/lab_pin.sym} 560 210 0 0 {name=l65 lab=tr3}
C {devices/lab_pin.sym} 640 200 0 1 {name=l66 lab=nt3}
C {devices/lab_pin.sym} 600 160 0 1 {name=l67 lab=VIN}
C {devices/lab_pin.sym} 600 240 0 1 {name=l68 lab=GND}
C {inv5.sym} 600 320 0 0 {name=xi3}
C {devices/lab_pin.sym} 560 320 0 0 {name=l69 lab=nt3}
C {devices/lab_pin.sym} 640 320 0 1 {name=l70 lab=t3}
C {devices/lab_pin.sym} 600 280 0 1 {name=l71 lab=VIN}
C {devices/lab_pin.sym} 600 360 0 1 {name=l72 lab=GND}
C {nand2_5.sym} 800 200 0 0 {name=xn4}
C {devices/lab_pin.sym} 760 190 0 0 {name=l73 lab=armed}
C {devices/lab_pin.sym} 760 210 0 0 {name=l74 lab=tr4}
C {devices/lab_pin.sym} 840 200 0 1 {name=l75 lab=nt4}
C {devices/lab_pin.sym} 800 160 0 1 {name=l76 lab=VIN}
C {devices/lab_pin.sym} 800 240 0 1 {name=l77 lab=GND}
C {inv5.sym} 800 320 0 0 {name=xi4}
C {devices/lab_pin.sym} 760 320 0 0 {name=l78 lab=nt4}
C {devices/lab_pin.sym} 840 320 0 1 {name=l79 lab=t4}
C {devices/lab_pin.sym} 800 280 0 1 {name=l80 lab=VIN}
C {devices/lab_pin.sym} 800 360 0 1 {name=l81 lab=GND}
C {nand2_5.sym} 1000 200 0 0 {name=xnt}
C {devices/lab_pin.sym} 960 190 0 0 {name=l82 lab=armed}
C {devices/lab_pin.sym} 960 210 0 0 {name=l83 lab=test_r}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l84 lab=ntestm}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 1000 240 0 1 {name=l86 lab=GND}
C {inv5.sym} 1000 320 0 0 {name=xit}
C {devices/lab_pin.sym} 960 320 0 0 {name=l87 lab=ntestm}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l88 lab=tst}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l89 lab=VIN}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l90 lab=GND}
T {armed: reset by ready low, set by ready and not cmp (FB above the code-0 trip); run = ready and not TEST-mode} 0 420 0 0 0.25 0.25 {}
C {inv5.sym} 0 500 0 0 {name=xirdy}
C {devices/lab_pin.sym} -40 500 0 0 {name=l91 lab=ready}
C {devices/lab_pin.sym} 40 500 0 1 {name=l92 lab=nready}
C {devices/lab_pin.sym} 0 460 0 1 {name=l93 lab=VIN}
C {devices/lab_pin.sym} 0 540 0 1 {name=l94 lab=GND}
C {nor2_5.sym} 200 500 0 0 {name=xsa}
C {devices/lab_pin.sym} 160 490 0 0 {name=l95 lab=clr}
C {devices/lab_pin.sym} 160 510 0 0 {name=l96 lab=cmp}
C {devices/lab_pin.sym} 240 500 0 1 {name=l97 lab=sa}
C {devices/lab_pin.sym} 200 460 0 1 {name=l98 lab=VIN}
C {devices/lab_pin.sym} 200 540 0 1 {name=l99 lab=GND}
C {nor2_5.sym} 400 500 0 0 {name=xla1}
C {devices/lab_pin.sym} 360 490 0 0 {name=l100 lab=clr}
C {devices/lab_pin.sym} 360 510 0 0 {name=l101 lab=armedb}
C {devices/lab_pin.sym} 440 500 0 1 {name=l102 lab=armed}
C {devices/lab_pin.sym} 400 460 0 1 {name=l103 lab=VIN}
C {devices/lab_pin.sym} 400 540 0 1 {name=l104 lab=GND}
C {nor2_5.sym} 600 500 0 0 {name=xla2}
C {devices/lab_pin.sym} 560 490 0 0 {name=l105 lab=sa}
C {devices/lab_pin.sym} 560 510 0 0 {name=l106 lab=armed}
C {devices/lab_pin.sym} 640 500 0 1 {name=l107 lab=armedb}
C {devices/lab_pin.sym} 600 460 0 1 {name=l108 lab=VIN}
C {devices/lab_pin.sym} 600 540 0 1 {name=l109 lab=GND}
C {nor2_5.sym} 800 500 0 0 {name=xrun}
C {devices/lab_pin.sym} 760 490 0 0 {name=l110 lab=nready}
C {devices/lab_pin.sym} 760 510 0 0 {name=l111 lab=tst}
C {devices/lab_pin.sym} 840 500 0 1 {name=l112 lab=run}
C {devices/lab_pin.sym} 800 460 0 1 {name=l113 lab=VIN}
C {devices/lab_pin.sym} 800 540 0 1 {name=l114 lab=GND}
C {inv5.sym} 1000 500 0 0 {name=xnrun}
C {devices/lab_pin.sym} 960 500 0 0 {name=l115 lab=run}
C {devices/lab_pin.sym} 1040 500 0 1 {name=l116 lab=nrun}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l117 lab=VIN}
C {devices/lab_pin.sym} 1000 540 0 1 {name=l118 lab=GND}
T {Packet latch pk: set by cmp and run out of blanking, reset by zc or not run; os_en is pk stretched by the blanking delay} 0 620 0 0 0.25 0.25 {}
C {nand2_5.sym} 0 700 0 0 {name=xa1}
C {devices/lab_pin.sym} -40 690 0 0 {name=l119 lab=cmp}
C {devices/lab_pin.sym} -40 710 0 0 {name=l120 lab=run}
C {devices/lab_pin.sym} 40 700 0 1 {name=l121 lab=a1}
C {devices/lab_pin.sym} 0 660 0 1 {name=l122 lab=VIN}
C {devices/lab_pin.sym} 0 740 0 1 {name=l123 lab=GND}
C {nor2_5.sym} 200 700 0 0 {name=xsp}
C {devices/lab_pin.sym} 160 690 0 0 {name=l124 lab=a1}
C {devices/lab_pin.sym} 160 710 0 0 {name=l125 lab=busy}
C {devices/lab_pin.sym} 240 700 0 1 {name=l126 lab=sp}
C {devices/lab_pin.sym} 200 660 0 1 {name=l127 lab=VIN}
C {devices/lab_pin.sym} 200 740 0 1 {name=l128 lab=GND}
C {nor2_5.sym} 400 700 0 0 {name=xrp1}
C {devices/lab_pin.sym} 360 690 0 0 {name=l129 lab=zc}
C {devices/lab_pin.sym} 360 710 0 0 {name=l130 lab=nrun}
C {devices/lab_pin.sym} 440 700 0 1 {name=l131 lab=nrp}
C {devices/lab_pin.sym} 400 660 0 1 {name=l132 lab=VIN}
C {devices/lab_pin.sym} 400 740 0 1 {name=l133 lab=GND}
C {inv5.sym} 600 700 0 0 {name=xrp2}
C {devices/lab_pin.sym} 560 700 0 0 {name=l134 lab=nrp}
C {devices/lab_pin.sym} 640 700 0 1 {name=l135 lab=rp}
C {devices/lab_pin.sym} 600 660 0 1 {name=l136 lab=VIN}
C {devices/lab_pin.sym} 600 740 0 1 {name=l137 lab=GND}
C {nor2_5.sym} 800 700 0 0 {name=xlp1}
C {devices/lab_pin.sym} 760 690 0 0 {name=l138 lab=rp}
C {devices/lab_pin.sym} 760 710 0 0 {name=l139 lab=pkb}
C {devices/lab_pin.sym} 840 700 0 1 {name=l140 lab=pk}
C {devices/lab_pin.sym} 800 660 0 1 {name=l141 lab=VIN}
C {devices/lab_pin.sym} 800 740 0 1 {name=l142 lab=GND}
C {nor2_5.sym} 1000 700 0 0 {name=xlp2}
C {devices/lab_pin.sym} 960 690 0 0 {name=l143 lab=sp}
C {devices/lab_pin.sym} 960 710 0 0 {name=l144 lab=pk}
C {devices/lab_pin.sym} 1040 700 0 1 {name=l145 lab=pkb}
C {devices/lab_pin.sym} 1000 660 0 1 {name=l146 lab=VIN}
C {devices/lab_pin.sym} 1000 740 0 1 {name=l147 lab=GND}
C {dlyf.sym} 1200 700 0 0 {name=xdb}
T {blanking: C_xb with parasitics ~60 fF, 0.5 uA: ~0.25 us at tt, longer than the comparator's delay} 1260 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 680 0 0 {name=l148 lab=pk}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l149 lab=nb}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l150 lab=cxb}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l151 lab=os_en}
C {devices/lab_pin.sym} 1200 660 0 1 {name=l152 lab=VIN}
C {devices/lab_pin.sym} 1200 740 0 1 {name=l153 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 820 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 790 0 1 {name=l154 lab=cxb}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l155 lab=GND}
T {Stale flag: set by not run, or by cmp low out of a packet (an idle); cleared by pdone} 0 920 0 0 0.25 0.25 {}
C {nor2_5.sym} 0 1000 0 0 {name=xs1}
C {devices/lab_pin.sym} -40 990 0 0 {name=l156 lab=cmp}
C {devices/lab_pin.sym} -40 1010 0 0 {name=l157 lab=pk}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l158 lab=x1}
C {devices/lab_pin.sym} 0 960 0 1 {name=l159 lab=VIN}
C {devices/lab_pin.sym} 0 1040 0 1 {name=l160 lab=GND}
C {nor2_5.sym} 200 1000 0 0 {name=xs2}
C {devices/lab_pin.sym} 160 990 0 0 {name=l161 lab=nrun}
C {devices/lab_pin.sym} 160 1010 0 0 {name=l162 lab=x1}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l163 lab=nss}
C {devices/lab_pin.sym} 200 960 0 1 {name=l164 lab=VIN}
C {devices/lab_pin.sym} 200 1040 0 1 {name=l165 lab=GND}
C {inv5.sym} 400 1000 0 0 {name=xs3}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l166 lab=nss}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l167 lab=ss}
C {devices/lab_pin.sym} 400 960 0 1 {name=l168 lab=VIN}
C {devices/lab_pin.sym} 400 1040 0 1 {name=l169 lab=GND}
C {nor2_5.sym} 600 1000 0 0 {name=xls1}
C {devices/lab_pin.sym} 560 990 0 0 {name=l170 lab=pdone}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l171 lab=staleb}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l172 lab=stale}
C {devices/lab_pin.sym} 600 960 0 1 {name=l173 lab=VIN}
C {devices/lab_pin.sym} 600 1040 0 1 {name=l174 lab=GND}
C {nor2_5.sym} 800 1000 0 0 {name=xls2}
C {devices/lab_pin.sym} 760 990 0 0 {name=l175 lab=ss}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l176 lab=stale}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l177 lab=staleb}
C {devices/lab_pin.sym} 800 960 0 1 {name=l178 lab=VIN}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l179 lab=GND}
C {nand2_5.sym} 1000 1000 0 0 {name=xpr1}
C {devices/lab_pin.sym} 960 990 0 0 {name=l180 lab=pk}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l181 lab=prx}
C {devices/lab_pin.sym} 1040 1000 0 1 {name=l182 lab=npre}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l183 lab=VIN}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l184 lab=GND}
C {inv5.sym} 1200 1000 0 0 {name=xpr2}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l185 lab=npre}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l186 lab=pre}
C {devices/lab_pin.sym} 1200 960 0 1 {name=l187 lab=VIN}
C {devices/lab_pin.sym} 1200 1040 0 1 {name=l188 lab=GND}
C {dlyf.sym} 1400 1000 0 0 {name=xdp}
T {precharge length: C_xp with parasitics ~15 fF, 0.5 uA: ~50 ns at tt and 3.3 V, longer at 4.5 V and at ss_cold, where the reverse current at its end must stay above -60 mA} 1460 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l189 lab=pkb}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l190 lab=nb}
C {devices/lab_pin.sym} 1360 1020 0 0 {name=l191 lab=cxp}
C {devices/lab_pin.sym} 1440 1000 0 1 {name=l192 lab=pdl}
C {devices/lab_pin.sym} 1400 960 0 1 {name=l193 lab=VIN}
C {devices/lab_pin.sym} 1400 1040 0 1 {name=l194 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1120 0 0 {name=C2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1090 0 1 {name=l195 lab=cxp}
C {devices/lab_pin.sym} 1300 1150 0 1 {name=l196 lab=GND}
C {inv5.sym} 1600 1000 0 0 {name=xpd}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l197 lab=pdl}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l198 lab=pdone}
C {devices/lab_pin.sym} 1600 960 0 1 {name=l199 lab=VIN}
C {devices/lab_pin.sym} 1600 1040 0 1 {name=l200 lab=GND}
T {OFF latch: set by ton in the packet, reset with pk. Outputs: hs_on = pk and not stale and not OFF; ls_on = zcd_en = pk and OFF; ar_on = not pk} 0 1220 0 0 0.25 0.25 {}
C {nand2_5.sym} 0 1300 0 0 {name=xo1}
C {devices/lab_pin.sym} -40 1290 0 0 {name=l201 lab=ton}
C {devices/lab_pin.sym} -40 1310 0 0 {name=l202 lab=pk}
C {devices/lab_pin.sym} 40 1300 0 1 {name=l203 lab=nso}
C {devices/lab_pin.sym} 0 1260 0 1 {name=l204 lab=VIN}
C {devices/lab_pin.sym} 0 1340 0 1 {name=l205 lab=GND}
C {inv5.sym} 200 1300 0 0 {name=xo2}
C {devices/lab_pin.sym} 160 1300 0 0 {name=l206 lab=nso}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l207 lab=so}
C {devices/lab_pin.sym} 200 1260 0 1 {name=l208 lab=VIN}
C {devices/lab_pin.sym} 200 1340 0 1 {name=l209 lab=GND}
C {nor2_5.sym} 400 1300 0 0 {name=xlo1}
C {devices/lab_pin.sym} 360 1290 0 0 {name=l210 lab=nosen}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l211 lab=offb}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l212 lab=off}
C {devices/lab_pin.sym} 400 1260 0 1 {name=l213 lab=VIN}
C {devices/lab_pin.sym} 400 1340 0 1 {name=l214 lab=GND}
C {nor2_5.sym} 600 1300 0 0 {name=xlo2}
C {devices/lab_pin.sym} 560 1290 0 0 {name=l215 lab=so}
C {devices/lab_pin.sym} 560 1310 0 0 {name=l216 lab=off}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l217 lab=offb}
C {devices/lab_pin.sym} 600 1260 0 1 {name=l218 lab=VIN}
C {devices/lab_pin.sym} 600 1340 0 1 {name=l219 lab=GND}
C {nand2_5.sym} 800 1300 0 0 {name=xh1}
C {devices/lab_pin.sym} 760 1290 0 0 {name=l220 lab=sf}
C {devices/lab_pin.sym} 760 1310 0 0 {name=l221 lab=offb}
C {devices/lab_pin.sym} 840 1300 0 1 {name=l222 lab=x2}
C {devices/lab_pin.sym} 800 1260 0 1 {name=l223 lab=VIN}
C {devices/lab_pin.sym} 800 1340 0 1 {name=l224 lab=GND}
C {nor2_5.sym} 1000 1300 0 0 {name=xh2}
C {devices/lab_pin.sym} 960 1290 0 0 {name=l225 lab=pkb}
C {devices/lab_pin.sym} 960 1310 0 0 {name=l226 lab=x2}
C {devices/lab_pin.sym} 1040 1300 0 1 {name=l227 lab=hs_on}
C {devices/lab_pin.sym} 1000 1260 0 1 {name=l228 lab=VIN}
C {devices/lab_pin.sym} 1000 1340 0 1 {name=l229 lab=GND}
C {nand2_5.sym} 1200 1300 0 0 {name=xl1}
C {devices/lab_pin.sym} 1160 1290 0 0 {name=l230 lab=pk}
C {devices/lab_pin.sym} 1160 1310 0 0 {name=l231 lab=off}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l232 lab=nls}
C {devices/lab_pin.sym} 1200 1260 0 1 {name=l233 lab=VIN}
C {devices/lab_pin.sym} 1200 1340 0 1 {name=l234 lab=GND}
C {inv5.sym} 1400 1300 0 0 {name=xl2}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l235 lab=nls}
C {devices/lab_pin.sym} 1440 1300 0 1 {name=l236 lab=ls_on}
C {devices/lab_pin.sym} 1400 1260 0 1 {name=l237 lab=VIN}
C {devices/lab_pin.sym} 1400 1340 0 1 {name=l238 lab=GND}
C {inv5.sym} 1600 1300 0 0 {name=xl3}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l239 lab=offb}
C {devices/lab_pin.sym} 1640 1300 0 1 {name=l240 lab=zcd_en}
C {devices/lab_pin.sym} 1600 1260 0 1 {name=l241 lab=VIN}
C {devices/lab_pin.sym} 1600 1340 0 1 {name=l242 lab=GND}
C {inv5.sym} 1800 1300 0 0 {name=xar}
C {devices/lab_pin.sym} 1760 1300 0 0 {name=l243 lab=pk}
C {devices/lab_pin.sym} 1840 1300 0 1 {name=l244 lab=ar_on}
C {devices/lab_pin.sym} 1800 1260 0 1 {name=l245 lab=VIN}
C {devices/lab_pin.sym} 1800 1340 0 1 {name=l246 lab=GND}
T {CMP buffer, supplied from VOUT: a VIN-level input only turns its PMOS harder off} 0 1520 0 0 0.25 0.25 {}
C {inv5.sym} 0 1600 0 0 {name=xc1}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l247 lab=cmp}
C {devices/lab_pin.sym} 40 1600 0 1 {name=l248 lab=c1}
C {devices/lab_pin.sym} 0 1560 0 1 {name=l249 lab=VOUT}
C {devices/lab_pin.sym} 0 1640 0 1 {name=l250 lab=GND}
C {inv5.sym} 200 1600 0 0 {name=xc2}
C {devices/lab_pin.sym} 160 1600 0 0 {name=l251 lab=c1}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l252 lab=cmp18}
C {devices/lab_pin.sym} 200 1560 0 1 {name=l253 lab=VOUT}
C {devices/lab_pin.sym} 200 1640 0 1 {name=l254 lab=GND}
T {OFF latch held through blanking: `off` is set by ton and cleared only when os_en falls (the blanking's end),
and zcd_en = off, so the ZCD stays enabled and zc stays high until the packet latch has surely reset. With zcd_en
taken from pk AND off, a zc pulse ended itself (zc -> pk low -> zcd_en low -> zc low) before the slow NOR
pull-up of pkb held the latch at VIN 2.5 V ss_cold: pk bounced back and the sequencer ran extra packets.} 200 1440 0 0 0.15 0.15 {}
C {inv5.sym} 200 1400 0 0 {name=xnos}
C {devices/lab_pin.sym} 160 1400 0 0 {name=l900 lab=os_en}
C {devices/lab_pin.sym} 240 1400 0 1 {name=l901 lab=nosen}
C {devices/lab_pin.sym} 200 1360 0 1 {name=l902 lab=VIN}
C {devices/lab_pin.sym} 200 1440 0 1 {name=l903 lab=GND}
T {Set only when free: busy = os_en OR rp, so the packet latch is never set while its reset (zc) is still
high. With the OFF latch held to the blanking's end, zc falls about 45 ns after os_en; a set at os_en's fall
raced it and left a zero-width pulse on hs_on at VIN 4.5 V ss_cold, which set the HS latch with no reset to follow.} 600 1440 0 0 0.15 0.15 {}
C {nor2_5.sym} 600 1400 0 0 {name=xfr}
C {devices/lab_pin.sym} 560 1390 0 0 {name=l904 lab=os_en}
C {devices/lab_pin.sym} 560 1410 0 0 {name=l905 lab=rp}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l906 lab=free}
C {devices/lab_pin.sym} 600 1360 0 1 {name=l907 lab=VIN}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l908 lab=GND}
C {inv5.sym} 800 1400 0 0 {name=xfrb}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l909 lab=free}
C {devices/lab_pin.sym} 840 1400 0 1 {name=l910 lab=busy}
C {devices/lab_pin.sym} 800 1360 0 1 {name=l911 lab=VIN}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l912 lab=GND}
T {armed clears when VOUT is low while TEST reads high: clr = NOT ready OR (vlow AND test_r). After a collapse of
VOUT with VIN up, the waking logic may drive TEST and code 31, so the converter must return to code 0 and ignore
TEST as at a cold start. vlow alone must not clear it: its trip follows the code and lies above the code-0 set
point at codes above about 20, so arming at a high code would clear itself again.} 1000 1440 0 0 0.15 0.15 {}
C {nand2_5.sym} 1400 1400 0 0 {name=xvl1}
C {devices/lab_pin.sym} 1360 1390 0 0 {name=l922 lab=vlow}
C {devices/lab_pin.sym} 1360 1410 0 0 {name=l923 lab=test_r}
C {devices/lab_pin.sym} 1440 1400 0 1 {name=l924 lab=nvlt}
C {devices/lab_pin.sym} 1400 1360 0 1 {name=l925 lab=VIN}
C {devices/lab_pin.sym} 1400 1440 0 1 {name=l926 lab=GND}
C {inv5.sym} 1600 1400 0 0 {name=xvl2}
C {devices/lab_pin.sym} 1560 1400 0 0 {name=l927 lab=nvlt}
C {devices/lab_pin.sym} 1640 1400 0 1 {name=l928 lab=vlt}
C {devices/lab_pin.sym} 1600 1360 0 1 {name=l929 lab=VIN}
C {devices/lab_pin.sym} 1600 1440 0 1 {name=l930 lab=GND}
C {nor2_5.sym} 1000 1400 0 0 {name=xcl1}
C {devices/lab_pin.sym} 960 1390 0 0 {name=l913 lab=nready}
C {devices/lab_pin.sym} 960 1410 0 0 {name=l914 lab=vlt}
C {devices/lab_pin.sym} 1040 1400 0 1 {name=l915 lab=nclr}
C {devices/lab_pin.sym} 1000 1360 0 1 {name=l916 lab=VIN}
C {devices/lab_pin.sym} 1000 1440 0 1 {name=l917 lab=GND}
C {inv5.sym} 1200 1400 0 0 {name=xcl2}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l918 lab=nclr}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l919 lab=clr}
C {devices/lab_pin.sym} 1200 1360 0 1 {name=l920 lab=VIN}
C {devices/lab_pin.sym} 1200 1440 0 1 {name=l921 lab=GND}
T {The precharge ends on pdone, the delay line's output, which stays high to the end of the packet: the stale
latch's reset is a level. A reset that ended itself (pdone clearing stale, stale ending pre, pre clearing the
delay line) lasted a few gate delays and lost the race with the latch at VIN 4.5 V.} 1000 1100 0 0 0.15 0.15 {}
C {nor2_5.sym} 1000 1160 0 0 {name=xpx}
C {devices/lab_pin.sym} 960 1150 0 0 {name=l2101 lab=sf}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l2102 lab=pdone}
C {devices/lab_pin.sym} 1040 1160 0 1 {name=l2103 lab=prx}
C {devices/lab_pin.sym} 1000 1120 0 1 {name=l2104 lab=VIN}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l2105 lab=GND}
T {VOUT detector: tap against vref, one bias unit; no speed needed, it only clears armed while TEST reads high} 0 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1900 0 0 {name=MT L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {one unit: ~100 nA} 40 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l2010 lab=dtail}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l2011 lab=GND}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l2012 lab=nb}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l2013 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 1800 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {pair as the comparator} -110 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 1770 0 1 {name=l2014 lab=da}
C {devices/lab_pin.sym} -130 1830 0 1 {name=l2015 lab=dtail}
C {devices/lab_pin.sym} -170 1800 0 0 {name=l2016 lab=tap}
C {devices/lab_pin.sym} -130 1800 0 1 {name=l2017 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 1800 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 1770 0 1 {name=l2018 lab=db}
C {devices/lab_pin.sym} 170 1830 0 1 {name=l2019 lab=dtail}
C {devices/lab_pin.sym} 130 1800 0 0 {name=l2020 lab=vref}
C {devices/lab_pin.sym} 170 1800 0 1 {name=l2021 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 1680 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load, L=4 for gain} -110 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 1650 0 1 {name=l2022 lab=VIN}
C {devices/lab_pin.sym} -130 1710 0 1 {name=l2023 lab=da}
C {devices/lab_pin.sym} -170 1680 0 0 {name=l2024 lab=da}
C {devices/lab_pin.sym} -130 1680 0 1 {name=l2025 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 1680 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 1650 0 1 {name=l2026 lab=VIN}
C {devices/lab_pin.sym} 170 1710 0 1 {name=l2027 lab=db}
C {devices/lab_pin.sym} 130 1680 0 0 {name=l2028 lab=da}
C {devices/lab_pin.sym} 170 1680 0 1 {name=l2029 lab=VIN}
C {schmitt5.sym} 350 1800 0 0 {name=xvd}
C {devices/lab_pin.sym} 310 1800 0 0 {name=l2030 lab=db}
C {devices/lab_pin.sym} 390 1800 0 1 {name=l2031 lab=vlow}
C {devices/lab_pin.sym} 350 1760 0 1 {name=l2032 lab=VIN}
C {devices/lab_pin.sym} 350 1840 0 1 {name=l2033 lab=GND}
T {HS seen (hq): cleared in each packet until pdone, set by swh. A packet that reaches OFF after pdone without it sets the
failed latch (fq), so the next packet precharges as after an idle; fq clears on that packet's pdone} 0 2020 0 0 0.25 0.25 {}
C {nor2_5.sym} 0 2100 0 0 {name=xhr}
C {devices/lab_pin.sym} -40 2090 0 0 {name=l3001 lab=pkb}
C {devices/lab_pin.sym} -40 2110 0 0 {name=l3002 lab=pdone}
C {devices/lab_pin.sym} 40 2100 0 1 {name=l3003 lab=hr}
C {devices/lab_pin.sym} 0 2060 0 1 {name=l3004 lab=VIN}
C {devices/lab_pin.sym} 0 2140 0 1 {name=l3005 lab=GND}
C {nor2_5.sym} 200 2100 0 0 {name=xhq1}
C {devices/lab_pin.sym} 160 2090 0 0 {name=l3006 lab=hr}
C {devices/lab_pin.sym} 160 2110 0 0 {name=l3007 lab=hqb}
C {devices/lab_pin.sym} 240 2100 0 1 {name=l3008 lab=hq}
C {devices/lab_pin.sym} 200 2060 0 1 {name=l3009 lab=VIN}
C {devices/lab_pin.sym} 200 2140 0 1 {name=l3010 lab=GND}
C {nor2_5.sym} 400 2100 0 0 {name=xhq2}
C {devices/lab_pin.sym} 360 2090 0 0 {name=l3011 lab=swh}
C {devices/lab_pin.sym} 360 2110 0 0 {name=l3012 lab=hq}
C {devices/lab_pin.sym} 440 2100 0 1 {name=l3013 lab=hqb}
C {devices/lab_pin.sym} 400 2060 0 1 {name=l3014 lab=VIN}
C {devices/lab_pin.sym} 400 2140 0 1 {name=l3015 lab=GND}
C {nand2_5.sym} 600 2100 0 0 {name=xfa}
C {devices/lab_pin.sym} 560 2090 0 0 {name=l3016 lab=off}
C {devices/lab_pin.sym} 560 2110 0 0 {name=l3017 lab=pkd}
C {devices/lab_pin.sym} 640 2100 0 1 {name=l3018 lab=nfa}
C {devices/lab_pin.sym} 600 2060 0 1 {name=l3019 lab=VIN}
C {devices/lab_pin.sym} 600 2140 0 1 {name=l3020 lab=GND}
C {nor2_5.sym} 800 2100 0 0 {name=xfs}
C {devices/lab_pin.sym} 760 2090 0 0 {name=l3021 lab=nfa}
C {devices/lab_pin.sym} 760 2110 0 0 {name=l3022 lab=hq}
C {devices/lab_pin.sym} 840 2100 0 1 {name=l3023 lab=fs}
C {devices/lab_pin.sym} 800 2060 0 1 {name=l3024 lab=VIN}
C {devices/lab_pin.sym} 800 2140 0 1 {name=l3025 lab=GND}
C {nor2_5.sym} 0 2260 0 0 {name=xfrs}
C {devices/lab_pin.sym} -40 2250 0 0 {name=l3026 lab=pdl}
C {devices/lab_pin.sym} -40 2270 0 0 {name=l3027 lab=off}
C {devices/lab_pin.sym} 40 2260 0 1 {name=l3028 lab=fr}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l3029 lab=VIN}
C {devices/lab_pin.sym} 0 2300 0 1 {name=l3030 lab=GND}
C {nor2_5.sym} 200 2260 0 0 {name=xfq1}
C {devices/lab_pin.sym} 160 2250 0 0 {name=l3031 lab=fr}
C {devices/lab_pin.sym} 160 2270 0 0 {name=l3032 lab=fqb}
C {devices/lab_pin.sym} 240 2260 0 1 {name=l3033 lab=fq}
C {devices/lab_pin.sym} 200 2220 0 1 {name=l3034 lab=VIN}
C {devices/lab_pin.sym} 200 2300 0 1 {name=l3035 lab=GND}
C {nor2_5.sym} 400 2260 0 0 {name=xfq2}
C {devices/lab_pin.sym} 360 2250 0 0 {name=l3036 lab=fs}
C {devices/lab_pin.sym} 360 2270 0 0 {name=l3037 lab=fq}
C {devices/lab_pin.sym} 440 2260 0 1 {name=l3038 lab=fqb}
C {devices/lab_pin.sym} 400 2220 0 1 {name=l3039 lab=VIN}
C {devices/lab_pin.sym} 400 2300 0 1 {name=l3040 lab=GND}
C {nor2_5.sym} 600 2260 0 0 {name=xsf}
C {devices/lab_pin.sym} 560 2250 0 0 {name=l3041 lab=stale}
C {devices/lab_pin.sym} 560 2270 0 0 {name=l3042 lab=fq}
C {devices/lab_pin.sym} 640 2260 0 1 {name=l3043 lab=sf}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l3044 lab=VIN}
C {devices/lab_pin.sym} 600 2300 0 1 {name=l3045 lab=GND}
T {pkd = pk and pdone: a packet whose OFF comes before pdone is not judged, so a precharge never starts in its OFF phase} 0 2400 0 0 0.2 0.2 {}
C {nor2_5.sym} 800 2260 0 0 {name=xfd}
C {devices/lab_pin.sym} 760 2250 0 0 {name=l3200 lab=pkb}
C {devices/lab_pin.sym} 760 2270 0 0 {name=l3201 lab=pdl}
C {devices/lab_pin.sym} 840 2260 0 1 {name=l3202 lab=pkd}
C {devices/lab_pin.sym} 800 2220 0 1 {name=l3203 lab=VIN}
C {devices/lab_pin.sym} 800 2300 0 1 {name=l3204 lab=GND}
