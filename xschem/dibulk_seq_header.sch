v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_seq_header: a rail of the sequencer behind a high-Vt PMOS header, opened by off (pd for the logic rail vg,} -200 -420 0 0 0.3 0.3 {}
T {frz for the DAC drivers rail vdac), and clamped to avss while off, so every node behind it sits at 0 V, not at a level set by leakage.} -200 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MH W=160 L=0.15 nf=16 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 0 2 0 {name=l0 sig_type=std_logic lab=avdd}
T {MH 160/0.15: hvt: about 10 nA off at ff 85 C; 20 ohm on, so the rail droops under 0.1 V at a cm edge} 45 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MHC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 160 2 0 {name=l1 sig_type=std_logic lab=avss}
T {MHC 0.42/0.15: clamps the rail to avss while off} 45 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l3 sig_type=std_logic lab=avss}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 20 80 200 80 {}
C {devices/opin.sym} 200 80 0 0 {name=p0 lab=rail}
N -20 0 -20 80 {}
N -20 80 -20 160 {}
N -120 80 -20 80 {}
C {devices/ipin.sym} -120 80 0 0 {name=p1 lab=off}
C {devices/iopin.sym} -400 -200 0 0 {name=p2 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=avss}
