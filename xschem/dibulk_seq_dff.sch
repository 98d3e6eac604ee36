v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_seq_dff: one bit of the output register, a true single-phase flip-flop on clk_g rising (the end of a conversion).} -200 -420 0 0 0.3 0.3 {}
T {D = qb of the SR latch, so d = q. The first stage (qi = NOT qb while clk_g is low) also serves the DAC driver as the fast inverse of qb.} -200 -390 0 0 0.3 0.3 {}
T {d is held low in power-down by MRP (pd): a static level at the calibration engine inputs, never a node set by leakage.} -200 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MRA W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l0 sig_type=std_logic lab=vg}
T {MRA 1.2/0.15: first stage: qb low lifts qi (drives the dn gate too)} 45 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRB W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 2 0 {name=l1 sig_type=std_logic lab=vg}
T {MRB 1.2/0.15: transparent while clk_g is low} 45 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MRC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 160 2 0 {name=l2 sig_type=std_logic lab=avss}
T {MRC 0.42/0.15: qb high pulls qi low} 45 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 0 2 0 {name=l5 sig_type=std_logic lab=clk_g}
N 20 -70 20 -30 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 160 {}
N -60 160 -20 160 {}
N -160 160 -60 160 {}
C {devices/ipin.sym} -160 160 0 0 {name=p0 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MRD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l6 sig_type=std_logic lab=vg}
T {MRD 0.42/0.15: precharges ry while clk_g is low} 345 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MRE W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 60 2 0 {name=l7 sig_type=std_logic lab=avss}
T {MRE 0.84/0.15: evaluates qi when clk_g rises} 345 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MRF W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 160 2 0 {name=l8 sig_type=std_logic lab=avss}
T {MRF 0.84/0.15: clocked foot} 345 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 190 0 0 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 280 -100 2 0 {name=l11 sig_type=std_logic lab=clk_g}
C {devices/lab_pin.sym} 280 160 2 0 {name=l12 sig_type=std_logic lab=clk_g}
N 320 -70 320 -30 {}
N 320 -30 320 30 {}
N 320 90 320 130 {}
N 20 80 150 80 {}
N 150 80 150 60 {}
N 150 60 280 60 {}
N 150 80 150 400 {}
C {devices/opin.sym} 150 400 0 0 {name=p1 lab=qi}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MRG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l13 sig_type=std_logic lab=vg}
T {MRG 1/0.15: d rise into 5 fF of route and the engine input} 645 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MRH W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 60 2 0 {name=l14 sig_type=std_logic lab=avss}
T {MRH 0.84/0.15: clocked: d holds while clk_g is low} 645 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MRI W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 160 2 0 {name=l15 sig_type=std_logic lab=avss}
T {MRI 0.84/0.15: d fall} 645 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l16 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 620 190 0 0 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 580 60 2 0 {name=l18 sig_type=std_logic lab=clk_g}
N 620 -70 620 -30 {}
N 620 -30 620 30 {}
N 620 90 620 130 {}
N 320 -30 450 -30 {}
N 450 -100 450 -30 {}
N 450 -30 450 160 {}
N 450 -100 580 -100 {}
N 450 160 580 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 60 2 0 {name=l19 sig_type=std_logic lab=avss}
T {MRP 0.42/0.15: holds d low in power-down (always-on gate, pd)} 845 35 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 90 0 0 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 780 60 2 0 {name=l21 sig_type=std_logic lab=pd}
N 620 -30 820 -30 {}
N 820 -30 820 30 {}
N 820 -30 950 -30 {}
C {devices/opin.sym} 950 -30 0 0 {name=p2 lab=d}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=avss}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} -400 -180 0 0 {name=p6 lab=clk_g}
