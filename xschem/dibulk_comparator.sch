v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_comparator: the lane's comparator, a PMOS-input StrongARM with a NOR SR latch} -1300 -1300 0 0 0.5 0.5 {}
T {clk high = reset: MT off, outp, outn, xp and xn pulled to avss; clk low = evaluate.
q = 1 when v(inp) - v(inn) exceeds the threshold theta; clr high clears the latch to q = 0 (track).
The input pair is pfet_01v8_lvt, each side in its own n-well: M1 (gate inp) on wl, M2 (gate inn) on wr.
Lowering wl lowers the |Vth| of M1 and raises theta. valid = outp OR outn is formed in the sequencer.
Internal nodes tail, xn, xp, lq1, lq2, lqb1 keep their names: the layout and the benches probe them.} -1300 -1240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1280 -960 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -1280 -930 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -800 -740 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 800 -740 2 0 {name=p3 lab=inn}
C {devices/iopin.sym} -1280 -900 0 0 {name=p4 lab=wl}
C {devices/iopin.sym} -1280 -870 0 0 {name=p5 lab=wr}
C {devices/ipin.sym} -1260 -840 0 0 {name=p6 lab=clk}
C {devices/opin.sym} 1200 -1010 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 1300 -160 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -1260 -810 0 0 {name=p9 lab=clr}
C {devices/opin.sym} 2860 -280 0 0 {name=p10 lab=q}
C {devices/opin.sym} 2860 -520 0 0 {name=p11 lab=qb}
T {StrongARM} -200 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -900 0 0 {name=MT W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MT 4/0.15: brings the tail to avdd in about 0.1 ns;
a longer tail (current limit) raises the trim range
further but slows the decision at ss_cold beyond 0.8 ns} 110 -935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -950 0 0 {name=l0 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 30 -900 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -80 -900 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_wire.sym} 0 -850 3 0 {name=l3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -740 0 0 {name=M1A W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -740 0 0 {name=M1B W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -740 0 1 {name=M2B W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -740 0 1 {name=M2A W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
T {M1A, M1B 2/0.5 lvt (gate inp, well wl): lvt for overdrive at 0.6 V and ss_cold;
L = 0.5 um, not the 0.35 minimum, which cuts the body effect at high current (threshold
shift at constant current over the 0.27 V window at ff_hot: 28 mV at 0.5 um, 14 mV at 0.35 um),
so the trim range rises from 12 to 30 mV at tt; 2 x 2 um a side: about 15 fF of input
capacitance in evaluation. Two instances a side: ABBA centroid, one mismatch draw each.} -1000 -1010 0 0 0.2 0.2 {}
T {M2A, M2B: as M1A, M1B,
gate inn, well wr} 680 -920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -510 -740 0 1 {name=l4 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -270 -740 0 1 {name=l5 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 270 -740 0 0 {name=l6 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 510 -740 0 0 {name=l7 sig_type=std_logic lab=wr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -560 0 1 {name=M3 W=6 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 0 {name=M4 W=6 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -360 0 1 {name=M6 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -360 0 0 {name=M5 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
T {M3, M4 6/0.35 lvt, as the source (xn, xp) sits 0.3 to 1 V below
the well (a pfet_01v8 here made ss_cold decide in 0.9 ns);
6 um x 0.35 um keeps xn low, so the pair stays in control longer
(trim range 30 mV at tt against 17 mV at 2 um), and the area
cuts the mismatch} -300 -650 0 0 0.2 0.2 {}
T {M5, M6 2/0.15 lvt: regeneration starts at
a lower output level at ss_cold; 2 um halves
the mismatch against 1 um (offset sigma 7 mV
at tt with the pair and M3/M4 as drawn)} -300 -405 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -450 -560 0 0 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 450 -560 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -450 -360 0 0 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 450 -360 0 1 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -420 -310 0 0 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l13 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -720 -610 0 0 {name=MR3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 -360 0 0 {name=MR2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -610 0 1 {name=MR4 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -360 0 1 {name=MR1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MR3: reset of xn, so both
integration nodes start at avss} -1100 -640 0 0 0.2 0.2 {}
T {MR2: reset of outn} -1100 -380 0 0 0.2 0.2 {}
T {MR4: reset of xp} 840 -640 0 0 0.2 0.2 {}
T {MR1: reset of outp; minimum width,
0.42 um clears 10 fF in 0.1 ns} 840 -390 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -560 -640 0 0 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 560 -640 0 0 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -760 -610 0 0 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -670 -610 0 1 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -700 -560 0 0 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -760 -360 0 0 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -670 -360 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -700 -310 0 0 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 760 -610 0 1 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 670 -610 0 0 {name=l23 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 760 -360 0 1 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 670 -360 0 0 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l27 sig_type=std_logic lab=avss}
C {devices/capa.sym} -560 -120 0 0 {name=CWL value=4f}
T {CWL: estimated load, n-well of M1
to substrate, about 12 um2 of well} -480 -140 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 -120 0 0 {name=CWR value=4f}
T {CWR: estimated load,
n-well of M2 to substrate} 640 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -560 -150 0 0 {name=l28 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -560 -90 0 0 {name=l29 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l30 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l31 sig_type=std_logic lab=avss}
T {SR latch, q side: q = NOR(outn, clr, qb)} 1300 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -860 0 0 {name=MLP1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -740 0 0 {name=MLP2 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -620 0 0 {name=MLP3 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MLN1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=MLN2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MLN3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MLP1..MLP3 1/0.15: series pull-up
of the 3-input NOR (q side)} 1540 -890 0 0 0.2 0.2 {}
T {MLP2: clr leg} 1540 -760 0 0 0.2 0.2 {}
T {MLP3: feedback leg (qb)} 1540 -640 0 0 0.2 0.2 {}
T {MLN1: reset by outn, minimum NMOS} 1450 -345 0 0 0.2 0.2 {}
T {MLN2: clear in track} 1750 -345 0 0 0.2 0.2 {}
T {MLN3: feedback pull-down} 2050 -345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -910 0 0 {name=l32 sig_type=std_logic lab=avdd}
C {devices/lab_wire.sym} 1420 -800 3 0 {name=l33 sig_type=std_logic lab=lq1}
C {devices/lab_wire.sym} 1420 -680 3 0 {name=l34 sig_type=std_logic lab=lq2}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l35 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l36 sig_type=std_logic lab=clr}
T {qb side: qb = NOR(outp, q)} 2230 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -860 0 0 {name=MLP4 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -740 0 0 {name=MLP5 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=MLN4 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=MLN5 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MLP4, MLP5 1/0.15: series pull-up
of the 2-input NOR (qb side)} 2440 -890 0 0 0.2 0.2 {}
T {MLP5: feedback leg (q)} 2440 -760 0 0 0.2 0.2 {}
T {MLN4: set by outp, minimum NMOS} 2350 -345 0 0 0.2 0.2 {}
T {MLN5: feedback pull-down} 2650 -345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -910 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {devices/lab_wire.sym} 2320 -800 3 0 {name=l38 sig_type=std_logic lab=lqb1}
C {devices/lab_pin.sym} 1450 -860 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1450 -740 0 1 {name=l40 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1450 -620 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2350 -860 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2350 -740 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1450 -400 0 1 {name=l44 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l45 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1750 -400 0 1 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l47 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2050 -400 0 1 {name=l48 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l49 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2350 -400 0 1 {name=l50 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2320 -350 0 0 {name=l51 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2650 -400 0 1 {name=l52 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2620 -350 0 0 {name=l53 sig_type=std_logic lab=avss}
N 0 -930 0 -950 {}
N 0 -900 30 -900 {}
N -40 -900 -80 -900 {}
N 0 -870 0 -850 {}
N 0 -850 0 -820 {}
N -540 -820 -300 -820 {}
N -300 -820 0 -820 {}
N 0 -820 300 -820 {}
N 300 -820 540 -820 {}
N -540 -820 -540 -770 {}
N -300 -820 -300 -770 {}
N 300 -820 300 -770 {}
N 540 -820 540 -770 {}
N -540 -740 -510 -740 {}
N -300 -740 -270 -740 {}
N 300 -740 270 -740 {}
N 540 -740 510 -740 {}
N -800 -740 -640 -740 {}
N -640 -740 -580 -740 {}
N -640 -740 -640 -860 {}
N -640 -860 -360 -860 {}
N -360 -860 -360 -740 {}
N -360 -740 -340 -740 {}
N 800 -740 640 -740 {}
N 640 -740 580 -740 {}
N 640 -740 640 -860 {}
N 640 -860 360 -860 {}
N 360 -860 360 -740 {}
N 360 -740 340 -740 {}
N -540 -710 -540 -680 {}
N -540 -680 -420 -680 {}
N -420 -680 -300 -680 {}
N -300 -680 -300 -710 {}
N 300 -710 300 -680 {}
N 300 -680 420 -680 {}
N 420 -680 540 -680 {}
N 540 -680 540 -710 {}
N -420 -680 -420 -640 {}
N -420 -640 -420 -590 {}
N 420 -680 420 -640 {}
N 420 -640 420 -590 {}
N -420 -560 -450 -560 {}
N 420 -560 450 -560 {}
N -420 -360 -450 -360 {}
N 420 -360 450 -360 {}
N -420 -330 -420 -310 {}
N 420 -330 420 -310 {}
N -420 -530 -420 -490 {}
N -420 -490 -420 -390 {}
N 420 -530 420 -430 {}
N 420 -430 420 -390 {}
N -380 -560 -340 -560 {}
N -340 -560 -340 -430 {}
N -340 -430 -340 -360 {}
N -340 -360 -380 -360 {}
N 380 -560 340 -560 {}
N 340 -560 340 -490 {}
N 340 -490 340 -360 {}
N 340 -360 380 -360 {}
N -420 -490 340 -490 {}
N 420 -430 -340 -430 {}
N -700 -640 -560 -640 {}
N -560 -640 -420 -640 {}
N 700 -640 560 -640 {}
N 560 -640 420 -640 {}
N -700 -390 -700 -490 {}
N -700 -490 -420 -490 {}
N 420 -430 700 -430 {}
N 700 -430 1200 -430 {}
N 700 -390 700 -430 {}
N -740 -610 -760 -610 {}
N -700 -610 -670 -610 {}
N -700 -580 -700 -560 {}
N -740 -360 -760 -360 {}
N -700 -360 -670 -360 {}
N -700 -330 -700 -310 {}
N 740 -610 760 -610 {}
N 700 -610 670 -610 {}
N 700 -580 700 -560 {}
N 740 -360 760 -360 {}
N 700 -360 670 -360 {}
N 700 -330 700 -310 {}
N 1200 -430 1200 -960 {}
N 1200 -960 1200 -1010 {}
N 1200 -960 2200 -960 {}
N 340 -360 340 -220 {}
N 340 -220 1300 -220 {}
N 1300 -160 1300 -220 {}
N 1300 -220 1300 -400 {}
N 1300 -400 1300 -860 {}
N 1420 -890 1420 -910 {}
N 1420 -830 1420 -800 {}
N 1420 -800 1420 -770 {}
N 1420 -710 1420 -680 {}
N 1420 -680 1420 -650 {}
N 1420 -590 1420 -520 {}
N 1420 -520 1420 -430 {}
N 1420 -520 1720 -520 {}
N 1720 -520 2020 -520 {}
N 2020 -520 2240 -520 {}
N 1720 -520 1720 -430 {}
N 2020 -520 2020 -430 {}
N 1300 -860 1380 -860 {}
N 1300 -400 1380 -400 {}
N 2320 -890 2320 -910 {}
N 2320 -830 2320 -800 {}
N 2320 -800 2320 -770 {}
N 2320 -710 2320 -520 {}
N 2320 -520 2320 -430 {}
N 2200 -960 2200 -860 {}
N 2200 -860 2200 -400 {}
N 2200 -860 2280 -860 {}
N 2200 -400 2280 -400 {}
N 2240 -520 2240 -740 {}
N 2240 -740 2280 -740 {}
N 2240 -520 2240 -280 {}
N 2240 -280 2560 -280 {}
N 2560 -280 2560 -400 {}
N 2560 -400 2580 -400 {}
N 2560 -280 2860 -280 {}
N 2320 -520 2620 -520 {}
N 2620 -520 2800 -520 {}
N 2800 -520 2860 -520 {}
N 2620 -520 2620 -430 {}
N 2800 -520 2800 -240 {}
N 2800 -240 1960 -240 {}
N 1960 -240 1350 -240 {}
N 1960 -240 1960 -400 {}
N 1960 -400 1980 -400 {}
N 1350 -240 1350 -620 {}
N 1350 -620 1380 -620 {}
N 1420 -860 1450 -860 {}
N 1420 -740 1450 -740 {}
N 1420 -620 1450 -620 {}
N 2320 -860 2350 -860 {}
N 2320 -740 2350 -740 {}
N 1420 -400 1450 -400 {}
N 1420 -370 1420 -350 {}
N 1720 -400 1750 -400 {}
N 1720 -370 1720 -350 {}
N 2020 -400 2050 -400 {}
N 2020 -370 2020 -350 {}
N 2320 -400 2350 -400 {}
N 2320 -370 2320 -350 {}
N 2620 -400 2650 -400 {}
N 2620 -370 2620 -350 {}
