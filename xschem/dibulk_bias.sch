v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_bias: the bias and power-down network. There is no amplifier and no self-biased reference: the only bias is the trim string's ratio of avdd.} -600 -400 0 0 0.3 0.3 {}
T {pd (active high) opens the string's switch (en_str low) and stops clk at its first gate: a NAND whose pd leg leaves no path while clk toggles.} -600 -440 0 0 0.3 0.3 {}
T {clk_g follows clk (high = track) while pd is low and is held low in power-down; en_str = NOT pd.} -600 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -600 30 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} -600 90 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=clk_g}
C {devices/opin.sym} -600 150 0 0 {name=p5 lab=en_str}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l0 lab=en_str}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l2 lab=avdd}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l3 lab=avdd}
T {pd inverter pull-up: 1 um drives the string switch and the sequencer's enable, about 30 fF} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1 W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 -30.0 0 0 {name=l4 lab=en_str}
C {devices/lab_pin.sym} 680.0 0.0 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 720.0 30.0 0 0 {name=l6 lab=avss}
C {devices/lab_pin.sym} 720.0 0.0 0 0 {name=l7 lab=avss}
T {pd inverter pull-down} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 30.0 0 0 {name=l8 lab=clk_gb}
C {devices/lab_pin.sym} 1380.0 0.0 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 1420.0 -30.0 0 0 {name=l10 lab=avdd}
C {devices/lab_pin.sym} 1420.0 0.0 0 0 {name=l11 lab=avdd}
T {NAND clk leg pull-up: 2 um for a 50 ps edge into the buffer} 1460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP3 W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 30.0 0 0 {name=l12 lab=clk_gb}
C {devices/lab_pin.sym} 2080.0 0.0 0 0 {name=l13 lab=en_str}
C {devices/lab_pin.sym} 2120.0 -30.0 0 0 {name=l14 lab=avdd}
C {devices/lab_pin.sym} 2120.0 0.0 0 0 {name=l15 lab=avdd}
T {NAND enable leg: holds clk_gb high in power-down} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 170.0 0 0 {name=l16 lab=clk_gb}
C {devices/lab_pin.sym} -20.0 200.0 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 20.0 230.0 0 0 {name=l18 lab=nx}
C {devices/lab_pin.sym} 20.0 200.0 0 0 {name=l19 lab=avss}
T {NAND clk leg, top of the stack: clk toggles only this gate, so in power-down it leaves no path} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN3 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 170.0 0 0 {name=l20 lab=nx}
C {devices/lab_pin.sym} 680.0 200.0 0 0 {name=l21 lab=en_str}
C {devices/lab_pin.sym} 720.0 230.0 0 0 {name=l22 lab=avss}
C {devices/lab_pin.sym} 720.0 200.0 0 0 {name=l23 lab=avss}
T {NAND enable leg, bottom of the stack: off in power-down} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP4 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 230.0 0 0 {name=l24 lab=clk_g}
C {devices/lab_pin.sym} 1380.0 200.0 0 0 {name=l25 lab=clk_gb}
C {devices/lab_pin.sym} 1420.0 170.0 0 0 {name=l26 lab=avdd}
C {devices/lab_pin.sym} 1420.0 200.0 0 0 {name=l27 lab=avdd}
T {clock buffer: 4 um drives the sequencer's phase logic, about 50 fF, with 50 ps edges} 1460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MN4 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 170.0 0 0 {name=l28 lab=clk_g}
C {devices/lab_pin.sym} 2080.0 200.0 0 0 {name=l29 lab=clk_gb}
C {devices/lab_pin.sym} 2120.0 230.0 0 0 {name=l30 lab=avss}
C {devices/lab_pin.sym} 2120.0 200.0 0 0 {name=l31 lab=avss}
T {clock buffer pull-down} 2160 170 0 0 0.2 0.2 {}
