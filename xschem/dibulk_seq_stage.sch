v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_seq_stage: one stage of the asynchronous chain, drawn once and placed six times.} -200 -600 0 0 0.3 0.3 {}
T {valid = outp OR outn, sensed by skewed inverters (threshold 0.8 to 1.0 V over the corners, above the 0.71 to 0.77 V plateau both outputs share before a decision),} -200 -570 0 0 0.3 0.3 {}
T {sets the fired flag; the flag is cleared by clr (track). firedb = NOT fired, slow to fall. The comparator clock clkc = NAND(start, firedb) is} -200 -540 0 0 0.3 0.3 {}
T {an always-on gate (avdd): low from start until the flag is set, high in track and power-down (start low). start is the previous group's} -200 -510 0 0 0.3 0.3 {}
T {replica node (stage 5: the phase generator's cvs). Gated devices sit on vg (the sequencer rail behind its header); every stack on the chain path is two high.} -200 -480 0 0 0.3 0.3 {}
T {fp: a second flag, set only when outp won (from the same sensing as fired), held until clr; it drives dn off and (through fpb) up on at once, so the DAC driver need not} -200 -450 0 0 0.3 0.3 {}
T {wait for the SR latch (q rises through three series PMOS) before the driver edge.} -200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSPP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l0 sig_type=std_logic lab=vg}
T {MSPP 4/0.15: skewed high with MSPN: threshold 0.80 V at ss_cold and 1.04 V at ff_hot; wider for a faster opb} 45 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MSPN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 2 0 {name=l1 sig_type=std_logic lab=avss}
T {MSPN 0.84/0.15: weak pull-down keeps the threshold up; scaled with MSPP for the set load (MFP1, MPP)} 45 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l3 sig_type=std_logic lab=avss}
N 20 -170 20 -120 {lab=opb}
N 20 -120 20 -70 {}
N -20 -200 -20 -120 {}
N -20 -120 -20 -40 {}
N -160 -120 -20 -120 {}
C {devices/ipin.sym} -160 -120 0 0 {name=p0 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSNP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 2 0 {name=l4 sig_type=std_logic lab=vg}
T {MSNP 4/0.15: as MSPP, for outn} 45 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MSNN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 2 0 {name=l5 sig_type=std_logic lab=avss}
T {MSNN 0.84/0.15: as MSPN} 45 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 390 0 0 {name=l7 sig_type=std_logic lab=avss}
N 20 230 20 280 {lab=onb}
N 20 280 20 330 {}
N -20 200 -20 280 {}
N -20 280 -20 360 {}
N -160 280 -20 280 {}
C {devices/ipin.sym} -160 280 0 0 {name=p1 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MFP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l8 sig_type=std_logic lab=vg}
T {MFP1 4/0.15: sets fired into its gate load (firedb inverter, cm and driver edge, about 15 fF) against the keeper} 345 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=MFP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 2 0 {name=l9 sig_type=std_logic lab=vg}
T {MFP2 4/0.15: as MFP1, for outn} 345 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l10 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 90 0 0 {name=l11 sig_type=std_logic lab=vg}
N 20 -120 200 -120 {}
N 200 -120 280 -120 {}
N 200 -120 200 -300 {}
N 200 -300 280 -300 {}
N 20 280 150 280 {}
N 150 280 150 120 {}
N 150 120 280 120 {}
N 320 -90 400 -90 {}
N 400 -90 400 15 {lab=fired}
N 400 15 400 150 {}
N 320 150 400 150 {}
N 400 150 400 270 {}
N 400 270 400 420 {}
N 400 420 400 640 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MFN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 300 2 0 {name=l12 sig_type=std_logic lab=avss}
T {MFN 0.84/0.15: clears fired in track} 545 275 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 330 0 0 {name=l13 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 300 2 0 {name=l14 sig_type=std_logic lab=clr}
N 400 270 520 270 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MFK W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 2 0 {name=l15 sig_type=std_logic lab=avss}
T {MFK 0.42/0.5: weak keeper: holds fired low on the outputs' shared plateau
until fired itself rises and firedb falls} 545 425 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 480 0 0 {name=l16 sig_type=std_logic lab=avss}
N 400 420 520 420 {}
C {devices/opin.sym} 400 640 0 0 {name=p4 lab=fired}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -60 2 0 {name=l17 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l18 sig_type=std_logic lab=vg}
T {MBP 1/0.15: firedb = NOT fired} 745 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 90 0 0 {name=MBN W=0.42 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 90 2 0 {name=l19 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 120 0 0 {name=l20 sig_type=std_logic lab=avss}
T {MBN 0.42/0.8: slow on purpose: the comparator resets
only after its SR latch holds the decision} 745 65 0 0 0.2 0.2 {}
N 400 15 650 15 {}
N 650 -60 650 15 {}
N 650 15 650 90 {}
N 650 -60 680 -60 {}
N 650 90 680 90 {}
N 720 -30 720 20 {lab=firedb}
N 720 20 720 60 {}
N 720 20 880 20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -240 0 0 {name=MPK W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -240 2 0 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l22 sig_type=std_logic lab=avss}
T {MPK 0.42/0.5: keeper as MFK: holds fp low on the outputs' shared plateau} 1005 -255 0 0 0.2 0.2 {}
N 880 20 880 -240 {}
N 880 -240 940 -240 {}
N 880 20 1000 20 {}
N 1000 -150 1000 20 {}
N 1000 20 1000 150 {}
N 1000 150 1000 600 {}
N 1000 600 460 600 {}
N 460 600 460 450 {}
N 460 450 480 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPP W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l23 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 -300 2 0 {name=l24 sig_type=std_logic lab=vg}
T {MPP 2.2/0.15: sets fp (outp won) beside fired, into the dn driver and the driver's fpb inverter (up); fp must rise with fired} 345 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MPN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l25 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 520 -240 2 0 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l27 sig_type=std_logic lab=avss}
T {MPN 0.42/0.15: clears fp in track, as MFN} 545 -225 0 0 0.2 0.2 {}
N 320 -270 520 -270 {lab=fp}
N 520 -270 980 -270 {}
N 980 -270 1550 -270 {}
C {devices/opin.sym} 1550 -270 0 0 {name=p5 lab=fp}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 0 {name=MKP2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -150 2 0 {name=l28 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1270 -180 0 0 {name=l29 sig_type=std_logic lab=avdd}
T {MKP2 3/0.15: resets the comparator once fired: its clk load about 15 fF plus 6 fF of route} 1180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MKP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l30 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l31 sig_type=std_logic lab=avdd}
T {MKP1 3/0.15: always on: clkc high in track and power-down, where start is low} 1445 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=MKN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 2 0 {name=l32 sig_type=std_logic lab=avss}
T {MKN1 4/0.15: start: clkc falls as start, the previous group's replica, crosses the gate's threshold} 1445 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MKN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 2 0 {name=l33 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l34 sig_type=std_logic lab=avss}
T {MKN2 4/0.15: this stage its own foot} 1445 125 0 0 0.2 0.2 {}
N 1000 -150 1230 -150 {}
N 1000 150 1380 150 {}
N 1270 -120 1270 -80 {}
N 1270 -80 1420 -80 {}
N 1420 -120 1420 -80 {}
N 1420 -80 1420 -30 {lab=clkc}
N 1420 -30 1420 20 {}
N 1420 80 1420 120 {lab=kx}
N 1420 -30 1550 -30 {}
C {devices/opin.sym} 1550 -30 0 0 {name=p3 lab=clkc}
C {devices/ipin.sym} 1300 20 0 0 {name=p2 lab=start}
N 1300 20 1350 20 {lab=start}
N 1350 -150 1350 20 {}
N 1350 20 1350 50 {}
N 1350 -150 1380 -150 {}
N 1350 50 1380 50 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vg}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=avss}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=clr}
