v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -720 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -700 -690 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -120 -300 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 600 -300 0 1 {name=p3 lab=inn}
C {devices/iopin.sym} -700 -660 0 0 {name=p4 lab=wl}
C {devices/iopin.sym} -700 -630 0 0 {name=p5 lab=wr}
C {devices/ipin.sym} -700 -600 0 0 {name=p6 lab=clk}
C {devices/opin.sym} 720 -110 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -220 -130 0 1 {name=p8 lab=outn}
C {devices/ipin.sym} -700 -570 0 0 {name=p9 lab=clr}
C {devices/opin.sym} 1000 200 0 0 {name=p10 lab=q}
C {devices/opin.sym} 1300 200 0 0 {name=p11 lab=qb}
C {devices/lab_pin.sym} -640 -720 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -640 -690 0 1 {name=l13 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -640 -660 0 1 {name=l14 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -640 -630 0 1 {name=l15 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} -640 -600 0 1 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -640 -570 0 1 {name=l17 sig_type=std_logic lab=clr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MTA W=1.5 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
T {MTA 1.5/0.5 lvt: the limited tail (about 50 uA: lvt at Vsg = avdd is flat over corners)} -300 -680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MTB W=3 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MTB 3/0.15: full current for regeneration (wider couples gb into the tail at reset)} 60 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -480 0 0 {name=MRT W=0.84 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MRT 0.84: tail to avss in reset (pair off, no residue)} -520 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MPU W=1 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
T {MPU 1/0.35 lvt: gb high while the tail is over one lvt |Vth| below avdd} 640 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -460 0 0 {name=MPD W=0.42 L=4 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MPD 0.42/4: weak pull-down of gb, source on clk (off in reset); long, so gb rises slowly at reset and MTB holds the tail while MRT takes over} 640 -500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l28 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l29 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -600 0 1 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l31 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l32 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -180 -450 0 0 {name=l33 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -220 -480 0 1 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l36 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -460 0 0 {name=l39 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l40 sig_type=std_logic lab=avdd}
T {tail} 260 -535 0 0 0.15 0.15 {}
T {gb} 690 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -380 0 0 {name=M1A W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -380 0 0 {name=M1B W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -380 0 1 {name=M2B W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -380 0 1 {name=M2A W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
T {M1A, M1B (inp, well wl) and M2A, M2B (inn, well wr): 2/0.5 lvt each, two halves a side for the ABBA layout.} -560 -420 0 0 0.15 0.15 {}
T {lvt: overdrive at 0.6 V and ss_cold. L 0.5: more body effect than 0.35 (gmb/gm 0.15-0.17 against 0.12-0.14} -560 -402 0 0 0.15 0.15 {}
T {in moderate inversion). 2 x 2/0.5: matching; about 15 fF of input capacitance while deciding (budget 10: open).} -560 -384 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l50 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l51 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l52 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 460 -380 0 1 {name=l53 sig_type=std_logic lab=wr}
T {xn} 110 -345 0 0 0.15 0.15 {}
T {xp} 390 -345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=M3 W=4 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 1 {name=M4 W=4 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -60 0 0 {name=M5 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 1 {name=M6 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
T {M3, M4 4/0.35 lvt: latch PMOS, sources on xn, xp (0.3-1 V below their well: lvt); 4 um keeps xn low so the pair integrates longer} -560 -250 0 0 0.15 0.15 {}
T {and charges the outputs fast enough at ss_cold. M5, M6 2/0.15 lvt: latch NMOS, lvt so regeneration starts low at ss_cold.} -560 -232 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l62 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l64 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l65 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l66 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l67 sig_type=std_logic lab=avss}
T {outn} 105 -150 0 0 0.15 0.15 {}
T {outp} 330 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MR1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MR2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=MR3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=MR4 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {MR1-MR4 0.42/0.15: reset outp, outn, xn, xp to avss (10 fF in 0.1 ns)} -120 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 130 0 0 {name=l75 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l76 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 280 100 0 1 {name=l77 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 200 130 0 0 {name=l78 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 100 0 0 {name=l79 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 160 100 0 1 {name=l80 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -100 130 0 0 {name=l81 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -100 100 0 0 {name=l82 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -140 100 0 1 {name=l83 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 130 0 0 {name=l84 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 600 100 0 0 {name=l85 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 560 100 0 1 {name=l86 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MLP1 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MLN1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -150 0 1 {name=MLP2 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -40 0 1 {name=MLN2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
T {SR latch: two 0.42/0.15 inverters, set (MS) and reset (MRQ) by 1.5/0.15 NMOS from outp and outn, cleared by MC 0.42 (clr).} 820 -300 0 0 0.15 0.15 {}
T {7 devices against 10 for the NOR pair. 1.5 um: q settles 0.45 ns after the decision at ss_cold (0.84 um: over 0.6 ns); 2 um} 820 -282 0 0 0.15 0.15 {}
T {loads outp and outn unequally (MS drain high, MRQ drain low) and flipped a -0.5 mV decision at ff_hot. The 0.7-0.8 V plateau} 820 -264 0 0 0.15 0.15 {}
T {of outp and outn before a decision does not flip the latch.} 820 -246 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l95 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l96 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1140 -180 0 1 {name=l97 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l98 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l99 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l100 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l101 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l102 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MRQ W=1.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MC W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MS W=1.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l106 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l107 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l108 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l109 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l110 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l111 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l112 sig_type=std_logic lab=clr}
C {devices/capa.sym} 760 -60 0 0 {name=CWOP value=5f m=1}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l114 sig_type=std_logic lab=avss}
C {devices/capa.sym} -260 -60 0 0 {name=CWON value=5f m=1}
C {devices/lab_pin.sym} -260 -30 0 0 {name=l116 sig_type=std_logic lab=avss}
C {devices/capa.sym} -600 300 0 0 {name=CWL value=4f m=1}
C {devices/lab_pin.sym} -600 330 0 0 {name=l118 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -600 270 0 0 {name=l119 sig_type=std_logic lab=wl}
C {devices/capa.sym} -500 300 0 0 {name=CWR value=4f m=1}
C {devices/lab_pin.sym} -500 330 0 0 {name=l121 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -500 270 0 0 {name=l122 sig_type=std_logic lab=wr}
T {CWOP, CWON 5 fF: estimated route of outp, outn to the sequencer; CWL, CWR 4 fF: each pair side n-well to substrate.} -560 380 0 0 0.15 0.15 {}
T {All removed once the bank is drawn and extracted.} -560 398 0 0 0.15 0.15 {}
T {dibulk_comparator: PMOS-input StrongARM whose tail is limited while the pair integrates, with an SR latch. clk high = reset, low = evaluate.} -700 -1000 0 0 0.16 0.16 {}
T {Reset: outp, outn, xn, xp and the tail at avss; the pair is off (sources 0.6 V below its gates) and draws nothing; gb high, MTB off.} -700 -980 0 0 0.16 0.16 {}
T {Why the limit: with a 4/0.15 switch tail the pair sources sat at avdd and the lvt pair decided at 0.8-1.05 V of overdrive: gm/Id 2-3 /V,} -700 -960 0 0 0.16 0.16 {}
T {gmb/gm 0.06-0.13, integration gain gm/(Id/2) x Vtrig (Vtrig, the rise of xn to |Vth| of M3, about 0.4 V) about 1: the threshold moved} -700 -940 0 0 0.16 0.16 {}
T {0.08-0.14 mV per mV of well and the latch set the offset. MTA (about 50 uA, within 20% over corners) holds the pair sources at about} -700 -920 0 0 0.16 0.16 {}
T {1.35-1.45 V at tt: gm/Id about 5 /V, gmb/gm about 0.15 (device); dtheta/dVwell 0.13-0.14 at tt, 0.11-0.12 at ff_hot, 0.16 at ss_cold.} -700 -900 0 0 0.16 0.16 {}
T {MTB restores full current when the tail comes within one lvt threshold of avdd (MPU lets go, MPD pulls gb down): at ff_hot and tt that} -700 -880 0 0 0.16 0.16 {}
T {is when xn, xp reach the tail (integration done); at ss_cold, where the pair needs a 1.25 V tail, almost at once, so ss_cold runs at} -700 -860 0 0 0.16 0.16 {}
T {full current. Cost: the limited start from avss and the later boost: about 0.4 ns a decision at ss_cold (1.16 ns at 3.5 mV, the worst} -700 -840 0 0 0.16 0.16 {}
T {path 6.4 ns) against the 4/0.15 switch tail (0.79 ns, 4.2 ns): over the 4.3 ns that a conversion allows there (open).} -700 -820 0 0 0.16 0.16 {}
T {Tail overshoot at the reset edge: 19-24 mV above avdd on the comparator bench (44 mV with the switch tail), not removed.} -700 -800 0 0 0.16 0.16 {}
C {devices/lab_wire.sym} 240 -480 0 0 {name=l136 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 650 -530 0 0 {name=l137 sig_type=std_logic lab=gb}
C {devices/lab_wire.sym} 160 -330 0 0 {name=l138 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 320 -330 0 0 {name=l139 sig_type=std_logic lab=xp}
N -700 -720 -640 -720 {}
N -700 -690 -640 -690 {}
N -700 -660 -640 -660 {}
N -700 -630 -640 -630 {}
N -700 -600 -640 -600 {}
N -700 -570 -640 -570 {}
N 20 -570 20 -520 {}
N 220 -570 220 -520 {}
N -180 -510 -180 -520 {}
N -180 -520 20 -520 {}
N 20 -520 220 -520 {}
N 220 -520 240 -520 {}
N 240 -520 540 -520 {}
N 540 -520 540 -600 {}
N 540 -600 580 -600 {}
N 240 -520 240 -440 {}
N 620 -570 620 -530 {}
N 620 -530 620 -490 {}
N 620 -530 680 -530 {}
N 680 -530 680 -670 {}
N 680 -670 160 -670 {}
N 160 -670 160 -600 {}
N 160 -600 180 -600 {}
N 20 -410 20 -440 {}
N 180 -410 180 -440 {}
N 300 -410 300 -440 {}
N 460 -410 460 -440 {}
N 20 -440 180 -440 {}
N 180 -440 240 -440 {}
N 240 -440 300 -440 {}
N 300 -440 460 -440 {}
N -20 -380 -20 -300 {}
N 140 -380 140 -300 {}
N -120 -300 -20 -300 {}
N -20 -300 140 -300 {}
N 340 -380 340 -300 {}
N 500 -380 500 -300 {}
N 340 -300 500 -300 {}
N 500 -300 600 -300 {}
N 20 -350 20 -330 {}
N 180 -350 180 -330 {}
N -60 -330 20 -330 {}
N 20 -330 100 -330 {}
N 100 -330 180 -330 {}
N 300 -350 300 -330 {}
N 460 -350 460 -330 {}
N 300 -330 380 -330 {}
N 380 -330 460 -330 {}
N 460 -330 620 -330 {}
N 100 -330 100 -230 {}
N 380 -330 380 -230 {}
N 100 -170 100 -130 {}
N 100 -130 100 -90 {}
N 380 -170 380 -110 {}
N 380 -110 380 -90 {}
N 60 -200 40 -200 {}
N 40 -200 40 -110 {}
N 40 -110 40 -60 {}
N 40 -60 60 -60 {}
N 320 -110 380 -110 {}
N 420 -200 440 -200 {}
N 440 -200 440 -130 {}
N 440 -130 440 -60 {}
N 440 -60 420 -60 {}
N 100 -130 200 -130 {}
N 320 -110 320 70 {}
N 200 -130 200 70 {}
N -60 -330 -60 40 {}
N -60 40 -100 40 {}
N -100 40 -100 70 {}
N 620 -330 620 40 {}
N 620 40 600 40 {}
N 600 40 600 70 {}
N 920 -120 920 -95 {}
N 920 -95 920 -70 {}
N 1140 -120 1140 -95 {}
N 1140 -95 1140 -70 {}
N 880 -150 860 -150 {}
N 860 -150 860 -40 {}
N 860 -40 880 -40 {}
N 1180 -150 1200 -150 {}
N 1200 -150 1200 -40 {}
N 1200 -40 1180 -40 {}
N 920 -95 1000 -95 {}
N 1000 -95 1000 40 {}
N 1000 40 1200 40 {}
N 1200 40 1200 -40 {}
N 1140 -95 1060 -95 {}
N 1060 -95 1060 60 {}
N 1060 60 860 60 {}
N 860 60 860 -40 {}
N 1000 40 1000 200 {}
N 1060 60 1060 120 {}
N 1060 120 1300 120 {}
N 1300 120 1300 200 {}
N 1300 270 1300 200 {}
N 1000 200 1000 240 {}
N 1000 240 1000 270 {}
N 1000 240 1120 240 {}
N 1120 240 1120 270 {}
N 960 300 940 300 {}
N 940 300 940 420 {}
N 940 420 200 420 {}
N 1260 300 1240 300 {}
N 1240 300 1240 440 {}
N 1240 440 320 440 {}
N 200 -130 230 -130 {}
N 230 -130 440 -130 {}
N 230 -130 230 420 {}
N 230 420 200 420 {}
N 40 -110 290 -110 {}
N 290 -110 320 -110 {}
N 290 -110 290 440 {}
N 290 440 320 440 {}
N 380 -110 760 -110 {}
N 760 -110 760 -90 {}
N -260 -130 -220 -130 {}
N -220 -130 100 -130 {}
N -260 -130 -260 -90 {}
