v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_seq_phases: the phase generator, always on (avdd), static in power-down (clk_g and en held low there).} -200 -450 0 0 0.3 0.3 {}
T {Latch A (track enable) = en AND (clk_g low OR A): set only after clk_g has been low with en high, so a release of pd in track} -200 -420 0 0 0.3 0.3 {}
T {skips that partial track phase; latch B (convert enable) = A AND (clk_g high OR B): set by a full track phase after A.} -200 -390 0 0 0.3 0.3 {}
T {phi_top = (clk_g OR cal) AND A: high through a calibration conversion, so the top plates sit on vcm and a decision's kick drains there.} -200 -360 0 0 0.3 0.3 {}
T {phi_in follows phi_top (rises and falls after it) unless cal; cmall = plates to vcm (conversion, after phi_in fell).} -200 -330 0 0 0.3 0.3 {}
T {cvs = NOT cvb starts stage 5 (cvb = NOT(cmall AND B)); cv = NOT cvb stays inside and makes clr, which clears the SR latches and fired} -200 -300 0 0 0.3 0.3 {}
T {flags in track, rising after clk_g has clocked the register. frz = pd OR cal cuts the DAC drivers rail and holds up/dn low. cm0 = cal OR cmall.} -200 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCGP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 2 0 {name=l0 sig_type=std_logic lab=avdd}
T {MCGP 4/0.15: clkgb drives latch A
and phi_top's large gates, about 35 fF} 45 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MCGN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 160 2 0 {name=l1 sig_type=std_logic lab=avss}
T {MCGN 2/0.15: as MCGP} 45 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l3 sig_type=std_logic lab=avss}
N 20 30 20 80 {}
N 20 80 20 130 {}
N -20 0 -20 80 {}
N -20 80 -20 160 {}
N -120 80 -20 80 {}
C {devices/ipin.sym} -120 80 0 0 {name=p0 lab=clk_g}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {MAP1 0.84/0.15: latch A pull-up} 345 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -50 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -50 2 0 {name=l5 sig_type=std_logic lab=avdd}
T {MAP2 0.84/0.15: series pair with P3} 495 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 50 0 0 {name=MAP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 50 2 0 {name=l6 sig_type=std_logic lab=avdd}
T {MAP3 0.84/0.15: feedback side} 495 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MAN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 200 2 0 {name=l7 sig_type=std_logic lab=avss}
T {MAN1 0.42/0.5: enable leg} 495 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MAN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 300 2 0 {name=l8 sig_type=std_logic lab=avss}
T {MAN2 0.42/0.5: set leg} 495 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MAN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 300 2 0 {name=l9 sig_type=std_logic lab=avss}
T {MAN3 0.42/0.15: feedback leg} 645 275 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 470 -80 0 0 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 470 330 0 0 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 330 0 0 {name=l13 sig_type=std_logic lab=avss}
N 320 30 320 120 {}
N 320 120 470 120 {}
N 470 80 470 120 {}
N 470 120 470 170 {}
N 470 -20 470 20 {}
N 470 230 470 250 {}
N 470 250 470 270 {}
N 470 250 620 250 {}
N 620 250 620 270 {}
N 280 0 280 200 {}
N 280 200 430 200 {}
N 430 -50 390 -50 {}
N 390 -50 390 300 {}
N 390 300 430 300 {}
N 430 50 410 50 {}
N 410 50 410 360 {}
N 410 360 580 360 {}
N 580 360 580 300 {}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=en}
N 20 80 150 80 {}
N 150 80 150 300 {}
N 150 300 390 300 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 40 0 0 {name=MAIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 40 2 0 {name=l15 sig_type=std_logic lab=avdd}
T {MAIP 0.84/0.15: latch A output; hvt: off in power-down (a low), 44 nA/um for a regular PMOS at ff 85 C} 845 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MAIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 200 2 0 {name=l16 sig_type=std_logic lab=avss}
T {MAIN 0.42/0.15: as MAIP} 845 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 10 0 0 {name=l17 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 230 0 0 {name=l18 sig_type=std_logic lab=avss}
N 820 70 820 120 {}
N 820 120 820 170 {}
N 780 40 780 120 {}
N 780 120 780 200 {}
N 470 120 700 120 {}
N 700 120 780 120 {}
N 820 120 900 120 {}
N 900 120 900 420 {}
N 900 420 410 420 {}
N 410 420 410 360 {}
C {devices/lab_pin.sym} 900 120 0 1 {name=l19 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 700 120 2 0 {name=l20 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l21 sig_type=std_logic lab=avdd}
T {MBP1 0.84/0.15: latch B pull-up} 1245 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -50 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -50 2 0 {name=l22 sig_type=std_logic lab=avdd}
T {MBP2 0.84/0.15: series pair with P3} 1395 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 50 0 0 {name=MBP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 50 2 0 {name=l23 sig_type=std_logic lab=avdd}
T {MBP3 0.84/0.15: feedback side} 1395 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 200 2 0 {name=l24 sig_type=std_logic lab=avss}
T {MBN1 0.84/0.15: enable leg} 1395 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MBN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 300 2 0 {name=l25 sig_type=std_logic lab=avss}
T {MBN2 0.84/0.15: set leg} 1395 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MBN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 300 2 0 {name=l26 sig_type=std_logic lab=avss}
T {MBN3 0.42/0.15: feedback leg} 1545 275 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1370 -80 0 0 {name=l28 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1370 330 0 0 {name=l29 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l30 sig_type=std_logic lab=avss}
N 1220 30 1220 120 {}
N 1220 120 1370 120 {}
N 1370 80 1370 120 {}
N 1370 120 1370 170 {}
N 1370 -20 1370 20 {}
N 1370 230 1370 250 {}
N 1370 250 1370 270 {}
N 1370 250 1520 250 {}
N 1520 250 1520 270 {}
N 1180 0 1180 200 {}
N 1180 200 1330 200 {}
N 1330 -50 1290 -50 {}
N 1290 -50 1290 300 {}
N 1290 300 1330 300 {}
N 1330 50 1310 50 {}
N 1310 50 1310 360 {}
N 1310 360 1480 360 {}
N 1480 360 1480 300 {}
N 900 120 1000 120 {}
N 1000 120 1000 200 {}
N 1000 200 1180 200 {}
C {devices/lab_pin.sym} 1290 300 2 0 {name=l31 sig_type=std_logic lab=clk_g}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 40 0 0 {name=MBIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 40 2 0 {name=l32 sig_type=std_logic lab=avdd}
T {MBIP 0.84/0.15: latch B output; hvt: off in power-down} 1745 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MBIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 200 2 0 {name=l33 sig_type=std_logic lab=avss}
T {MBIN 0.42/0.15: as MBIP} 1745 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 10 0 0 {name=l34 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l35 sig_type=std_logic lab=avss}
N 1720 70 1720 120 {}
N 1720 120 1720 170 {}
N 1680 40 1680 120 {}
N 1680 120 1680 200 {}
N 1370 120 1600 120 {}
N 1600 120 1680 120 {}
N 1720 120 1800 120 {}
N 1800 120 1800 420 {}
N 1800 420 1310 420 {}
N 1310 420 1310 360 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MSPA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l36 sig_type=std_logic lab=avdd}
T {MSPA 3/0.15: track edge: cvb rises one gate after cmall falls; through cvs it resets comparator 5} 2045 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MSPB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 0 2 0 {name=l37 sig_type=std_logic lab=avdd}
T {MSPB 3/0.15: as MSPA} 2165 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 160 0 0 {name=MSNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 160 2 0 {name=l38 sig_type=std_logic lab=avss}
T {MSNA 2/0.15: starts stage 5} 2165 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 260 0 0 {name=MSNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 260 2 0 {name=l39 sig_type=std_logic lab=avss}
T {MSNB 2/0.15: foot of MS} 2165 235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l40 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2140 -30 0 0 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2140 290 0 0 {name=l42 sig_type=std_logic lab=avss}
N 2020 30 2020 80 {}
N 2020 80 2140 80 {}
N 2140 30 2140 80 {}
N 2140 80 2140 130 {}
N 2140 190 2140 230 {}
N 1980 0 1980 160 {}
N 1980 160 2100 160 {}
N 2100 0 2060 0 {}
N 2060 0 2060 260 {}
N 2060 260 2100 260 {}
N 1800 120 1900 120 {}
N 1900 120 1900 260 {}
N 1900 260 2060 260 {}
C {devices/lab_pin.sym} 1980 160 2 0 {name=l43 sig_type=std_logic lab=cmall}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 0 0 0 {name=MVP W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l44 sig_type=std_logic lab=avdd}
T {MVP 6/0.15: cv into the clr inverter; hvt: off in power-down} 2445 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MVN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 160 2 0 {name=l45 sig_type=std_logic lab=avss}
T {MVN 8/0.15: cv falls fast at track start} 2445 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l46 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l47 sig_type=std_logic lab=avss}
N 2420 30 2420 80 {}
N 2420 80 2420 130 {}
N 2380 0 2380 80 {}
N 2380 80 2380 160 {}
N 2140 80 2300 80 {}
N 2300 80 2380 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MLP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 0 2 0 {name=l48 sig_type=std_logic lab=avdd}
T {MLP 3/0.15: clr rises two gates after cv, after the register has taken d, into six latches and flags (about 30 fF)} 2745 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MLN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 160 2 0 {name=l49 sig_type=std_logic lab=avss}
T {MLN 8/0.15: clr falls at the start, ahead of the first comparator clock (both two gates after cvb)} 2745 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2720 190 0 0 {name=l51 sig_type=std_logic lab=avss}
N 2720 30 2720 80 {}
N 2720 80 2720 130 {}
N 2680 0 2680 80 {}
N 2680 80 2680 160 {}
N 2420 80 2680 80 {}
N 2720 80 2900 80 {}
C {devices/opin.sym} 2900 80 0 0 {name=p1 lab=clr}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 400 0 0 {name=MSTP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 400 2 0 {name=l111 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l112 sig_type=std_logic lab=avdd}
T {MSTP 2/0.15: the start of stage 5: sized so that comparator 5's clock falls about 60 ps after cm5 rises,
once the bottom plates have left vin; hvt: off in power-down, where cvb is high} 2445 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 560 0 0 {name=MSTN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 560 2 0 {name=l113 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2420 590 0 0 {name=l114 sig_type=std_logic lab=avss}
T {MSTN 0.84/0.15: cvs low in track and power-down} 2445 535 0 0 0.2 0.2 {}
N 2300 80 2300 480 {}
N 2300 480 2380 480 {}
N 2380 400 2380 480 {}
N 2380 480 2380 560 {}
N 2420 430 2420 480 {}
N 2420 480 2420 530 {}
N 2420 480 2900 480 {}
C {devices/opin.sym} 2900 480 0 0 {name=p2 lab=cvs}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 800 0 0 {name=MTPA W=16 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 800 2 0 {name=l52 sig_type=std_logic lab=avdd}
T {MTPA 16/0.15: phi_top rise into about
110 fF of sampler gates (2-stack); the
outer one hvt: off in power-down} 165 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 900 0 0 {name=MTPB W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 900 2 0 {name=l53 sig_type=std_logic lab=avdd}
T {MTPB 16/0.15: as MTPA} 165 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1060 0 0 {name=MTNA W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1060 2 0 {name=l54 sig_type=std_logic lab=avss}
T {MTNA 8/0.15: phi_top falls fast into about 110 fF
of sampler gates: the sampling instant; in series with MTNC} 165 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1060 0 0 {name=MTNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1060 2 0 {name=l55 sig_type=std_logic lab=avss}
T {MTNB 2/0.15: pull-down of MT} 305 1035 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 770 0 0 {name=l56 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 280 1090 0 0 {name=l58 sig_type=std_logic lab=avss}
N 140 830 140 850 {}
N 140 850 140 870 {}
N 140 930 140 980 {}
N 140 980 140 1030 {}
N 140 980 280 980 {}
N 280 980 280 1030 {}
N 100 800 40 800 {}
N 40 800 40 1060 {}
N 40 1060 100 1060 {}
N 100 900 70 900 {}
C {devices/lab_pin.sym} 40 1060 2 0 {name=l59 sig_type=std_logic lab=clkgb}
C {devices/lab_pin.sym} 70 900 0 0 {name=l60 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 240 1060 0 0 {name=l123 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MTPC W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 800 2 0 {name=l124 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 500 770 0 0 {name=l125 sig_type=std_logic lab=avdd}
T {MTPC 4/0.15: calh: holds phi_top high in calibration; off in
power-down whatever cal is (calh high), like MTPA} 525 760 0 0 0.2 0.2 {}
N 500 830 500 850 {}
N 500 850 140 850 {}
N 140 1090 140 1150 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1180 0 0 {name=MTNC W=48 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1180 2 0 {name=l57 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 140 1210 0 0 {name=l126 sig_type=std_logic lab=avss}
T {MTNC 48/0.15: calh: off in calibration,
so phi_top stays high; wide, so the sampling
edge keeps its speed with clkgb's load unchanged} 165 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 880 0 0 {name=MKHP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 880 2 0 {name=l127 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -380 850 0 0 {name=l128 sig_type=std_logic lab=avdd}
T {MKHP 2/0.15: cal: calh = NAND(cal, en), into MTNC and MTPC:
low only in calibration while the lane runs} -560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1040 0 0 {name=MKHN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1040 2 0 {name=l129 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -380 1070 0 0 {name=l130 sig_type=std_logic lab=calb}
T {MKHN 1/0.15: en: passes calb, low with cal, to calh;
calb's own NMOS (MKBN) is the NAND's second series device;
small: calh moves only when cal or pd does, in track or power-down} -355 1015 0 0 0.2 0.2 {}
N -380 910 -380 960 {}
N -380 960 -380 1010 {}
N -420 880 -420 960 {}
N -480 960 -420 960 {}
C {devices/lab_pin.sym} -480 960 0 0 {name=l131 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} -420 1040 0 0 {name=l132 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -250 880 0 0 {name=MKHE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 880 2 0 {name=l133 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -230 850 0 0 {name=l134 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -270 880 0 0 {name=l135 sig_type=std_logic lab=en}
T {MKHE 1/0.15: en: calh high in power-down
whatever cal is, so MTPC is off there;
small: it only holds calh, static in power-down} -205 805 0 0 0.2 0.2 {}
N -230 910 -230 960 {}
N -380 960 -230 960 {}
N -230 960 -60 960 {}
N -60 720 -60 960 {}
N -60 960 -60 1180 {}
N -60 1180 100 1180 {}
N -60 720 440 720 {}
N 440 720 440 800 {}
N 440 800 460 800 {}
C {devices/lab_pin.sym} 150 80 0 1 {name=l61 sig_type=std_logic lab=clkgb}
N 280 980 400 980 {}
N 400 980 400 1250 {}
C {devices/opin.sym} 400 1250 0 0 {name=p4 lab=phi_top}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPBP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 900 2 0 {name=l62 sig_type=std_logic lab=avdd}
T {MPBP 3/0.15: ptb = NOT phi_top rises
fast for phi_in's fall} 645 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1060 0 0 {name=MPBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1060 2 0 {name=l63 sig_type=std_logic lab=avss}
T {MPBN 1/0.15: weak on purpose: ptb falls late,
so phi_in rises after up and dn have fallen} 635 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l64 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l65 sig_type=std_logic lab=avss}
N 620 930 620 980 {}
N 620 980 620 1030 {}
N 580 900 580 980 {}
N 580 980 580 1060 {}
N 400 980 580 980 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 800 0 0 {name=MIPA W=12 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 800 2 0 {name=l66 sig_type=std_logic lab=avdd}
T {MIPA 12/0.15: phi_in rises after phi_top and after up, dn have fallen;
the outer one (ptb) hvt: off in power-down} 1065 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 900 0 0 {name=MIPB W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 900 2 0 {name=l67 sig_type=std_logic lab=avdd}
T {MIPB 12/0.15: as MIPA} 1065 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1060 0 0 {name=MINA W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1060 2 0 {name=l68 sig_type=std_logic lab=avss}
T {MINA 8/0.15: phi_in falls fast after phi_top;
cm may rise only after it} 1065 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1060 0 0 {name=MINB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1060 2 0 {name=l69 sig_type=std_logic lab=avss}
T {MINB 2/0.15: pull-down of MI} 1205 1035 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l70 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=l71 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1180 1090 0 0 {name=l72 sig_type=std_logic lab=avss}
N 1040 830 1040 870 {}
N 1040 930 1040 980 {}
N 1040 980 1040 1030 {}
N 1040 980 1180 980 {}
N 1180 980 1180 1030 {}
N 1000 800 940 800 {}
N 940 800 940 1060 {}
N 940 1060 1000 1060 {}
N 1000 900 970 900 {}
N 970 900 970 1120 {}
N 970 1120 1140 1120 {}
N 1140 1120 1140 1060 {}
N 620 980 700 980 {}
N 700 980 700 1060 {}
N 700 1060 940 1060 {}
C {devices/lab_pin.sym} 970 1120 2 0 {name=l73 sig_type=std_logic lab=cal}
N 1180 980 1300 980 {}
N 1300 980 1300 1250 {}
C {devices/opin.sym} 1300 1250 0 0 {name=p5 lab=phi_in}
C {sky130_fd_pr/pfet_01v8.sym} 1620 800 0 0 {name=MCMPA W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 800 2 0 {name=l74 sig_type=std_logic lab=avdd}
T {MCMPA 10/0.15: clk_g side at avdd, so the late input (phi_in, MCMPB)
switches at the output: cmall rises fast once phi_in has fallen,
into about 50 fF (five fdb gates, cvb, cmallb)} 1665 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 900 0 0 {name=MCMPB W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 900 2 0 {name=l75 sig_type=std_logic lab=avdd}
T {MCMPB 10/0.15: phi_in, at the output side} 1665 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1060 0 0 {name=MCMNA W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1060 2 0 {name=l76 sig_type=std_logic lab=avss}
T {MCMNA 6/0.15: cmall falls within 50 ps of clk_g: ends every DAC move before phi_in} 1665 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1060 0 0 {name=MCMNB W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1060 2 0 {name=l77 sig_type=std_logic lab=avss}
T {MCMNB 6/0.15: as MCMNA} 1805 1035 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 770 0 0 {name=l78 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1640 1090 0 0 {name=l79 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1780 1090 0 0 {name=l80 sig_type=std_logic lab=avss}
N 1640 830 1640 870 {}
N 1640 930 1640 980 {}
N 1640 980 1640 1030 {}
N 1640 980 1780 980 {}
N 1780 980 1780 1030 {}
N 1600 800 1570 800 {}
N 1540 900 1540 1060 {}
N 1540 1060 1600 1060 {}
N 1600 900 1540 900 {}
N 1570 800 1570 1120 {}
N 1570 1120 1740 1120 {}
N 1740 1120 1740 1060 {}
N 1300 980 1400 980 {}
N 1400 980 1400 1060 {}
N 1400 1060 1540 1060 {}
C {devices/lab_pin.sym} 1570 1120 2 0 {name=l81 sig_type=std_logic lab=clk_g}
N 1780 980 1850 980 {}
C {devices/lab_pin.sym} 1850 980 0 1 {name=l82 sig_type=std_logic lab=cmall}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 900 0 0 {name=MCBP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l83 sig_type=std_logic lab=avdd}
T {MCBP 8/0.15: cmallb into five cm drivers and cm0, about 80 fF with its route; hvt: off in power-down} 2045 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1060 0 0 {name=MCBN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1060 2 0 {name=l84 sig_type=std_logic lab=avss}
T {MCBN 8/0.15: cmallb falls fast into five cm drivers: the first comparator waits for cm} 2045 1105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l85 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l86 sig_type=std_logic lab=avss}
N 2020 930 2020 980 {}
N 2020 980 2020 1030 {}
N 1980 900 1980 980 {}
N 1980 980 1980 1060 {}
N 1850 980 1980 980 {}
N 2020 980 2150 980 {}
N 2150 980 2150 1250 {}
C {devices/opin.sym} 2150 1250 0 0 {name=p6 lab=cmallb}
N 1850 980 1850 1250 {}
C {devices/opin.sym} 1850 1250 0 0 {name=p7 lab=cmall}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MC0PA W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 800 2 0 {name=l87 sig_type=std_logic lab=avdd}
T {MC0PA 1.5/0.15: cm0 = cal OR cmall: the dummy group on vcm} 2445 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 800 0 0 {name=MC0PB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 800 2 0 {name=l88 sig_type=std_logic lab=avdd}
T {MC0PB 1.5/0.15: as MC0PA} 2565 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 960 0 0 {name=MC0NA W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 960 2 0 {name=l89 sig_type=std_logic lab=avss}
T {MC0NA 2.5/0.15: as MC0PA} 2565 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1060 0 0 {name=MC0NB W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1060 2 0 {name=l90 sig_type=std_logic lab=avss}
T {MC0NB 2.5/0.15: foot of MC0} 2565 1035 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l91 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2540 770 0 0 {name=l92 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2540 1090 0 0 {name=l93 sig_type=std_logic lab=avss}
N 2420 830 2420 880 {}
N 2420 880 2540 880 {}
N 2540 830 2540 880 {}
N 2540 880 2540 930 {}
N 2540 990 2540 1030 {}
N 2380 800 2380 960 {}
N 2380 960 2500 960 {}
N 2500 800 2460 800 {}
N 2460 800 2460 1060 {}
N 2460 1060 2500 1060 {}
N 2150 980 2300 980 {}
N 2300 980 2300 1060 {}
N 2300 1060 2460 1060 {}
C {devices/lab_pin.sym} 2380 960 2 0 {name=l94 sig_type=std_logic lab=calb}
N 2540 880 2700 880 {}
C {devices/opin.sym} 2700 880 0 0 {name=p8 lab=cm0}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MKBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l95 sig_type=std_logic lab=avdd}
T {MKBP 2/0.15: calb into the five drivers' cm gates and cm0} 45 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MKBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1660 2 0 {name=l96 sig_type=std_logic lab=avss}
T {MKBN 1/0.15: as MKBP} 45 1635 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l97 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l98 sig_type=std_logic lab=avss}
N 20 1530 20 1580 {}
N 20 1580 20 1630 {}
N -20 1500 -20 1580 {}
N -20 1580 -20 1660 {}
N -120 1580 -20 1580 {}
C {devices/ipin.sym} -120 1580 0 0 {name=p9 lab=cal}
N 20 1580 150 1580 {}
N 150 1580 150 1800 {}
C {devices/opin.sym} 150 1800 0 0 {name=p10 lab=calb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1400 0 0 {name=MZPA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1400 2 0 {name=l99 sig_type=std_logic lab=avdd}
T {MZPA 3/0.15: frz = pd OR cal; the pd one hvt: off in power-down} 565 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MZPB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1500 2 0 {name=l100 sig_type=std_logic lab=avdd}
T {MZPB 3/0.15: as MZPA} 565 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1660 0 0 {name=MZNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1660 2 0 {name=l101 sig_type=std_logic lab=avss}
T {MZNA 1/0.15: as MZPA} 565 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1660 0 0 {name=MZNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1660 2 0 {name=l102 sig_type=std_logic lab=avss}
T {MZNB 1/0.15: as MZNA} 705 1635 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l103 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 1690 0 0 {name=l104 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 680 1690 0 0 {name=l105 sig_type=std_logic lab=avss}
N 540 1430 540 1470 {}
N 540 1530 540 1580 {}
N 540 1580 540 1630 {}
N 540 1580 680 1580 {}
N 680 1580 680 1630 {}
N 500 1400 440 1400 {}
N 440 1400 440 1660 {}
N 440 1660 500 1660 {}
N 500 1500 470 1500 {}
N 470 1500 470 1720 {}
N 470 1720 640 1720 {}
N 640 1720 640 1660 {}
N -120 1700 300 1700 {}
N 300 1700 300 1660 {}
N 300 1660 440 1660 {}
C {devices/ipin.sym} -120 1700 0 0 {name=p11 lab=pd}
C {devices/lab_pin.sym} 470 1720 2 0 {name=l106 sig_type=std_logic lab=cal}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MZIP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1500 2 0 {name=l107 sig_type=std_logic lab=avdd}
T {MZIP 8/0.15: frz drives the DAC rail header gate (160 um, about 250 fF) within 0.2 ns} 945 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1660 0 0 {name=MZIN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1660 2 0 {name=l108 sig_type=std_logic lab=avss}
T {MZIN 3/0.15: as MZIP} 945 1635 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l109 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l110 sig_type=std_logic lab=avss}
N 920 1530 920 1580 {}
N 920 1580 920 1630 {}
N 880 1500 880 1580 {}
N 880 1580 880 1660 {}
N 680 1580 800 1580 {}
N 800 1580 880 1580 {}
N 920 1580 1100 1580 {}
C {devices/opin.sym} 1100 1580 0 0 {name=p12 lab=frz}
C {devices/iopin.sym} -400 -200 0 0 {name=p13 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p14 lab=avss}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=en}
