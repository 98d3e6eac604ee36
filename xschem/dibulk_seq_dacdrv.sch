v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_seq_dacdrv: the DAC driver of one group (both CDAC sides) and the start of the next stage.} -200 -420 0 0 0.3 0.3 {}
T {When the stage fires, cm falls (the group leaves vcm), fdb falls (the driver edge) and up or dn rises (up from fpb = NOT fp, dn from NOT fp;} -200 -390 0 0 0.3 0.3 {}
T {fp is the stage flag set only when outp won, with fired, so neither waits for the SR latch). up and dn sit on vdac, which frz (pd OR cal) cuts.} -200 -360 0 0 0.3 0.3 {}
T {The same fdb edge charges the replica node rep from vg into the group's replica MIM (at the SPICE level); the next comparator starts when rep} -200 -330 0 0 0.3 0.3 {}
T {crosses its clock gate's threshold: the start follows the group's own driver edge, after its step has settled at every corner. In calibration (cal = 1)} -200 -300 0 0 0.3 0.3 {}
T {MCAL pulls fdb low at the conversion start, and MRP with MRC1 and MRC2 charge rep at once: every comparator starts together. Gated devices on vg.} -200 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MCP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 2 0 {name=l0 sig_type=std_logic lab=vg}
T {MCP1 4/0.15: cal holds cm high} 345 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -50 0 0 {name=MCP2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -50 2 0 {name=l1 sig_type=std_logic lab=vg}
T {MCP2 6/0.15: cm rises at conversion start into two CDACs' vcm switches: the first comparator waits for it} 495 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 50 0 0 {name=MCP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 50 2 0 {name=l2 sig_type=std_logic lab=vg}
T {MCP3 4/0.15: fired releases cm; on the output side, so that cm falls ahead of up and dn} 495 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MCN1 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 200 2 0 {name=l3 sig_type=std_logic lab=avss}
T {MCN1 3.5/0.15: calb: cal holds cm high} 495 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MCN2 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 300 2 0 {name=l4 sig_type=std_logic lab=avss}
T {MCN2 3.5/0.15: cmallb: cm low in track} 495 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCN3 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 300 2 0 {name=l5 sig_type=std_logic lab=avss}
T {MCN3 3.5/0.15: fired: cm falls in about 40 ps} 645 275 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 470 -80 0 0 {name=l7 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 470 330 0 0 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 330 0 0 {name=l9 sig_type=std_logic lab=avss}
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
C {devices/lab_pin.sym} 280 200 2 0 {name=l10 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 390 300 2 0 {name=l11 sig_type=std_logic lab=cmallb}
N 470 120 700 120 {}
N 700 120 700 600 {}
C {devices/opin.sym} 700 600 0 0 {name=p0 lab=cm}
N -200 360 410 360 {}
C {devices/ipin.sym} -200 360 0 0 {name=p1 lab=fired}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MDPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 0 2 0 {name=l12 sig_type=std_logic lab=vg}
T {MDPA 0.84/0.15: small: fdb's rise at track start comes from MDPB; only light load on fired} 945 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MDPB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l13 sig_type=std_logic lab=vg}
T {MDPB 3/0.15: fdb rises at track start into the up, dn and replica gates} 1065 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=MDNA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 160 2 0 {name=l14 sig_type=std_logic lab=avss}
T {MDNA 4/0.15: driver edge: fdb falls one gate after fired;
4 um: fdb also carries MCAL's drain} 1065 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=MDNB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 260 2 0 {name=l15 sig_type=std_logic lab=avss}
T {MDNB 4/0.15: foot of MDNA and MCAL} 1065 235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l16 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l18 sig_type=std_logic lab=avss}
N 920 30 920 80 {}
N 920 80 1040 80 {}
N 1040 30 1040 80 {}
N 1040 80 1040 130 {}
N 1040 190 1040 210 {}
N 1040 210 1040 230 {}
N 880 0 880 160 {}
N 880 160 1000 160 {}
N 1000 0 960 0 {}
N 960 0 960 260 {}
N 960 260 1000 260 {}
N -200 360 -200 500 {}
N -200 500 850 500 {}
N 850 500 850 160 {}
N 850 160 880 160 {}
C {devices/lab_pin.sym} 960 260 2 0 {name=l19 sig_type=std_logic lab=cmall}
N 1040 80 1150 80 {}
N 1150 80 1250 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -200 0 0 {name=MUPA W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -200 2 0 {name=l20 sig_type=std_logic lab=vdac}
T {MUPA 8/0.15: fpb: up rise into the group switch and local inverter, about 40 fF (2-stack)} 1565 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -100 0 0 {name=MUPB W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -100 2 0 {name=l21 sig_type=std_logic lab=vdac}
T {MUPB 8/0.15: as MUPA} 1565 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 60 0 0 {name=MUNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 60 2 0 {name=l22 sig_type=std_logic lab=avss}
T {MUNA 2/0.15: fpb: holds up low unless outp won} 1565 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 60 0 0 {name=MUNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 60 2 0 {name=l23 sig_type=std_logic lab=avss}
T {MUNB 2/0.15: as MUNA} 1705 35 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 -230 0 0 {name=l24 sig_type=std_logic lab=vdac}
C {devices/lab_pin.sym} 1540 90 0 0 {name=l25 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1680 90 0 0 {name=l26 sig_type=std_logic lab=avss}
N 1540 -170 1540 -130 {}
N 1540 -70 1540 -20 {}
N 1540 -20 1540 30 {}
N 1540 -20 1680 -20 {}
N 1680 -20 1680 30 {}
N 1500 -200 1440 -200 {}
N 1440 -200 1440 60 {}
N 1440 60 1500 60 {}
N 1500 -100 1470 -100 {}
N 1470 -100 1470 120 {}
N 1470 120 1640 120 {}
N 1640 120 1640 60 {}
N 1250 80 1250 220 {}
N 1250 220 1470 220 {}
N 1470 220 1470 120 {}
N 1300 60 1440 60 {}
N 1680 -20 1870 -20 {}
N 1870 -20 2000 -20 {}
C {devices/opin.sym} 2000 -20 0 0 {name=p3 lab=up}
T {up needs no pull-down: in power-down fpb is high (fp cleared, fpb on avdd), and in cal vdac is clamped to 0 V} 1700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 0 {name=MNPA W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 400 2 0 {name=l27 sig_type=std_logic lab=vdac}
T {MNPA 8/0.15: as MUPA, for dn} 1565 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 500 0 0 {name=MNPB W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 500 2 0 {name=l28 sig_type=std_logic lab=vdac}
T {MNPB 8/0.15: as MNPA} 1565 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 660 0 0 {name=MNNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 660 2 0 {name=l29 sig_type=std_logic lab=avss}
T {MNNA 2/0.15: dn falls at track start} 1565 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 660 0 0 {name=MNNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 660 2 0 {name=l30 sig_type=std_logic lab=avss}
T {MNNB 2/0.15: as MNNA} 1705 635 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 370 0 0 {name=l31 sig_type=std_logic lab=vdac}
C {devices/lab_pin.sym} 1540 690 0 0 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l33 sig_type=std_logic lab=avss}
N 1540 430 1540 470 {}
N 1540 530 1540 580 {}
N 1540 580 1540 630 {}
N 1540 580 1680 580 {}
N 1680 580 1680 630 {}
N 1500 400 1440 400 {}
N 1440 400 1440 660 {}
N 1440 660 1500 660 {}
N 1500 500 1470 500 {}
N 1470 500 1470 720 {}
N 1470 720 1640 720 {}
N 1640 720 1640 660 {}
N 1250 220 1250 720 {}
N 1250 720 1470 720 {}
C {devices/ipin.sym} 1300 660 0 0 {name=p4 lab=fp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MFBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l51 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 420 2 0 {name=l52 sig_type=std_logic lab=avdd}
T {MFBP 2/0.15: fpb = NOT fp, on avdd: high in power-down (fp cleared), so MUNA holds up low there} 1000 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=MFBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 540 2 0 {name=l53 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l54 sig_type=std_logic lab=avss}
T {MFBN 1/0.15: fpb falls one gate after fp, with fdb, so up does not wait for the SR latch} 1000 600 0 0 0.2 0.2 {}
N 1220 450 1220 480 {lab=fpb}
N 1220 480 1220 510 {}
N 1180 420 1180 540 {}
N 1180 540 1180 660 {}
N 1180 660 1300 660 {}
N 1300 660 1440 660 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 700 0 0 {name=MDD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 700 2 0 {name=l34 sig_type=std_logic lab=avss}
T {MDD 0.42/0.15: holds dn low when frz: in power-down fp and fdb are both low} 1895 675 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1870 730 0 0 {name=l35 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1830 700 2 0 {name=l36 sig_type=std_logic lab=frz}
N 1680 580 1870 580 {}
N 1870 580 1870 670 {}
N 1870 580 2000 580 {}
C {devices/opin.sym} 2000 580 0 0 {name=p5 lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MRP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1000 2 0 {name=l37 sig_type=std_logic lab=vg}
T {MRP 1/0.15: replica of the driver's edge: charges the
group's replica MIM (at the SPICE level) from vg; with the
MIM sized per group, rep crosses the next clock gate's
threshold just after the group's step has settled to
1/4 LSB, at every corner} 1345 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1160 0 0 {name=MRN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1160 2 0 {name=l38 sig_type=std_logic lab=avss}
T {MRN 0.84/0.15: empties the replica at track start, so a comparator still running is reset} 1345 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l39 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1320 1190 0 0 {name=l40 sig_type=std_logic lab=avss}
N 1150 80 1150 1080 {}
N 1150 1080 1280 1080 {}
N 1280 1000 1280 1080 {}
N 1280 1080 1280 1160 {}
N 1320 1030 1320 1080 {}
N 1320 1080 1320 1130 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 900 0 0 {name=MRC1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 900 2 0 {name=l41 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1870 870 0 0 {name=l42 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1830 900 0 0 {name=l43 sig_type=std_logic lab=calb}
T {MRC1 3/0.15: calibration: with MRC2 and MRP, charges rep at once
when MCAL pulls fdb low at the conversion start; 3 um: the six
comparators start within 0.13 ns of one another at tt (chain deck)} 1895 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 1000 0 0 {name=MRC2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 1000 2 0 {name=l44 sig_type=std_logic lab=vg}
T {MRC2 3/0.15: as MRC1, on fdb; in a conversion the node between the two
keeps vg from the last one and gives rep a head start when fdb falls;
the replica MIMs were sized with both devices on rep} 1895 975 0 0 0.2 0.2 {}
N 1870 930 1870 970 {lab=nrc}
N 1280 940 1280 1000 {}
N 1280 940 1810 940 {}
N 1810 940 1810 1000 {}
N 1810 1000 1830 1000 {}
N 1320 1080 1870 1080 {lab=rep}
N 1870 1030 1870 1080 {}
N 1870 1080 2000 1080 {}
C {devices/opin.sym} 2000 1080 0 0 {name=p6 lab=rep}
C {devices/iopin.sym} -600 -240 0 0 {name=p7 lab=avdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p8 lab=vg}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=vdac}
C {devices/iopin.sym} -600 -120 0 0 {name=p10 lab=avss}
C {devices/ipin.sym} -600 -80 0 0 {name=p11 lab=frz}
C {devices/ipin.sym} -600 -40 0 0 {name=p12 lab=cmall}
C {devices/ipin.sym} -600 0 0 0 {name=p13 lab=cmallb}
C {devices/ipin.sym} -600 40 0 0 {name=p14 lab=calb}
C {devices/ipin.sym} -600 80 0 0 {name=p15 lab=cal}
C {sky130_fd_pr/nfet_01v8.sym} 770 160 0 0 {name=MCAL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 160 0 0 {name=l45 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 790 160 2 0 {name=l46 sig_type=std_logic lab=avss}
T {MCAL 1/0.15: the calibration start: with cal, fdb falls
as soon as cmall rises, so rep rises and the next
comparator starts with this one; it outdrives MDPA
until fired rises} 560 390 0 0 0.2 0.2 {}
N 790 130 790 80 {}
N 790 80 920 80 {}
N 790 190 790 210 {}
N 790 210 1040 210 {}
N 1220 480 1300 480 {lab=fpb}
N 1300 480 1300 60 {lab=fpb}
