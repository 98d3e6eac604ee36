v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_comparator: PMOS-input StrongARM with a NOR SR latch. clk high = reset (outp, outn, xp, xn low), clk low = evaluate.} -600 -400 0 0 0.3 0.3 {}
T {The input pair is pfet_01v8_lvt, each device in its own n-well: M1 (gate inp) on wl, M2 (gate inn) on wr. Lowering wl lowers M1's |Vth| and raises the threshold theta.} -600 -440 0 0 0.3 0.3 {}
T {q = 1 when v(inp) - v(inn) > theta. clr high clears the latch to q = 0 (track). valid = outp OR outn is formed in the sequencer.} -600 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -600 30 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -600 90 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=wl}
C {devices/iopin.sym} -600 150 0 0 {name=p5 lab=wr}
C {devices/ipin.sym} -600 180 0 0 {name=p6 lab=clk}
C {devices/opin.sym} -600 210 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -600 240 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -600 270 0 0 {name=p9 lab=clr}
C {devices/opin.sym} -600 300 0 0 {name=p10 lab=q}
C {devices/opin.sym} -600 330 0 0 {name=p11 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l0 lab=tail}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l2 lab=avdd}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l3 lab=avdd}
T {tail: 4 um at minimum length; it brings the tail to avdd in about 0.1 ns; a longer tail (current limit) raises the trim range further but slows the decision at ss_cold beyond 0.8 ns} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M1A W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 30.0 0 0 {name=l4 lab=xn}
C {devices/lab_pin.sym} 680.0 0.0 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 720.0 -30.0 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 720.0 0.0 0 0 {name=l7 lab=wl}
T {input pair half A of M1 (inp); lvt for overdrive at 0.6 V and ss_cold; L = 0.5 um, not the 0.35 minimum: the short channel cuts the body effect at high current (threshold shift at constant current 28 mV against 14 mV over the 0.27 V window at ff_hot), so the trim range rises from 12 to 30 mV at tt; 2 x 2 um a side: about 15 fF of input capacitance in evaluation} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M1B W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l8 lab=xn}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l11 lab=wl}
T {input pair half B of M1: separate instance for the ABBA centroid and its own mismatch draw} 1460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M2A W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 30.0 0 0 {name=l12 lab=xp}
C {devices/lab_pin.sym} 2080.0 0.0 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 2120.0 -30.0 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 2120.0 0.0 0 0 {name=l15 lab=wr}
T {input pair half A of M2 (inn), well wr} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2B W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 230.0 0 0 {name=l16 lab=xp}
C {devices/lab_pin.sym} -20.0 200.0 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 20.0 170.0 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 20.0 200.0 0 0 {name=l19 lab=wr}
T {input pair half B of M2} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M3 W=6 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 230.0 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 680.0 200.0 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 720.0 170.0 0 0 {name=l22 lab=xn}
C {devices/lab_pin.sym} 720.0 200.0 0 0 {name=l23 lab=avdd}
T {latch PMOS: lvt, as its source xn sits 0.3 to 1 V below its well (a pfet_01v8 here made ss_cold decide in 0.9 ns); 6 um x 0.35 um keeps xn low so the pair stays in control longer (trim range 30 mV at tt against 17 mV at 2 um) and its area cuts its mismatch} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M4 W=6 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 230.0 0 0 {name=l24 lab=outp}
C {devices/lab_pin.sym} 1380.0 200.0 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 1420.0 170.0 0 0 {name=l26 lab=xp}
C {devices/lab_pin.sym} 1420.0 200.0 0 0 {name=l27 lab=avdd}
T {latch PMOS, mirror of M3} 1460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M5 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 170.0 0 0 {name=l28 lab=outp}
C {devices/lab_pin.sym} 2080.0 200.0 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 2120.0 230.0 0 0 {name=l30 lab=avss}
C {devices/lab_pin.sym} 2120.0 200.0 0 0 {name=l31 lab=avss}
T {latch NMOS: lvt so regeneration starts at a lower output level at ss_cold; 2 um halves its mismatch against 1 um (offset sigma 7 mV at tt with the pair and M3/M4 as drawn)} 2160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M6 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 370.0 0 0 {name=l32 lab=outn}
C {devices/lab_pin.sym} -20.0 400.0 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 20.0 430.0 0 0 {name=l34 lab=avss}
C {devices/lab_pin.sym} 20.0 400.0 0 0 {name=l35 lab=avss}
T {latch NMOS, mirror of M5} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MR1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 370.0 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 680.0 400.0 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 720.0 430.0 0 0 {name=l38 lab=avss}
C {devices/lab_pin.sym} 720.0 400.0 0 0 {name=l39 lab=avss}
T {reset of outp: minimum width, 0.42 um clears 10 fF in 0.1 ns} 760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MR2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 370.0 0 0 {name=l40 lab=outn}
C {devices/lab_pin.sym} 1380.0 400.0 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 1420.0 430.0 0 0 {name=l42 lab=avss}
C {devices/lab_pin.sym} 1420.0 400.0 0 0 {name=l43 lab=avss}
T {reset of outn} 1460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MR3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 370.0 0 0 {name=l44 lab=xn}
C {devices/lab_pin.sym} 2080.0 400.0 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 2120.0 430.0 0 0 {name=l46 lab=avss}
C {devices/lab_pin.sym} 2120.0 400.0 0 0 {name=l47 lab=avss}
T {reset of xn, so both integration nodes start at avss} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR4 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 570.0 0 0 {name=l48 lab=xp}
C {devices/lab_pin.sym} -20.0 600.0 0 0 {name=l49 lab=clk}
C {devices/lab_pin.sym} 20.0 630.0 0 0 {name=l50 lab=avss}
C {devices/lab_pin.sym} 20.0 600.0 0 0 {name=l51 lab=avss}
T {reset of xp} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MLP1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 630.0 0 0 {name=l52 lab=lq1}
C {devices/lab_pin.sym} 680.0 600.0 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 720.0 570.0 0 0 {name=l54 lab=avdd}
C {devices/lab_pin.sym} 720.0 600.0 0 0 {name=l55 lab=avdd}
T {latch q side, 3-input NOR pull-up, series stack of 1 um} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MLP2 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 630.0 0 0 {name=l56 lab=lq2}
C {devices/lab_pin.sym} 1380.0 600.0 0 0 {name=l57 lab=clr}
C {devices/lab_pin.sym} 1420.0 570.0 0 0 {name=l58 lab=lq1}
C {devices/lab_pin.sym} 1420.0 600.0 0 0 {name=l59 lab=avdd}
T {3-input NOR pull-up, clr leg} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MLP3 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 630.0 0 0 {name=l60 lab=q}
C {devices/lab_pin.sym} 2080.0 600.0 0 0 {name=l61 lab=qb}
C {devices/lab_pin.sym} 2120.0 570.0 0 0 {name=l62 lab=lq2}
C {devices/lab_pin.sym} 2120.0 600.0 0 0 {name=l63 lab=avdd}
T {3-input NOR pull-up, feedback leg} 2160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLN1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 770.0 0 0 {name=l64 lab=q}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 20.0 830.0 0 0 {name=l66 lab=avss}
C {devices/lab_pin.sym} 20.0 800.0 0 0 {name=l67 lab=avss}
T {reset by outn: minimum NMOS} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MLN2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 770.0 0 0 {name=l68 lab=q}
C {devices/lab_pin.sym} 680.0 800.0 0 0 {name=l69 lab=clr}
C {devices/lab_pin.sym} 720.0 830.0 0 0 {name=l70 lab=avss}
C {devices/lab_pin.sym} 720.0 800.0 0 0 {name=l71 lab=avss}
T {clear in track} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MLN3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 770.0 0 0 {name=l72 lab=q}
C {devices/lab_pin.sym} 1380.0 800.0 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1420.0 830.0 0 0 {name=l74 lab=avss}
C {devices/lab_pin.sym} 1420.0 800.0 0 0 {name=l75 lab=avss}
T {feedback pull-down} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MLP4 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 830.0 0 0 {name=l76 lab=lqb1}
C {devices/lab_pin.sym} 2080.0 800.0 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 2120.0 770.0 0 0 {name=l78 lab=avdd}
C {devices/lab_pin.sym} 2120.0 800.0 0 0 {name=l79 lab=avdd}
T {latch qb side, 2-input NOR pull-up} 2160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MLP5 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1030.0 0 0 {name=l80 lab=qb}
C {devices/lab_pin.sym} -20.0 1000.0 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 20.0 970.0 0 0 {name=l82 lab=lqb1}
C {devices/lab_pin.sym} 20.0 1000.0 0 0 {name=l83 lab=avdd}
T {2-input NOR pull-up, feedback leg} 60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MLN4 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 970.0 0 0 {name=l84 lab=qb}
C {devices/lab_pin.sym} 680.0 1000.0 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 720.0 1030.0 0 0 {name=l86 lab=avss}
C {devices/lab_pin.sym} 720.0 1000.0 0 0 {name=l87 lab=avss}
T {set by outp: minimum NMOS} 760 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MLN5 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 970.0 0 0 {name=l88 lab=qb}
C {devices/lab_pin.sym} 1380.0 1000.0 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 1420.0 1030.0 0 0 {name=l90 lab=avss}
C {devices/lab_pin.sym} 1420.0 1000.0 0 0 {name=l91 lab=avss}
T {feedback pull-down} 1460 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1000 0 0 {name=CWL value=4f}
C {devices/lab_pin.sym} 2100.0 970.0 0 0 {name=l92 lab=wl}
C {devices/lab_pin.sym} 2100.0 1030.0 0 0 {name=l93 lab=avss}
T {estimated load: n-well of M1 to substrate, about 12 um2 of well} 2160 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CWR value=4f}
C {devices/lab_pin.sym} 0.0 1170.0 0 0 {name=l94 lab=wr}
C {devices/lab_pin.sym} 0.0 1230.0 0 0 {name=l95 lab=avss}
T {estimated load: n-well of M2 to substrate} 60 1170 0 0 0.2 0.2 {}
