v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_trim_string: the bulk trim DAC's res_high_po string. tap0 = avdd; taps 1..15 step down from it; a bottom resistor and an NMOS switch close the string to avss.} -600 -400 0 0 0.3 0.3 {}
T {Every tap is a ratio of avdd. The segments are graded so that each code moves the comparator threshold by the same step: the threshold's sensitivity to the well falls as the well drops (comparator at tt, ideal well source), so the segments grow toward tap 15.} -600 -440 0 0 0.3 0.3 {}
T {en_str high: about 24 uA at 1.8 V. en_str low (power-down): the switch opens, the string floats to avdd and draws only leakage.} -600 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -600 30 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=en_str}
C {devices/opin.sym} -600 90 0 0 {name=p3 lab=tap1}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=tap2}
C {devices/opin.sym} -600 150 0 0 {name=p5 lab=tap3}
C {devices/opin.sym} -600 180 0 0 {name=p6 lab=tap4}
C {devices/opin.sym} -600 210 0 0 {name=p7 lab=tap5}
C {devices/opin.sym} -600 240 0 0 {name=p8 lab=tap6}
C {devices/opin.sym} -600 270 0 0 {name=p9 lab=tap7}
C {devices/opin.sym} -600 300 0 0 {name=p10 lab=tap8}
C {devices/opin.sym} -600 330 0 0 {name=p11 lab=tap9}
C {devices/opin.sym} -600 360 0 0 {name=p12 lab=tap10}
C {devices/opin.sym} -600 390 0 0 {name=p13 lab=tap11}
C {devices/opin.sym} -600 420 0 0 {name=p14 lab=tap12}
C {devices/opin.sym} -600 450 0 0 {name=p15 lab=tap13}
C {devices/opin.sym} -600 480 0 0 {name=p16 lab=tap14}
C {devices/opin.sym} -600 510 0 0 {name=p17 lab=tap15}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RS1 L=4.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0.0 30.0 0 0 {name=l0 lab=tap1}
C {devices/lab_pin.sym} 0.0 -30.0 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=avss}
T {segment 1: 640 ohm puts tap1 at 0.0086 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 0 0 0 {name=RS2 L=4.43 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700.0 30.0 0 0 {name=l3 lab=tap2}
C {devices/lab_pin.sym} 700.0 -30.0 0 0 {name=l4 lab=tap1}
C {devices/lab_pin.sym} 680.0 0.0 0 0 {name=l5 lab=avss}
T {segment 2: 649 ohm puts tap2 at 0.0173 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 0 0 0 {name=RS3 L=4.50 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400.0 30.0 0 0 {name=l6 lab=tap3}
C {devices/lab_pin.sym} 1400.0 -30.0 0 0 {name=l7 lab=tap2}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l8 lab=avss}
T {segment 3: 657 ohm puts tap3 at 0.0262 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 1460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 0 0 0 {name=RS4 L=4.58 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100.0 30.0 0 0 {name=l9 lab=tap4}
C {devices/lab_pin.sym} 2100.0 -30.0 0 0 {name=l10 lab=tap3}
C {devices/lab_pin.sym} 2080.0 0.0 0 0 {name=l11 lab=avss}
T {segment 4: 666 ohm puts tap4 at 0.0351 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=RS5 L=4.66 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0.0 230.0 0 0 {name=l12 lab=tap5}
C {devices/lab_pin.sym} 0.0 170.0 0 0 {name=l13 lab=tap4}
C {devices/lab_pin.sym} -20.0 200.0 0 0 {name=l14 lab=avss}
T {segment 5: 675 ohm puts tap5 at 0.0442 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 200 0 0 {name=RS6 L=4.75 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700.0 230.0 0 0 {name=l15 lab=tap6}
C {devices/lab_pin.sym} 700.0 170.0 0 0 {name=l16 lab=tap5}
C {devices/lab_pin.sym} 680.0 200.0 0 0 {name=l17 lab=avss}
T {segment 6: 685 ohm puts tap6 at 0.0534 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 200 0 0 {name=RS7 L=4.84 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400.0 230.0 0 0 {name=l18 lab=tap7}
C {devices/lab_pin.sym} 1400.0 170.0 0 0 {name=l19 lab=tap6}
C {devices/lab_pin.sym} 1380.0 200.0 0 0 {name=l20 lab=avss}
T {segment 7: 695 ohm puts tap7 at 0.0627 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 1460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 200 0 0 {name=RS8 L=4.93 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100.0 230.0 0 0 {name=l21 lab=tap8}
C {devices/lab_pin.sym} 2100.0 170.0 0 0 {name=l22 lab=tap7}
C {devices/lab_pin.sym} 2080.0 200.0 0 0 {name=l23 lab=avss}
T {segment 8: 706 ohm puts tap8 at 0.0722 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 2160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=RS9 L=5.03 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0.0 430.0 0 0 {name=l24 lab=tap9}
C {devices/lab_pin.sym} 0.0 370.0 0 0 {name=l25 lab=tap8}
C {devices/lab_pin.sym} -20.0 400.0 0 0 {name=l26 lab=avss}
T {segment 9: 717 ohm puts tap9 at 0.0819 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 400 0 0 {name=RS10 L=5.13 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700.0 430.0 0 0 {name=l27 lab=tap10}
C {devices/lab_pin.sym} 700.0 370.0 0 0 {name=l28 lab=tap9}
C {devices/lab_pin.sym} 680.0 400.0 0 0 {name=l29 lab=avss}
T {segment 10: 728 ohm puts tap10 at 0.0916 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 400 0 0 {name=RS11 L=5.24 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400.0 430.0 0 0 {name=l30 lab=tap11}
C {devices/lab_pin.sym} 1400.0 370.0 0 0 {name=l31 lab=tap10}
C {devices/lab_pin.sym} 1380.0 400.0 0 0 {name=l32 lab=avss}
T {segment 11: 741 ohm puts tap11 at 0.1016 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 1460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 400 0 0 {name=RS12 L=5.35 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100.0 430.0 0 0 {name=l33 lab=tap12}
C {devices/lab_pin.sym} 2100.0 370.0 0 0 {name=l34 lab=tap11}
C {devices/lab_pin.sym} 2080.0 400.0 0 0 {name=l35 lab=avss}
T {segment 12: 753 ohm puts tap12 at 0.1117 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=RS13 L=5.47 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0.0 630.0 0 0 {name=l36 lab=tap13}
C {devices/lab_pin.sym} 0.0 570.0 0 0 {name=l37 lab=tap12}
C {devices/lab_pin.sym} -20.0 600.0 0 0 {name=l38 lab=avss}
T {segment 13: 767 ohm puts tap13 at 0.1221 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 600 0 0 {name=RS14 L=5.59 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700.0 630.0 0 0 {name=l39 lab=tap14}
C {devices/lab_pin.sym} 700.0 570.0 0 0 {name=l40 lab=tap13}
C {devices/lab_pin.sym} 680.0 600.0 0 0 {name=l41 lab=avss}
T {segment 14: 781 ohm puts tap14 at 0.1325 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 600 0 0 {name=RS15 L=5.72 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400.0 630.0 0 0 {name=l42 lab=tap15}
C {devices/lab_pin.sym} 1400.0 570.0 0 0 {name=l43 lab=tap14}
C {devices/lab_pin.sym} 1380.0 600.0 0 0 {name=l44 lab=avss}
T {segment 15: 796 ohm puts tap15 at 0.1432 of avdd below it; 2.85 um wide so the head (no temperature coefficient) is about 1/6 of the segment, as in the bottom resistor} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 600 0 0 {name=RB1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100.0 630.0 0 0 {name=l45 lab=nb1}
C {devices/lab_pin.sym} 2100.0 570.0 0 0 {name=l46 lab=tap15}
C {devices/lab_pin.sym} 2080.0 600.0 0 0 {name=l47 lab=avss}
T {bottom resistor, part 1 of 4 (about 15.9 kohm each): with the segments about 74 kohm, 24 uA at 1.8 V; 0.35 um wide to keep it compact; its length puts tap 15 at 0.143 of avdd, so that a well at full-scale code stays 0.28 V below avdd less the tail's rise above avdd at the clock edge and the decisions' kick on the well (about 24 mV together at ff_hot)} 2160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RB2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0.0 830.0 0 0 {name=l48 lab=nb2}
C {devices/lab_pin.sym} 0.0 770.0 0 0 {name=l49 lab=nb1}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l50 lab=avss}
T {bottom resistor, part 2 of 4 (about 15.9 kohm each): with the segments about 74 kohm, 24 uA at 1.8 V; 0.35 um wide to keep it compact; its length puts tap 15 at 0.143 of avdd, so that a well at full-scale code stays 0.28 V below avdd less the tail's rise above avdd at the clock edge and the decisions' kick on the well (about 24 mV together at ff_hot)} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 800 0 0 {name=RB3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700.0 830.0 0 0 {name=l51 lab=nb3}
C {devices/lab_pin.sym} 700.0 770.0 0 0 {name=l52 lab=nb2}
C {devices/lab_pin.sym} 680.0 800.0 0 0 {name=l53 lab=avss}
T {bottom resistor, part 3 of 4 (about 15.9 kohm each): with the segments about 74 kohm, 24 uA at 1.8 V; 0.35 um wide to keep it compact; its length puts tap 15 at 0.143 of avdd, so that a well at full-scale code stays 0.28 V below avdd less the tail's rise above avdd at the clock edge and the decisions' kick on the well (about 24 mV together at ff_hot)} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 800 0 0 {name=RB4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400.0 830.0 0 0 {name=l54 lab=nsw}
C {devices/lab_pin.sym} 1400.0 770.0 0 0 {name=l55 lab=nb3}
C {devices/lab_pin.sym} 1380.0 800.0 0 0 {name=l56 lab=avss}
T {bottom resistor, part 4 of 4 (about 15.9 kohm each): with the segments about 74 kohm, 24 uA at 1.8 V; 0.35 um wide to keep it compact; its length puts tap 15 at 0.143 of avdd, so that a well at full-scale code stays 0.28 V below avdd less the tail's rise above avdd at the clock edge and the decisions' kick on the well (about 24 mV together at ff_hot)} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 770.0 0 0 {name=l57 lab=nsw}
C {devices/lab_pin.sym} 2080.0 800.0 0 0 {name=l58 lab=en_str}
C {devices/lab_pin.sym} 2120.0 830.0 0 0 {name=l59 lab=avss}
C {devices/lab_pin.sym} 2120.0 800.0 0 0 {name=l60 lab=avss}
T {string switch: 2 um gives about 0.3 kohm on, under 0.5% of the string, so its corner spread moves the taps by under 0.2%; off in power-down} 2160 770 0 0 0.2 0.2 {}
