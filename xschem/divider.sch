v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -320 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -400 -300 0 0 {name=p3 lab=tap}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=GND}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=t0}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=t1}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -400 -200 0 0 {name=p8 lab=t3}
C {devices/ipin.sym} -400 -180 0 0 {name=p9 lab=t4}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=tst}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RTB_0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rtb_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=GND}
T {RT above the tap: 29 units and 2 in parallel} 20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=RTB_1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l4 lab=rtb_1}
C {devices/lab_pin.sym} 240 30 0 0 {name=l5 lab=rtb_2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RTB_2 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 lab=rtb_2}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 lab=rtb_3}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RTB_3 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l10 lab=rtb_3}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 lab=rtb_4}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RTB_4 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 lab=rtb_4}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 lab=rtb_5}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RTB_5 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 lab=rtb_5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 lab=rtb_6}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RTB_6 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l19 lab=rtb_6}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l20 lab=rtb_7}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l21 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RTB_7 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l22 lab=rtb_7}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l23 lab=rtb_8}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l24 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=RTB_8 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l25 lab=rtb_8}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l26 lab=rtb_9}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l27 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=RTB_9 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l28 lab=rtb_9}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l29 lab=rtb_10}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l30 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RTB_10 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l31 lab=rtb_10}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l32 lab=rtb_11}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l33 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 0 0 0 {name=RTB_11 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=l34 lab=rtb_11}
C {devices/lab_pin.sym} 2640 30 0 0 {name=l35 lab=rtb_12}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l36 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RTB_12 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l37 lab=rtb_12}
C {devices/lab_pin.sym} 0 230 0 0 {name=l38 lab=rtb_13}
C {devices/lab_pin.sym} -20 200 0 0 {name=l39 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=RTB_13 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 170 0 0 {name=l40 lab=rtb_13}
C {devices/lab_pin.sym} 240 230 0 0 {name=l41 lab=rtb_14}
C {devices/lab_pin.sym} 220 200 0 0 {name=l42 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=RTB_14 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l43 lab=rtb_14}
C {devices/lab_pin.sym} 480 230 0 0 {name=l44 lab=rtb_15}
C {devices/lab_pin.sym} 460 200 0 0 {name=l45 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RTB_15 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l46 lab=rtb_15}
C {devices/lab_pin.sym} 720 230 0 0 {name=l47 lab=rtb_16}
C {devices/lab_pin.sym} 700 200 0 0 {name=l48 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=RTB_16 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l49 lab=rtb_16}
C {devices/lab_pin.sym} 960 230 0 0 {name=l50 lab=rtb_17}
C {devices/lab_pin.sym} 940 200 0 0 {name=l51 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RTB_17 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l52 lab=rtb_17}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l53 lab=rtb_18}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=RTB_18 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l55 lab=rtb_18}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l56 lab=rtb_19}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l57 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 200 0 0 {name=RTB_19 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l58 lab=rtb_19}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l59 lab=rtb_20}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l60 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 200 0 0 {name=RTB_20 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l61 lab=rtb_20}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l62 lab=rtb_21}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l63 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 200 0 0 {name=RTB_21 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 170 0 0 {name=l64 lab=rtb_21}
C {devices/lab_pin.sym} 2160 230 0 0 {name=l65 lab=rtb_22}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l66 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RTB_22 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l67 lab=rtb_22}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l68 lab=rtb_23}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l69 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 200 0 0 {name=RTB_23 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 170 0 0 {name=l70 lab=rtb_23}
C {devices/lab_pin.sym} 2640 230 0 0 {name=l71 lab=rtb_24}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l72 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RTB_24 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l73 lab=rtb_24}
C {devices/lab_pin.sym} 0 430 0 0 {name=l74 lab=rtb_25}
C {devices/lab_pin.sym} -20 400 0 0 {name=l75 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=RTB_25 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l76 lab=rtb_25}
C {devices/lab_pin.sym} 240 430 0 0 {name=l77 lab=rtb_26}
C {devices/lab_pin.sym} 220 400 0 0 {name=l78 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=RTB_26 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l79 lab=rtb_26}
C {devices/lab_pin.sym} 480 430 0 0 {name=l80 lab=rtb_27}
C {devices/lab_pin.sym} 460 400 0 0 {name=l81 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=RTB_27 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l82 lab=rtb_27}
C {devices/lab_pin.sym} 720 430 0 0 {name=l83 lab=rtb_28}
C {devices/lab_pin.sym} 700 400 0 0 {name=l84 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 400 0 0 {name=RTB_28 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l85 lab=rtb_28}
C {devices/lab_pin.sym} 960 430 0 0 {name=l86 lab=rtb_29}
C {devices/lab_pin.sym} 940 400 0 0 {name=l87 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RTBH W=0.69 L=47 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l88 lab=rtb_29}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l89 lab=tap}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=RTA_0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l91 lab=tap}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l92 lab=rta_1}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l93 lab=GND}
T {RT below the tap: 4 units (11.9% of RT)} 1460 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1680 400 0 0 {name=RTA_1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l94 lab=rta_1}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l95 lab=rta_2}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l96 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 400 0 0 {name=RTA_2 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l97 lab=rta_2}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l98 lab=rta_3}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l99 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 400 0 0 {name=RTA_3 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l100 lab=rta_3}
C {devices/lab_pin.sym} 2160 430 0 0 {name=l101 lab=FB}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l102 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RF_0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l103 lab=FB}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l104 lab=rf_1}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l105 lab=GND}
T {RF: 58 units, then 2 and 4 in parallel} 2420 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2640 400 0 0 {name=RF_1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 370 0 0 {name=l106 lab=rf_1}
C {devices/lab_pin.sym} 2640 430 0 0 {name=l107 lab=rf_2}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l108 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RF_2 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l109 lab=rf_2}
C {devices/lab_pin.sym} 0 630 0 0 {name=l110 lab=rf_3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l111 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 600 0 0 {name=RF_3 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 570 0 0 {name=l112 lab=rf_3}
C {devices/lab_pin.sym} 240 630 0 0 {name=l113 lab=rf_4}
C {devices/lab_pin.sym} 220 600 0 0 {name=l114 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 600 0 0 {name=RF_4 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l115 lab=rf_4}
C {devices/lab_pin.sym} 480 630 0 0 {name=l116 lab=rf_5}
C {devices/lab_pin.sym} 460 600 0 0 {name=l117 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RF_5 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l118 lab=rf_5}
C {devices/lab_pin.sym} 720 630 0 0 {name=l119 lab=rf_6}
C {devices/lab_pin.sym} 700 600 0 0 {name=l120 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=RF_6 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l121 lab=rf_6}
C {devices/lab_pin.sym} 960 630 0 0 {name=l122 lab=rf_7}
C {devices/lab_pin.sym} 940 600 0 0 {name=l123 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RF_7 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l124 lab=rf_7}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l125 lab=rf_8}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l126 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 600 0 0 {name=RF_8 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l127 lab=rf_8}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l128 lab=rf_9}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l129 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 600 0 0 {name=RF_9 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l130 lab=rf_9}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l131 lab=rf_10}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l132 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 600 0 0 {name=RF_10 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l133 lab=rf_10}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l134 lab=rf_11}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l135 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 600 0 0 {name=RF_11 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l136 lab=rf_11}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l137 lab=rf_12}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l138 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RF_12 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l139 lab=rf_12}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l140 lab=rf_13}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l141 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 600 0 0 {name=RF_13 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 570 0 0 {name=l142 lab=rf_13}
C {devices/lab_pin.sym} 2640 630 0 0 {name=l143 lab=rf_14}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l144 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RF_14 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l145 lab=rf_14}
C {devices/lab_pin.sym} 0 830 0 0 {name=l146 lab=rf_15}
C {devices/lab_pin.sym} -20 800 0 0 {name=l147 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 800 0 0 {name=RF_15 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 770 0 0 {name=l148 lab=rf_15}
C {devices/lab_pin.sym} 240 830 0 0 {name=l149 lab=rf_16}
C {devices/lab_pin.sym} 220 800 0 0 {name=l150 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 800 0 0 {name=RF_16 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l151 lab=rf_16}
C {devices/lab_pin.sym} 480 830 0 0 {name=l152 lab=rf_17}
C {devices/lab_pin.sym} 460 800 0 0 {name=l153 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 800 0 0 {name=RF_17 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l154 lab=rf_17}
C {devices/lab_pin.sym} 720 830 0 0 {name=l155 lab=rf_18}
C {devices/lab_pin.sym} 700 800 0 0 {name=l156 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 800 0 0 {name=RF_18 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 770 0 0 {name=l157 lab=rf_18}
C {devices/lab_pin.sym} 960 830 0 0 {name=l158 lab=rf_19}
C {devices/lab_pin.sym} 940 800 0 0 {name=l159 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=RF_19 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l160 lab=rf_19}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l161 lab=rf_20}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l162 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 800 0 0 {name=RF_20 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l163 lab=rf_20}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l164 lab=rf_21}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l165 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 800 0 0 {name=RF_21 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l166 lab=rf_21}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l167 lab=rf_22}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l168 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 800 0 0 {name=RF_22 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l169 lab=rf_22}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l170 lab=rf_23}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l171 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 800 0 0 {name=RF_23 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 770 0 0 {name=l172 lab=rf_23}
C {devices/lab_pin.sym} 2160 830 0 0 {name=l173 lab=rf_24}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l174 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 800 0 0 {name=RF_24 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l175 lab=rf_24}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l176 lab=rf_25}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l177 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 800 0 0 {name=RF_25 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 770 0 0 {name=l178 lab=rf_25}
C {devices/lab_pin.sym} 2640 830 0 0 {name=l179 lab=rf_26}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l180 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RF_26 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l181 lab=rf_26}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l182 lab=rf_27}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l183 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 1000 0 0 {name=RF_27 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 970 0 0 {name=l184 lab=rf_27}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l185 lab=rf_28}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l186 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 1000 0 0 {name=RF_28 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 970 0 0 {name=l187 lab=rf_28}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l188 lab=rf_29}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l189 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 1000 0 0 {name=RF_29 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=l190 lab=rf_29}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l191 lab=rf_30}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l192 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 1000 0 0 {name=RF_30 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 970 0 0 {name=l193 lab=rf_30}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l194 lab=rf_31}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l195 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RF_31 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l196 lab=rf_31}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l197 lab=rf_32}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l198 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 1000 0 0 {name=RF_32 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l199 lab=rf_32}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l200 lab=rf_33}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l201 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 1000 0 0 {name=RF_33 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l202 lab=rf_33}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l203 lab=rf_34}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l204 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 1000 0 0 {name=RF_34 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l205 lab=rf_34}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l206 lab=rf_35}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l207 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 1000 0 0 {name=RF_35 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 970 0 0 {name=l208 lab=rf_35}
C {devices/lab_pin.sym} 2160 1030 0 0 {name=l209 lab=rf_36}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l210 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 1000 0 0 {name=RF_36 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l211 lab=rf_36}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l212 lab=rf_37}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l213 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 1000 0 0 {name=RF_37 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 970 0 0 {name=l214 lab=rf_37}
C {devices/lab_pin.sym} 2640 1030 0 0 {name=l215 lab=rf_38}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l216 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RF_38 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l217 lab=rf_38}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l218 lab=rf_39}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l219 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 1200 0 0 {name=RF_39 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l220 lab=rf_39}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l221 lab=rf_40}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l222 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 1200 0 0 {name=RF_40 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l223 lab=rf_40}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l224 lab=rf_41}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l225 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 1200 0 0 {name=RF_41 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l226 lab=rf_41}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l227 lab=rf_42}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l228 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 1200 0 0 {name=RF_42 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l229 lab=rf_42}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l230 lab=rf_43}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l231 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RF_43 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l232 lab=rf_43}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l233 lab=rf_44}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l234 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 1200 0 0 {name=RF_44 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l235 lab=rf_44}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l236 lab=rf_45}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l237 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 1200 0 0 {name=RF_45 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l238 lab=rf_45}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l239 lab=rf_46}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l240 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 1200 0 0 {name=RF_46 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l241 lab=rf_46}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l242 lab=rf_47}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l243 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 1200 0 0 {name=RF_47 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 1170 0 0 {name=l244 lab=rf_47}
C {devices/lab_pin.sym} 2160 1230 0 0 {name=l245 lab=rf_48}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l246 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=RF_48 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l247 lab=rf_48}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l248 lab=rf_49}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l249 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 1200 0 0 {name=RF_49 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1170 0 0 {name=l250 lab=rf_49}
C {devices/lab_pin.sym} 2640 1230 0 0 {name=l251 lab=rf_50}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l252 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RF_50 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l253 lab=rf_50}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l254 lab=rf_51}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l255 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 1400 0 0 {name=RF_51 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1370 0 0 {name=l256 lab=rf_51}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l257 lab=rf_52}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l258 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 480 1400 0 0 {name=RF_52 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l259 lab=rf_52}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l260 lab=rf_53}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l261 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 1400 0 0 {name=RF_53 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l262 lab=rf_53}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l263 lab=rf_54}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l264 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 1400 0 0 {name=RF_54 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l265 lab=rf_54}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l266 lab=rf_55}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l267 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RF_55 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l268 lab=rf_55}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l269 lab=rf_56}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l270 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 1400 0 0 {name=RF_56 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l271 lab=rf_56}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l272 lab=rf_57}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l273 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 1400 0 0 {name=RF_57 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1370 0 0 {name=l274 lab=rf_57}
C {devices/lab_pin.sym} 1680 1430 0 0 {name=l275 lab=rf_58}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l276 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 1400 0 0 {name=RFH W=0.69 L=47 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l277 lab=rf_58}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l278 lab=rf_59}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l279 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2160 1400 0 0 {name=RFQ W=0.69 L=47 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 2160 1370 0 0 {name=l280 lab=rf_59}
C {devices/lab_pin.sym} 2160 1430 0 0 {name=l281 lab=n6}
C {devices/lab_pin.sym} 2140 1400 0 0 {name=l282 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 1400 0 0 {name=RO1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l283 lab=n6}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l284 lab=n6a}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l285 lab=GND}
T {offset: 2 in parallel} 2420 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2640 1400 0 0 {name=RO2 W=0.69 L=47 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 2640 1370 0 0 {name=l286 lab=n6a}
C {devices/lab_pin.sym} 2640 1430 0 0 {name=l287 lab=n5}
C {devices/lab_pin.sym} 2620 1400 0 0 {name=l288 lab=GND}
T {offset: 4 in parallel} 2660 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MSO L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l289 lab=n6}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l290 lab=tst}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l291 lab=n5}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l292 lab=GND}
T {Ron << LSB at VIN 2.5 V, ss, -20 C} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 1600 0 0 {name=R0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 240 1570 0 0 {name=l293 lab=n5}
C {devices/lab_pin.sym} 240 1630 0 0 {name=l294 lab=n4}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l295 lab=GND}
T {bit 0: 2 in parallel = 1 LSB} 260 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 1600 0 0 {name=MS0 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l296 lab=n5}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l297 lab=t0}
C {devices/lab_pin.sym} 500 1630 0 1 {name=l298 lab=n4}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l299 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 1600 0 0 {name=R1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l300 lab=n4}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l301 lab=n3}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l302 lab=GND}
T {bit 1: 1 unit} 740 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1600 0 0 {name=MS1 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l303 lab=n4}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l304 lab=t1}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l305 lab=n3}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l306 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=R2_0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l307 lab=n3}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l308 lab=r2_1}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l309 lab=GND}
T {bit 2: 2 units} 1220 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1600 0 0 {name=R2_1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1570 0 0 {name=l310 lab=r2_1}
C {devices/lab_pin.sym} 1440 1630 0 0 {name=l311 lab=n2}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l312 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1600 0 0 {name=MS2 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l313 lab=n3}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l314 lab=t2}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l315 lab=n2}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l316 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 1600 0 0 {name=R3_0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l317 lab=n2}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l318 lab=r3_1}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l319 lab=GND}
T {bit 3: 4 units} 1940 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2160 1600 0 0 {name=R3_1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 1570 0 0 {name=l320 lab=r3_1}
C {devices/lab_pin.sym} 2160 1630 0 0 {name=l321 lab=r3_2}
C {devices/lab_pin.sym} 2140 1600 0 0 {name=l322 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2400 1600 0 0 {name=R3_2 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l323 lab=r3_2}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l324 lab=r3_3}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l325 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2640 1600 0 0 {name=R3_3 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1570 0 0 {name=l326 lab=r3_3}
C {devices/lab_pin.sym} 2640 1630 0 0 {name=l327 lab=n1}
C {devices/lab_pin.sym} 2620 1600 0 0 {name=l328 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MS3 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l329 lab=n2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l330 lab=t3}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l331 lab=n1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l332 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 240 1800 0 0 {name=R4_0 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1770 0 0 {name=l333 lab=n1}
C {devices/lab_pin.sym} 240 1830 0 0 {name=l334 lab=r4_1}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l335 lab=GND}
T {bit 4: 8 units} 260 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 1800 0 0 {name=R4_1 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l336 lab=r4_1}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l337 lab=r4_2}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l338 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 720 1800 0 0 {name=R4_2 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l339 lab=r4_2}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l340 lab=r4_3}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l341 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 960 1800 0 0 {name=R4_3 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l342 lab=r4_3}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l343 lab=r4_4}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l344 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R4_4 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l345 lab=r4_4}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l346 lab=r4_5}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l347 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1440 1800 0 0 {name=R4_5 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1770 0 0 {name=l348 lab=r4_5}
C {devices/lab_pin.sym} 1440 1830 0 0 {name=l349 lab=r4_6}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l350 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1680 1800 0 0 {name=R4_6 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1770 0 0 {name=l351 lab=r4_6}
C {devices/lab_pin.sym} 1680 1830 0 0 {name=l352 lab=r4_7}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l353 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1920 1800 0 0 {name=R4_7 W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1770 0 0 {name=l354 lab=r4_7}
C {devices/lab_pin.sym} 1920 1830 0 0 {name=l355 lab=GND}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l356 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 1800 0 0 {name=MS4 L=0.5 W=5.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1770 0 1 {name=l357 lab=n1}
C {devices/lab_pin.sym} 2140 1800 0 0 {name=l358 lab=t4}
C {devices/lab_pin.sym} 2180 1830 0 1 {name=l359 lab=GND}
C {devices/lab_pin.sym} 2180 1800 0 1 {name=l360 lab=GND}
T {Unit: res_high_po W=0.69 L=47, 22.66 kOhm at tt. 122 units, every segment a whole number of them,
so that the ratios hold at every corner and the layout can place them common-centroid.
R_bot(16) = 67 units = 2 RT, so FB/VOUT = 2/3 at code 16; 1 LSB = half a unit.} -400 -640 0 0 0.15 0.15 {}
T {res_high_po, a linear model: the kit's res_xhigh_po body, R (1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2)) with
bp2 < 0, turns negative above about 40 V across one unit, and whole-converter transients have landed there.} -400 -560 0 0 0.15 0.15 {}
T {tap: 4 units of RT above FB (11.9%) for the VOUT detector, which trips at 1.2 V / (r + 0.119 (1 - r)),
r = FB/VOUT at the code. No DC load: it feeds a gate.} -400 -480 0 0 0.15 0.15 {}
