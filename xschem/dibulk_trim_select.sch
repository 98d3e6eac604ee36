v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_trim_select: one comparator's well selector. A 16:1 tree of PMOS pass devices picks tap m (tap0 = avdd for m = 0); the sign bit s sends it to wl (s = 0) or wr (s = 1) while the other well is held on tap 0 (avdd).} -600 -400 0 0 0.3 0.3 {}
T {Each of wl and wr has its own MIM decoupling capacitor returned to avdd, so a well follows avdd on a supply ramp and holds still while the comparator decides.} -600 -440 0 0 0.3 0.3 {}
T {Every node of the tree always has one child on, so no node floats. 30 tree devices, 4 steering devices, 5 inverters: 44 MOSFETs.} -600 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -600 30 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=tap1}
C {devices/ipin.sym} -600 90 0 0 {name=p3 lab=tap2}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=tap3}
C {devices/ipin.sym} -600 150 0 0 {name=p5 lab=tap4}
C {devices/ipin.sym} -600 180 0 0 {name=p6 lab=tap5}
C {devices/ipin.sym} -600 210 0 0 {name=p7 lab=tap6}
C {devices/ipin.sym} -600 240 0 0 {name=p8 lab=tap7}
C {devices/ipin.sym} -600 270 0 0 {name=p9 lab=tap8}
C {devices/ipin.sym} -600 300 0 0 {name=p10 lab=tap9}
C {devices/ipin.sym} -600 330 0 0 {name=p11 lab=tap10}
C {devices/ipin.sym} -600 360 0 0 {name=p12 lab=tap11}
C {devices/ipin.sym} -600 390 0 0 {name=p13 lab=tap12}
C {devices/ipin.sym} -600 420 0 0 {name=p14 lab=tap13}
C {devices/ipin.sym} -600 450 0 0 {name=p15 lab=tap14}
C {devices/ipin.sym} -600 480 0 0 {name=p16 lab=tap15}
C {devices/ipin.sym} -600 510 0 0 {name=p17 lab=s}
C {devices/ipin.sym} -600 540 0 0 {name=p18 lab=m3}
C {devices/ipin.sym} -600 570 0 0 {name=p19 lab=m2}
C {devices/ipin.sym} -600 600 0 0 {name=p20 lab=m1}
C {devices/ipin.sym} -600 630 0 0 {name=p21 lab=m0}
C {devices/iopin.sym} -600 660 0 0 {name=p22 lab=wl}
C {devices/iopin.sym} -600 690 0 0 {name=p23 lab=wr}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA0 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l0 lab=n1_0}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l1 lab=m0}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l2 lab=avdd}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l3 lab=avdd}
T {leaf pass (tap 0 when m0 = 0): 1 um at 0.15 um is about 2 kohm on with the gate at avss; five in series add about 10 kohm to the tap's 9 kohm, so a 0.5 pF well settles within the 100 ns budget} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MA1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 30.0 0 0 {name=l4 lab=n1_0}
C {devices/lab_pin.sym} 680.0 0.0 0 0 {name=l5 lab=m0b}
C {devices/lab_pin.sym} 720.0 -30.0 0 0 {name=l6 lab=tap1}
C {devices/lab_pin.sym} 720.0 0.0 0 0 {name=l7 lab=avdd}
T {leaf pass for tap 1 (m0 = 1): as MA0} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MA2 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l8 lab=n1_1}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l9 lab=m0}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l10 lab=tap2}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l11 lab=avdd}
T {leaf pass for tap 2 (m0 = 0): as MA0} 1460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MA3 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 30.0 0 0 {name=l12 lab=n1_1}
C {devices/lab_pin.sym} 2080.0 0.0 0 0 {name=l13 lab=m0b}
C {devices/lab_pin.sym} 2120.0 -30.0 0 0 {name=l14 lab=tap3}
C {devices/lab_pin.sym} 2120.0 0.0 0 0 {name=l15 lab=avdd}
T {leaf pass for tap 3 (m0 = 1): as MA0} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MA4 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 230.0 0 0 {name=l16 lab=n1_2}
C {devices/lab_pin.sym} -20.0 200.0 0 0 {name=l17 lab=m0}
C {devices/lab_pin.sym} 20.0 170.0 0 0 {name=l18 lab=tap4}
C {devices/lab_pin.sym} 20.0 200.0 0 0 {name=l19 lab=avdd}
T {leaf pass for tap 4 (m0 = 0): as MA0} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MA5 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 230.0 0 0 {name=l20 lab=n1_2}
C {devices/lab_pin.sym} 680.0 200.0 0 0 {name=l21 lab=m0b}
C {devices/lab_pin.sym} 720.0 170.0 0 0 {name=l22 lab=tap5}
C {devices/lab_pin.sym} 720.0 200.0 0 0 {name=l23 lab=avdd}
T {leaf pass for tap 5 (m0 = 1): as MA0} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MA6 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 230.0 0 0 {name=l24 lab=n1_3}
C {devices/lab_pin.sym} 1380.0 200.0 0 0 {name=l25 lab=m0}
C {devices/lab_pin.sym} 1420.0 170.0 0 0 {name=l26 lab=tap6}
C {devices/lab_pin.sym} 1420.0 200.0 0 0 {name=l27 lab=avdd}
T {leaf pass for tap 6 (m0 = 0): as MA0} 1460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MA7 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 230.0 0 0 {name=l28 lab=n1_3}
C {devices/lab_pin.sym} 2080.0 200.0 0 0 {name=l29 lab=m0b}
C {devices/lab_pin.sym} 2120.0 170.0 0 0 {name=l30 lab=tap7}
C {devices/lab_pin.sym} 2120.0 200.0 0 0 {name=l31 lab=avdd}
T {leaf pass for tap 7 (m0 = 1): as MA0} 2160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MA8 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 430.0 0 0 {name=l32 lab=n1_4}
C {devices/lab_pin.sym} -20.0 400.0 0 0 {name=l33 lab=m0}
C {devices/lab_pin.sym} 20.0 370.0 0 0 {name=l34 lab=tap8}
C {devices/lab_pin.sym} 20.0 400.0 0 0 {name=l35 lab=avdd}
T {leaf pass for tap 8 (m0 = 0): as MA0} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MA9 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 430.0 0 0 {name=l36 lab=n1_4}
C {devices/lab_pin.sym} 680.0 400.0 0 0 {name=l37 lab=m0b}
C {devices/lab_pin.sym} 720.0 370.0 0 0 {name=l38 lab=tap9}
C {devices/lab_pin.sym} 720.0 400.0 0 0 {name=l39 lab=avdd}
T {leaf pass for tap 9 (m0 = 1): as MA0} 760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MA10 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 430.0 0 0 {name=l40 lab=n1_5}
C {devices/lab_pin.sym} 1380.0 400.0 0 0 {name=l41 lab=m0}
C {devices/lab_pin.sym} 1420.0 370.0 0 0 {name=l42 lab=tap10}
C {devices/lab_pin.sym} 1420.0 400.0 0 0 {name=l43 lab=avdd}
T {leaf pass for tap 10 (m0 = 0): as MA0} 1460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MA11 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 430.0 0 0 {name=l44 lab=n1_5}
C {devices/lab_pin.sym} 2080.0 400.0 0 0 {name=l45 lab=m0b}
C {devices/lab_pin.sym} 2120.0 370.0 0 0 {name=l46 lab=tap11}
C {devices/lab_pin.sym} 2120.0 400.0 0 0 {name=l47 lab=avdd}
T {leaf pass for tap 11 (m0 = 1): as MA0} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA12 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 630.0 0 0 {name=l48 lab=n1_6}
C {devices/lab_pin.sym} -20.0 600.0 0 0 {name=l49 lab=m0}
C {devices/lab_pin.sym} 20.0 570.0 0 0 {name=l50 lab=tap12}
C {devices/lab_pin.sym} 20.0 600.0 0 0 {name=l51 lab=avdd}
T {leaf pass for tap 12 (m0 = 0): as MA0} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MA13 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 630.0 0 0 {name=l52 lab=n1_6}
C {devices/lab_pin.sym} 680.0 600.0 0 0 {name=l53 lab=m0b}
C {devices/lab_pin.sym} 720.0 570.0 0 0 {name=l54 lab=tap13}
C {devices/lab_pin.sym} 720.0 600.0 0 0 {name=l55 lab=avdd}
T {leaf pass for tap 13 (m0 = 1): as MA0} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MA14 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 630.0 0 0 {name=l56 lab=n1_7}
C {devices/lab_pin.sym} 1380.0 600.0 0 0 {name=l57 lab=m0}
C {devices/lab_pin.sym} 1420.0 570.0 0 0 {name=l58 lab=tap14}
C {devices/lab_pin.sym} 1420.0 600.0 0 0 {name=l59 lab=avdd}
T {leaf pass for tap 14 (m0 = 0): as MA0} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MA15 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 630.0 0 0 {name=l60 lab=n1_7}
C {devices/lab_pin.sym} 2080.0 600.0 0 0 {name=l61 lab=m0b}
C {devices/lab_pin.sym} 2120.0 570.0 0 0 {name=l62 lab=tap15}
C {devices/lab_pin.sym} 2120.0 600.0 0 0 {name=l63 lab=avdd}
T {leaf pass for tap 15 (m0 = 1): as MA0} 2160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MB0 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 830.0 0 0 {name=l64 lab=n2_0}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l65 lab=m1}
C {devices/lab_pin.sym} 20.0 770.0 0 0 {name=l66 lab=n1_0}
C {devices/lab_pin.sym} 20.0 800.0 0 0 {name=l67 lab=avdd}
T {level 2 pass (m1 = 0): as MA0, the same 2 kohm in the series path} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MB1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 830.0 0 0 {name=l68 lab=n2_0}
C {devices/lab_pin.sym} 680.0 800.0 0 0 {name=l69 lab=m1b}
C {devices/lab_pin.sym} 720.0 770.0 0 0 {name=l70 lab=n1_1}
C {devices/lab_pin.sym} 720.0 800.0 0 0 {name=l71 lab=avdd}
T {level 2 pass (m1 = 1): as MA0} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MB2 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 830.0 0 0 {name=l72 lab=n2_1}
C {devices/lab_pin.sym} 1380.0 800.0 0 0 {name=l73 lab=m1}
C {devices/lab_pin.sym} 1420.0 770.0 0 0 {name=l74 lab=n1_2}
C {devices/lab_pin.sym} 1420.0 800.0 0 0 {name=l75 lab=avdd}
T {level 2 pass (m1 = 0): as MA0, the same 2 kohm in the series path} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MB3 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 830.0 0 0 {name=l76 lab=n2_1}
C {devices/lab_pin.sym} 2080.0 800.0 0 0 {name=l77 lab=m1b}
C {devices/lab_pin.sym} 2120.0 770.0 0 0 {name=l78 lab=n1_3}
C {devices/lab_pin.sym} 2120.0 800.0 0 0 {name=l79 lab=avdd}
T {level 2 pass (m1 = 1): as MA0} 2160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MB4 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1030.0 0 0 {name=l80 lab=n2_2}
C {devices/lab_pin.sym} -20.0 1000.0 0 0 {name=l81 lab=m1}
C {devices/lab_pin.sym} 20.0 970.0 0 0 {name=l82 lab=n1_4}
C {devices/lab_pin.sym} 20.0 1000.0 0 0 {name=l83 lab=avdd}
T {level 2 pass (m1 = 0): as MA0, the same 2 kohm in the series path} 60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MB5 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1030.0 0 0 {name=l84 lab=n2_2}
C {devices/lab_pin.sym} 680.0 1000.0 0 0 {name=l85 lab=m1b}
C {devices/lab_pin.sym} 720.0 970.0 0 0 {name=l86 lab=n1_5}
C {devices/lab_pin.sym} 720.0 1000.0 0 0 {name=l87 lab=avdd}
T {level 2 pass (m1 = 1): as MA0} 760 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MB6 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 1030.0 0 0 {name=l88 lab=n2_3}
C {devices/lab_pin.sym} 1380.0 1000.0 0 0 {name=l89 lab=m1}
C {devices/lab_pin.sym} 1420.0 970.0 0 0 {name=l90 lab=n1_6}
C {devices/lab_pin.sym} 1420.0 1000.0 0 0 {name=l91 lab=avdd}
T {level 2 pass (m1 = 0): as MA0, the same 2 kohm in the series path} 1460 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MB7 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1030.0 0 0 {name=l92 lab=n2_3}
C {devices/lab_pin.sym} 2080.0 1000.0 0 0 {name=l93 lab=m1b}
C {devices/lab_pin.sym} 2120.0 970.0 0 0 {name=l94 lab=n1_7}
C {devices/lab_pin.sym} 2120.0 1000.0 0 0 {name=l95 lab=avdd}
T {level 2 pass (m1 = 1): as MA0} 2160 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MC0 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1230.0 0 0 {name=l96 lab=n3_0}
C {devices/lab_pin.sym} -20.0 1200.0 0 0 {name=l97 lab=m2}
C {devices/lab_pin.sym} 20.0 1170.0 0 0 {name=l98 lab=n2_0}
C {devices/lab_pin.sym} 20.0 1200.0 0 0 {name=l99 lab=avdd}
T {level 3 pass (m2 = 0): as MA0} 60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MC1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1230.0 0 0 {name=l100 lab=n3_0}
C {devices/lab_pin.sym} 680.0 1200.0 0 0 {name=l101 lab=m2b}
C {devices/lab_pin.sym} 720.0 1170.0 0 0 {name=l102 lab=n2_1}
C {devices/lab_pin.sym} 720.0 1200.0 0 0 {name=l103 lab=avdd}
T {level 3 pass (m2 = 1): as MA0} 760 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MC2 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 1230.0 0 0 {name=l104 lab=n3_1}
C {devices/lab_pin.sym} 1380.0 1200.0 0 0 {name=l105 lab=m2}
C {devices/lab_pin.sym} 1420.0 1170.0 0 0 {name=l106 lab=n2_2}
C {devices/lab_pin.sym} 1420.0 1200.0 0 0 {name=l107 lab=avdd}
T {level 3 pass (m2 = 0): as MA0} 1460 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MC3 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1230.0 0 0 {name=l108 lab=n3_1}
C {devices/lab_pin.sym} 2080.0 1200.0 0 0 {name=l109 lab=m2b}
C {devices/lab_pin.sym} 2120.0 1170.0 0 0 {name=l110 lab=n2_3}
C {devices/lab_pin.sym} 2120.0 1200.0 0 0 {name=l111 lab=avdd}
T {level 3 pass (m2 = 1): as MA0} 2160 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MD0 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1430.0 0 0 {name=l112 lab=t}
C {devices/lab_pin.sym} -20.0 1400.0 0 0 {name=l113 lab=m3}
C {devices/lab_pin.sym} 20.0 1370.0 0 0 {name=l114 lab=n3_0}
C {devices/lab_pin.sym} 20.0 1400.0 0 0 {name=l115 lab=avdd}
T {level 4 pass (m3 = 0): as MA0} 60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1400 0 0 {name=MD1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1430.0 0 0 {name=l116 lab=t}
C {devices/lab_pin.sym} 680.0 1400.0 0 0 {name=l117 lab=m3b}
C {devices/lab_pin.sym} 720.0 1370.0 0 0 {name=l118 lab=n3_1}
C {devices/lab_pin.sym} 720.0 1400.0 0 0 {name=l119 lab=avdd}
T {level 4 pass (m3 = 1): as MA0} 760 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MSL W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 1430.0 0 0 {name=l120 lab=wl}
C {devices/lab_pin.sym} 1380.0 1400.0 0 0 {name=l121 lab=s}
C {devices/lab_pin.sym} 1420.0 1370.0 0 0 {name=l122 lab=t}
C {devices/lab_pin.sym} 1420.0 1400.0 0 0 {name=l123 lab=avdd}
T {steers the tree's tap to wl when s = 0: as MA0} 1460 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MSR W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1430.0 0 0 {name=l124 lab=wr}
C {devices/lab_pin.sym} 2080.0 1400.0 0 0 {name=l125 lab=sb}
C {devices/lab_pin.sym} 2120.0 1370.0 0 0 {name=l126 lab=t}
C {devices/lab_pin.sym} 2120.0 1400.0 0 0 {name=l127 lab=avdd}
T {steers the tree's tap to wr when s = 1: as MA0} 2160 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MHL W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1630.0 0 0 {name=l128 lab=wl}
C {devices/lab_pin.sym} -20.0 1600.0 0 0 {name=l129 lab=sb}
C {devices/lab_pin.sym} 20.0 1570.0 0 0 {name=l130 lab=avdd}
C {devices/lab_pin.sym} 20.0 1600.0 0 0 {name=l131 lab=avdd}
T {holds wl on tap 0 (avdd) when s = 1: as MA0} 60 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MHR W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1630.0 0 0 {name=l132 lab=wr}
C {devices/lab_pin.sym} 680.0 1600.0 0 0 {name=l133 lab=s}
C {devices/lab_pin.sym} 720.0 1570.0 0 0 {name=l134 lab=avdd}
C {devices/lab_pin.sym} 720.0 1600.0 0 0 {name=l135 lab=avdd}
T {holds wr on tap 0 (avdd) when s = 0: as MA0} 760 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MIPs W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 1630.0 0 0 {name=l136 lab=sb}
C {devices/lab_pin.sym} 1380.0 1600.0 0 0 {name=l137 lab=s}
C {devices/lab_pin.sym} 1420.0 1570.0 0 0 {name=l138 lab=avdd}
C {devices/lab_pin.sym} 1420.0 1600.0 0 0 {name=l139 lab=avdd}
T {inverter making sb: static gates only, minimum length; 0.84 um against the 0.42 um NMOS for a balanced edge} 1460 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MINs W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1570.0 0 0 {name=l140 lab=sb}
C {devices/lab_pin.sym} 2080.0 1600.0 0 0 {name=l141 lab=s}
C {devices/lab_pin.sym} 2120.0 1630.0 0 0 {name=l142 lab=avss}
C {devices/lab_pin.sym} 2120.0 1600.0 0 0 {name=l143 lab=avss}
T {inverter making sb: minimum NMOS} 2160 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIPm3 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1830.0 0 0 {name=l144 lab=m3b}
C {devices/lab_pin.sym} -20.0 1800.0 0 0 {name=l145 lab=m3}
C {devices/lab_pin.sym} 20.0 1770.0 0 0 {name=l146 lab=avdd}
C {devices/lab_pin.sym} 20.0 1800.0 0 0 {name=l147 lab=avdd}
T {inverter making m3b: static gates only, minimum length; 0.84 um against the 0.42 um NMOS for a balanced edge} 60 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MINm3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1770.0 0 0 {name=l148 lab=m3b}
C {devices/lab_pin.sym} 680.0 1800.0 0 0 {name=l149 lab=m3}
C {devices/lab_pin.sym} 720.0 1830.0 0 0 {name=l150 lab=avss}
C {devices/lab_pin.sym} 720.0 1800.0 0 0 {name=l151 lab=avss}
T {inverter making m3b: minimum NMOS} 760 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MIPm2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 1830.0 0 0 {name=l152 lab=m2b}
C {devices/lab_pin.sym} 1380.0 1800.0 0 0 {name=l153 lab=m2}
C {devices/lab_pin.sym} 1420.0 1770.0 0 0 {name=l154 lab=avdd}
C {devices/lab_pin.sym} 1420.0 1800.0 0 0 {name=l155 lab=avdd}
T {inverter making m2b: static gates only, minimum length; 0.84 um against the 0.42 um NMOS for a balanced edge} 1460 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=MINm2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1770.0 0 0 {name=l156 lab=m2b}
C {devices/lab_pin.sym} 2080.0 1800.0 0 0 {name=l157 lab=m2}
C {devices/lab_pin.sym} 2120.0 1830.0 0 0 {name=l158 lab=avss}
C {devices/lab_pin.sym} 2120.0 1800.0 0 0 {name=l159 lab=avss}
T {inverter making m2b: minimum NMOS} 2160 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MIPm1 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 2030.0 0 0 {name=l160 lab=m1b}
C {devices/lab_pin.sym} -20.0 2000.0 0 0 {name=l161 lab=m1}
C {devices/lab_pin.sym} 20.0 1970.0 0 0 {name=l162 lab=avdd}
C {devices/lab_pin.sym} 20.0 2000.0 0 0 {name=l163 lab=avdd}
T {inverter making m1b: static gates only, minimum length; 0.84 um against the 0.42 um NMOS for a balanced edge} 60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2000 0 0 {name=MINm1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1970.0 0 0 {name=l164 lab=m1b}
C {devices/lab_pin.sym} 680.0 2000.0 0 0 {name=l165 lab=m1}
C {devices/lab_pin.sym} 720.0 2030.0 0 0 {name=l166 lab=avss}
C {devices/lab_pin.sym} 720.0 2000.0 0 0 {name=l167 lab=avss}
T {inverter making m1b: minimum NMOS} 760 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=MIPm0 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 2030.0 0 0 {name=l168 lab=m0b}
C {devices/lab_pin.sym} 1380.0 2000.0 0 0 {name=l169 lab=m0}
C {devices/lab_pin.sym} 1420.0 1970.0 0 0 {name=l170 lab=avdd}
C {devices/lab_pin.sym} 1420.0 2000.0 0 0 {name=l171 lab=avdd}
T {inverter making m0b: static gates only, minimum length; 0.84 um against the 0.42 um NMOS for a balanced edge} 1460 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MINm0 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1970.0 0 0 {name=l172 lab=m0b}
C {devices/lab_pin.sym} 2080.0 2000.0 0 0 {name=l173 lab=m0}
C {devices/lab_pin.sym} 2120.0 2030.0 0 0 {name=l174 lab=avss}
C {devices/lab_pin.sym} 2120.0 2000.0 0 0 {name=l175 lab=avss}
T {inverter making m0b: minimum NMOS} 2160 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CDL W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 2170.0 0 0 {name=l176 lab=wl}
C {devices/lab_pin.sym} 0.0 2230.0 0 0 {name=l177 lab=avdd}
T {wl decoupling to avdd (never avss): 16 x 16 um is about 0.5 pF, so a decision's kick on the well stays under 0.1 step and the well follows avdd on a ramp} 60 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2200 0 0 {name=CDR W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 2170.0 0 0 {name=l178 lab=wr}
C {devices/lab_pin.sym} 700.0 2230.0 0 0 {name=l179 lab=avdd}
T {wr decoupling to avdd: as CDL} 760 2170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2200 0 0 {name=CBP value=16f}
C {devices/lab_pin.sym} 1400.0 2170.0 0 0 {name=l180 lab=avdd}
C {devices/lab_pin.sym} 1400.0 2230.0 0 0 {name=l181 lab=avss}
T {estimated load: the two MIM bottom plates (metal 3, 2 x 256 um2) to substrate, about 16 fF, on avdd} 1460 2170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2200 0 0 {name=CWL value=5f}
C {devices/lab_pin.sym} 2100.0 2170.0 0 0 {name=l182 lab=wl}
C {devices/lab_pin.sym} 2100.0 2230.0 0 0 {name=l183 lab=avss}
T {estimated load: wl route to the comparator, about 50 um of metal} 2160 2170 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=CWR value=5f}
C {devices/lab_pin.sym} 0.0 2370.0 0 0 {name=l184 lab=wr}
C {devices/lab_pin.sym} 0.0 2430.0 0 0 {name=l185 lab=avss}
T {estimated load: wr route to the comparator, about 50 um of metal} 60 2370 0 0 0.2 0.2 {}
