v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_cdac: one side's binary MIM array with Vcm-based switching. 32 units cap_mim_m3_1 2 x 2 um (about 8 fF), each its own instance: 16 on bp5, 8 on bp4, 4 on bp3, 2 on bp2, 1 on bp1, 1 dummy on bp0; every top plate (c0) on top.} -600 -400 0 0 0.3 0.3 {}
T {While converting every bottom plate sits on vcm (cm_k high). up_j high moves group bp(j+1) to vrefa, dn_j to vrefb. P side: vrefa = vrefp, vrefb = vrefn; N side the reverse.} -600 -440 0 0 0.3 0.3 {}
T {The reference switches are transmission gates of lvt devices; the PMOS body is vnw (vrefp in the lane) so the switch to 0.9 V keeps overdrive at ss_cold. The complements upb/dnb come from local inverters.} -600 -480 0 0 0.3 0.3 {}
T {The kit's MIM model has no bottom-plate capacitance: CPk are estimates (about 12% of each group) until layout.} -600 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -600 30 0 0 {name=p1 lab=avss}
C {devices/iopin.sym} -600 60 0 0 {name=p2 lab=top}
C {devices/iopin.sym} -600 90 0 0 {name=p3 lab=bp5}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=bp4}
C {devices/iopin.sym} -600 150 0 0 {name=p5 lab=bp3}
C {devices/iopin.sym} -600 180 0 0 {name=p6 lab=bp2}
C {devices/iopin.sym} -600 210 0 0 {name=p7 lab=bp1}
C {devices/iopin.sym} -600 240 0 0 {name=p8 lab=bp0}
C {devices/iopin.sym} -600 270 0 0 {name=p9 lab=vrefa}
C {devices/iopin.sym} -600 300 0 0 {name=p10 lab=vrefb}
C {devices/iopin.sym} -600 330 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -600 360 0 0 {name=p12 lab=vnw}
C {devices/ipin.sym} -600 390 0 0 {name=p13 lab=up4}
C {devices/ipin.sym} -600 420 0 0 {name=p14 lab=up3}
C {devices/ipin.sym} -600 450 0 0 {name=p15 lab=up2}
C {devices/ipin.sym} -600 480 0 0 {name=p16 lab=up1}
C {devices/ipin.sym} -600 510 0 0 {name=p17 lab=up0}
C {devices/ipin.sym} -600 540 0 0 {name=p18 lab=dn4}
C {devices/ipin.sym} -600 570 0 0 {name=p19 lab=dn3}
C {devices/ipin.sym} -600 600 0 0 {name=p20 lab=dn2}
C {devices/ipin.sym} -600 630 0 0 {name=p21 lab=dn1}
C {devices/ipin.sym} -600 660 0 0 {name=p22 lab=dn0}
C {devices/ipin.sym} -600 690 0 0 {name=p23 lab=cm5}
C {devices/ipin.sym} -600 720 0 0 {name=p24 lab=cm4}
C {devices/ipin.sym} -600 750 0 0 {name=p25 lab=cm3}
C {devices/ipin.sym} -600 780 0 0 {name=p26 lab=cm2}
C {devices/ipin.sym} -600 810 0 0 {name=p27 lab=cm1}
C {devices/ipin.sym} -600 840 0 0 {name=p28 lab=cm0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CU5_0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 -30.0 0 0 {name=l0 lab=top}
C {devices/lab_pin.sym} 0.0 30.0 0 0 {name=l1 lab=bp5}
T {unit 0 of the 16-unit group bp5: 2 x 2 um, about 8 fF; kT/C and matching are far inside 6 bits; own instance for its own mismatch draw} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CU5_1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 -30.0 0 0 {name=l2 lab=top}
C {devices/lab_pin.sym} 700.0 30.0 0 0 {name=l3 lab=bp5}
T {unit 1 of group bp5 (own instance)} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CU5_2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 -30.0 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 1400.0 30.0 0 0 {name=l5 lab=bp5}
T {unit 2 of group bp5 (own instance)} 1460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CU5_3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 -30.0 0 0 {name=l6 lab=top}
C {devices/lab_pin.sym} 2100.0 30.0 0 0 {name=l7 lab=bp5}
T {unit 3 of group bp5 (own instance)} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CU5_4 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 170.0 0 0 {name=l8 lab=top}
C {devices/lab_pin.sym} 0.0 230.0 0 0 {name=l9 lab=bp5}
T {unit 4 of group bp5 (own instance)} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CU5_5 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 170.0 0 0 {name=l10 lab=top}
C {devices/lab_pin.sym} 700.0 230.0 0 0 {name=l11 lab=bp5}
T {unit 5 of group bp5 (own instance)} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CU5_6 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 170.0 0 0 {name=l12 lab=top}
C {devices/lab_pin.sym} 1400.0 230.0 0 0 {name=l13 lab=bp5}
T {unit 6 of group bp5 (own instance)} 1460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CU5_7 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 170.0 0 0 {name=l14 lab=top}
C {devices/lab_pin.sym} 2100.0 230.0 0 0 {name=l15 lab=bp5}
T {unit 7 of group bp5 (own instance)} 2160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CU5_8 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 370.0 0 0 {name=l16 lab=top}
C {devices/lab_pin.sym} 0.0 430.0 0 0 {name=l17 lab=bp5}
T {unit 8 of group bp5 (own instance)} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CU5_9 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 370.0 0 0 {name=l18 lab=top}
C {devices/lab_pin.sym} 700.0 430.0 0 0 {name=l19 lab=bp5}
T {unit 9 of group bp5 (own instance)} 760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CU5_10 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 370.0 0 0 {name=l20 lab=top}
C {devices/lab_pin.sym} 1400.0 430.0 0 0 {name=l21 lab=bp5}
T {unit 10 of group bp5 (own instance)} 1460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 0 0 {name=CU5_11 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 370.0 0 0 {name=l22 lab=top}
C {devices/lab_pin.sym} 2100.0 430.0 0 0 {name=l23 lab=bp5}
T {unit 11 of group bp5 (own instance)} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CU5_12 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 570.0 0 0 {name=l24 lab=top}
C {devices/lab_pin.sym} 0.0 630.0 0 0 {name=l25 lab=bp5}
T {unit 12 of group bp5 (own instance)} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CU5_13 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 570.0 0 0 {name=l26 lab=top}
C {devices/lab_pin.sym} 700.0 630.0 0 0 {name=l27 lab=bp5}
T {unit 13 of group bp5 (own instance)} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CU5_14 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 570.0 0 0 {name=l28 lab=top}
C {devices/lab_pin.sym} 1400.0 630.0 0 0 {name=l29 lab=bp5}
T {unit 14 of group bp5 (own instance)} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CU5_15 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 570.0 0 0 {name=l30 lab=top}
C {devices/lab_pin.sym} 2100.0 630.0 0 0 {name=l31 lab=bp5}
T {unit 15 of group bp5 (own instance)} 2160 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CP5 value=16f}
C {devices/lab_pin.sym} 0.0 770.0 0 0 {name=l32 lab=bp5}
C {devices/lab_pin.sym} 0.0 830.0 0 0 {name=l33 lab=avss}
T {estimated load: bottom plate of the 16-unit group and its wiring to substrate, about 12% of 128 fF (until layout)} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CU4_0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 770.0 0 0 {name=l34 lab=top}
C {devices/lab_pin.sym} 700.0 830.0 0 0 {name=l35 lab=bp4}
T {unit 0 of the 8-unit group bp4: 2 x 2 um, about 8 fF; kT/C and matching are far inside 6 bits; own instance for its own mismatch draw} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CU4_1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 770.0 0 0 {name=l36 lab=top}
C {devices/lab_pin.sym} 1400.0 830.0 0 0 {name=l37 lab=bp4}
T {unit 1 of group bp4 (own instance)} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=CU4_2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 770.0 0 0 {name=l38 lab=top}
C {devices/lab_pin.sym} 2100.0 830.0 0 0 {name=l39 lab=bp4}
T {unit 2 of group bp4 (own instance)} 2160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CU4_3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 970.0 0 0 {name=l40 lab=top}
C {devices/lab_pin.sym} 0.0 1030.0 0 0 {name=l41 lab=bp4}
T {unit 3 of group bp4 (own instance)} 60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=CU4_4 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 970.0 0 0 {name=l42 lab=top}
C {devices/lab_pin.sym} 700.0 1030.0 0 0 {name=l43 lab=bp4}
T {unit 4 of group bp4 (own instance)} 760 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CU4_5 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 970.0 0 0 {name=l44 lab=top}
C {devices/lab_pin.sym} 1400.0 1030.0 0 0 {name=l45 lab=bp4}
T {unit 5 of group bp4 (own instance)} 1460 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CU4_6 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 970.0 0 0 {name=l46 lab=top}
C {devices/lab_pin.sym} 2100.0 1030.0 0 0 {name=l47 lab=bp4}
T {unit 6 of group bp4 (own instance)} 2160 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CU4_7 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 1170.0 0 0 {name=l48 lab=top}
C {devices/lab_pin.sym} 0.0 1230.0 0 0 {name=l49 lab=bp4}
T {unit 7 of group bp4 (own instance)} 60 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1200 0 0 {name=CP4 value=8f}
C {devices/lab_pin.sym} 700.0 1170.0 0 0 {name=l50 lab=bp4}
C {devices/lab_pin.sym} 700.0 1230.0 0 0 {name=l51 lab=avss}
T {estimated load: bottom plate of the 8-unit group and its wiring to substrate, about 12% of 64 fF (until layout)} 760 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=CU3_0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 1170.0 0 0 {name=l52 lab=top}
C {devices/lab_pin.sym} 1400.0 1230.0 0 0 {name=l53 lab=bp3}
T {unit 0 of the 4-unit group bp3: 2 x 2 um, about 8 fF; kT/C and matching are far inside 6 bits; own instance for its own mismatch draw} 1460 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=CU3_1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 1170.0 0 0 {name=l54 lab=top}
C {devices/lab_pin.sym} 2100.0 1230.0 0 0 {name=l55 lab=bp3}
T {unit 1 of group bp3 (own instance)} 2160 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CU3_2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 1370.0 0 0 {name=l56 lab=top}
C {devices/lab_pin.sym} 0.0 1430.0 0 0 {name=l57 lab=bp3}
T {unit 2 of group bp3 (own instance)} 60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1400 0 0 {name=CU3_3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700.0 1370.0 0 0 {name=l58 lab=top}
C {devices/lab_pin.sym} 700.0 1430.0 0 0 {name=l59 lab=bp3}
T {unit 3 of group bp3 (own instance)} 760 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1400 0 0 {name=CP3 value=4f}
C {devices/lab_pin.sym} 1400.0 1370.0 0 0 {name=l60 lab=bp3}
C {devices/lab_pin.sym} 1400.0 1430.0 0 0 {name=l61 lab=avss}
T {estimated load: bottom plate of the 4-unit group and its wiring to substrate, about 12% of 32 fF (until layout)} 1460 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1400 0 0 {name=CU2_0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100.0 1370.0 0 0 {name=l62 lab=top}
C {devices/lab_pin.sym} 2100.0 1430.0 0 0 {name=l63 lab=bp2}
T {unit 0 of the 2-unit group bp2: 2 x 2 um, about 8 fF; kT/C and matching are far inside 6 bits; own instance for its own mismatch draw} 2160 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CU2_1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 1570.0 0 0 {name=l64 lab=top}
C {devices/lab_pin.sym} 0.0 1630.0 0 0 {name=l65 lab=bp2}
T {unit 1 of group bp2 (own instance)} 60 1570 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1600 0 0 {name=CP2 value=2f}
C {devices/lab_pin.sym} 700.0 1570.0 0 0 {name=l66 lab=bp2}
C {devices/lab_pin.sym} 700.0 1630.0 0 0 {name=l67 lab=avss}
T {estimated load: bottom plate of the 2-unit group and its wiring to substrate, about 12% of 16 fF (until layout)} 760 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CU1_0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 1570.0 0 0 {name=l68 lab=top}
C {devices/lab_pin.sym} 1400.0 1630.0 0 0 {name=l69 lab=bp1}
T {unit 0 of the 1-unit group bp1: 2 x 2 um, about 8 fF; kT/C and matching are far inside 6 bits; own instance for its own mismatch draw} 1460 1570 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1600 0 0 {name=CP1 value=1f}
C {devices/lab_pin.sym} 2100.0 1570.0 0 0 {name=l70 lab=bp1}
C {devices/lab_pin.sym} 2100.0 1630.0 0 0 {name=l71 lab=avss}
T {estimated load: bottom plate of the 1-unit group and its wiring to substrate, about 12% of 8 fF (until layout)} 2160 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CU0_0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0.0 1770.0 0 0 {name=l72 lab=top}
C {devices/lab_pin.sym} 0.0 1830.0 0 0 {name=l73 lab=bp0}
T {dummy unit: makes the array 32 units, so the 16-unit group is half of it; held on vcm} 60 1770 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1800 0 0 {name=CP0 value=1f}
C {devices/lab_pin.sym} 700.0 1770.0 0 0 {name=l74 lab=bp0}
C {devices/lab_pin.sym} 700.0 1830.0 0 0 {name=l75 lab=avss}
T {estimated load: bottom plate of the 1-unit group and its wiring to substrate, about 12% of 8 fF (until layout)} 760 1770 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1800 0 0 {name=CTOP value=10f}
C {devices/lab_pin.sym} 1400.0 1770.0 0 0 {name=l76 lab=top}
C {devices/lab_pin.sym} 1400.0 1830.0 0 0 {name=l77 lab=avss}
T {estimated wire load: the top-plate route over the array to the bank (until layout)} 1460 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1800 0 0 {name=MNA5 W=6 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1770.0 0 0 {name=l78 lab=bp5}
C {devices/lab_pin.sym} 2080.0 1800.0 0 0 {name=l79 lab=up4}
C {devices/lab_pin.sym} 2120.0 1830.0 0 0 {name=l80 lab=vrefa}
C {devices/lab_pin.sym} 2120.0 1800.0 0 0 {name=l81 lab=avss}
T {TG NMOS of the 16-unit group to vrefa: lvt, 4 um, with its PMOS about 250 ohm at 0.9 V and ss_cold, so the step settles to 1/4 LSB in 0.3 ns} 2160 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MPA5 W=24 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 2030.0 0 0 {name=l82 lab=bp5}
C {devices/lab_pin.sym} -20.0 2000.0 0 0 {name=l83 lab=upb4}
C {devices/lab_pin.sym} 20.0 1970.0 0 0 {name=l84 lab=vrefa}
C {devices/lab_pin.sym} 20.0 2000.0 0 0 {name=l85 lab=vnw}
T {TG PMOS to vrefa: lvt at its 0.35 um minimum length, 8 um (2x the NMOS for its lower mobility); body vnw} 60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2000 0 0 {name=MNB5 W=6 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 1970.0 0 0 {name=l86 lab=bp5}
C {devices/lab_pin.sym} 680.0 2000.0 0 0 {name=l87 lab=dn4}
C {devices/lab_pin.sym} 720.0 2030.0 0 0 {name=l88 lab=vrefb}
C {devices/lab_pin.sym} 720.0 2000.0 0 0 {name=l89 lab=avss}
T {TG NMOS of the 16-unit group to vrefb: lvt, 4 um, with its PMOS about 250 ohm at 0.9 V and ss_cold, so the step settles to 1/4 LSB in 0.3 ns} 760 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2000 0 0 {name=MPB5 W=24 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 2030.0 0 0 {name=l90 lab=bp5}
C {devices/lab_pin.sym} 1380.0 2000.0 0 0 {name=l91 lab=dnb4}
C {devices/lab_pin.sym} 1420.0 1970.0 0 0 {name=l92 lab=vrefb}
C {devices/lab_pin.sym} 1420.0 2000.0 0 0 {name=l93 lab=vnw}
T {TG PMOS to vrefb: lvt at its 0.35 um minimum length, 8 um (2x the NMOS for its lower mobility); body vnw} 1460 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2000 0 0 {name=MNC5 W=4 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 1970.0 0 0 {name=l94 lab=bp5}
C {devices/lab_pin.sym} 2080.0 2000.0 0 0 {name=l95 lab=cm5}
C {devices/lab_pin.sym} 2120.0 2030.0 0 0 {name=l96 lab=vcm}
C {devices/lab_pin.sym} 2120.0 2000.0 0 0 {name=l97 lab=avss}
T {switch to vcm of the 16-unit group: lvt for overdrive at 0.6 V and ss_cold, 4 um like the TG NMOS} 2160 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MIUP4 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 2230.0 0 0 {name=l98 lab=upb4}
C {devices/lab_pin.sym} -20.0 2200.0 0 0 {name=l99 lab=up4}
C {devices/lab_pin.sym} 20.0 2170.0 0 0 {name=l100 lab=avdd}
C {devices/lab_pin.sym} 20.0 2200.0 0 0 {name=l101 lab=avdd}
T {local inverter for the PMOS gate: sized to drive about 25 fF of PMOS gate in about 50 ps (up4 pull-up, 2x the NMOS)} 60 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2200 0 0 {name=MIUN4 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 2170.0 0 0 {name=l102 lab=upb4}
C {devices/lab_pin.sym} 680.0 2200.0 0 0 {name=l103 lab=up4}
C {devices/lab_pin.sym} 720.0 2230.0 0 0 {name=l104 lab=avss}
C {devices/lab_pin.sym} 720.0 2200.0 0 0 {name=l105 lab=avss}
T {local inverter for the PMOS gate: sized to drive about 25 fF of PMOS gate in about 50 ps (up4 pull-down)} 760 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=MIDP4 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 2230.0 0 0 {name=l106 lab=dnb4}
C {devices/lab_pin.sym} 1380.0 2200.0 0 0 {name=l107 lab=dn4}
C {devices/lab_pin.sym} 1420.0 2170.0 0 0 {name=l108 lab=avdd}
C {devices/lab_pin.sym} 1420.0 2200.0 0 0 {name=l109 lab=avdd}
T {local inverter for the PMOS gate: sized to drive about 25 fF of PMOS gate in about 50 ps (dn4 pull-up)} 1460 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2200 0 0 {name=MIDN4 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 2170.0 0 0 {name=l110 lab=dnb4}
C {devices/lab_pin.sym} 2080.0 2200.0 0 0 {name=l111 lab=dn4}
C {devices/lab_pin.sym} 2120.0 2230.0 0 0 {name=l112 lab=avss}
C {devices/lab_pin.sym} 2120.0 2200.0 0 0 {name=l113 lab=avss}
T {local inverter for the PMOS gate: sized to drive about 25 fF of PMOS gate in about 50 ps (dn4 pull-down)} 2160 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MNA4 W=3 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 2370.0 0 0 {name=l114 lab=bp4}
C {devices/lab_pin.sym} -20.0 2400.0 0 0 {name=l115 lab=up3}
C {devices/lab_pin.sym} 20.0 2430.0 0 0 {name=l116 lab=vrefa}
C {devices/lab_pin.sym} 20.0 2400.0 0 0 {name=l117 lab=avss}
T {TG NMOS of the 8-unit group to vrefa: the 16-unit size scaled by 8/16 (min 0.42 um)} 60 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2400 0 0 {name=MPA4 W=12 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 2430.0 0 0 {name=l118 lab=bp4}
C {devices/lab_pin.sym} 680.0 2400.0 0 0 {name=l119 lab=upb3}
C {devices/lab_pin.sym} 720.0 2370.0 0 0 {name=l120 lab=vrefa}
C {devices/lab_pin.sym} 720.0 2400.0 0 0 {name=l121 lab=vnw}
T {TG PMOS to vrefa of the 8-unit group: scaled by 8/16 (min 0.42 um); body vnw} 760 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=MNB4 W=3 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 2370.0 0 0 {name=l122 lab=bp4}
C {devices/lab_pin.sym} 1380.0 2400.0 0 0 {name=l123 lab=dn3}
C {devices/lab_pin.sym} 1420.0 2430.0 0 0 {name=l124 lab=vrefb}
C {devices/lab_pin.sym} 1420.0 2400.0 0 0 {name=l125 lab=avss}
T {TG NMOS of the 8-unit group to vrefb: the 16-unit size scaled by 8/16 (min 0.42 um)} 1460 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2400 0 0 {name=MPB4 W=12 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 2430.0 0 0 {name=l126 lab=bp4}
C {devices/lab_pin.sym} 2080.0 2400.0 0 0 {name=l127 lab=dnb3}
C {devices/lab_pin.sym} 2120.0 2370.0 0 0 {name=l128 lab=vrefb}
C {devices/lab_pin.sym} 2120.0 2400.0 0 0 {name=l129 lab=vnw}
T {TG PMOS to vrefb of the 8-unit group: scaled by 8/16 (min 0.42 um); body vnw} 2160 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MNC4 W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 2570.0 0 0 {name=l130 lab=bp4}
C {devices/lab_pin.sym} -20.0 2600.0 0 0 {name=l131 lab=cm4}
C {devices/lab_pin.sym} 20.0 2630.0 0 0 {name=l132 lab=vcm}
C {devices/lab_pin.sym} 20.0 2600.0 0 0 {name=l133 lab=avss}
T {switch to vcm of the 8-unit group, scaled by 8/16} 60 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2600 0 0 {name=MIUP3 W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 2630.0 0 0 {name=l134 lab=upb3}
C {devices/lab_pin.sym} 680.0 2600.0 0 0 {name=l135 lab=up3}
C {devices/lab_pin.sym} 720.0 2570.0 0 0 {name=l136 lab=avdd}
C {devices/lab_pin.sym} 720.0 2600.0 0 0 {name=l137 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (up3 pull-up, 2x the NMOS)} 760 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2600 0 0 {name=MIUN3 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 2570.0 0 0 {name=l138 lab=upb3}
C {devices/lab_pin.sym} 1380.0 2600.0 0 0 {name=l139 lab=up3}
C {devices/lab_pin.sym} 1420.0 2630.0 0 0 {name=l140 lab=avss}
C {devices/lab_pin.sym} 1420.0 2600.0 0 0 {name=l141 lab=avss}
T {local inverter, sized to its scaled PMOS gate (up3 pull-down)} 1460 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2600 0 0 {name=MIDP3 W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 2630.0 0 0 {name=l142 lab=dnb3}
C {devices/lab_pin.sym} 2080.0 2600.0 0 0 {name=l143 lab=dn3}
C {devices/lab_pin.sym} 2120.0 2570.0 0 0 {name=l144 lab=avdd}
C {devices/lab_pin.sym} 2120.0 2600.0 0 0 {name=l145 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (dn3 pull-up)} 2160 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MIDN3 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 2770.0 0 0 {name=l146 lab=dnb3}
C {devices/lab_pin.sym} -20.0 2800.0 0 0 {name=l147 lab=dn3}
C {devices/lab_pin.sym} 20.0 2830.0 0 0 {name=l148 lab=avss}
C {devices/lab_pin.sym} 20.0 2800.0 0 0 {name=l149 lab=avss}
T {local inverter, sized to its scaled PMOS gate (dn3 pull-down)} 60 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2800 0 0 {name=MNA3 W=1.5 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 2770.0 0 0 {name=l150 lab=bp3}
C {devices/lab_pin.sym} 680.0 2800.0 0 0 {name=l151 lab=up2}
C {devices/lab_pin.sym} 720.0 2830.0 0 0 {name=l152 lab=vrefa}
C {devices/lab_pin.sym} 720.0 2800.0 0 0 {name=l153 lab=avss}
T {TG NMOS of the 4-unit group to vrefa: the 16-unit size scaled by 4/16 (min 0.42 um)} 760 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2800 0 0 {name=MPA3 W=6 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 2830.0 0 0 {name=l154 lab=bp3}
C {devices/lab_pin.sym} 1380.0 2800.0 0 0 {name=l155 lab=upb2}
C {devices/lab_pin.sym} 1420.0 2770.0 0 0 {name=l156 lab=vrefa}
C {devices/lab_pin.sym} 1420.0 2800.0 0 0 {name=l157 lab=vnw}
T {TG PMOS to vrefa of the 4-unit group: scaled by 4/16 (min 0.42 um); body vnw} 1460 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2800 0 0 {name=MNB3 W=1.5 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 2770.0 0 0 {name=l158 lab=bp3}
C {devices/lab_pin.sym} 2080.0 2800.0 0 0 {name=l159 lab=dn2}
C {devices/lab_pin.sym} 2120.0 2830.0 0 0 {name=l160 lab=vrefb}
C {devices/lab_pin.sym} 2120.0 2800.0 0 0 {name=l161 lab=avss}
T {TG NMOS of the 4-unit group to vrefb: the 16-unit size scaled by 4/16 (min 0.42 um)} 2160 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MPB3 W=6 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 3030.0 0 0 {name=l162 lab=bp3}
C {devices/lab_pin.sym} -20.0 3000.0 0 0 {name=l163 lab=dnb2}
C {devices/lab_pin.sym} 20.0 2970.0 0 0 {name=l164 lab=vrefb}
C {devices/lab_pin.sym} 20.0 3000.0 0 0 {name=l165 lab=vnw}
T {TG PMOS to vrefb of the 4-unit group: scaled by 4/16 (min 0.42 um); body vnw} 60 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3000 0 0 {name=MNC3 W=1 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 2970.0 0 0 {name=l166 lab=bp3}
C {devices/lab_pin.sym} 680.0 3000.0 0 0 {name=l167 lab=cm3}
C {devices/lab_pin.sym} 720.0 3030.0 0 0 {name=l168 lab=vcm}
C {devices/lab_pin.sym} 720.0 3000.0 0 0 {name=l169 lab=avss}
T {switch to vcm of the 4-unit group, scaled by 4/16} 760 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3000 0 0 {name=MIUP2 W=1.0 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 3030.0 0 0 {name=l170 lab=upb2}
C {devices/lab_pin.sym} 1380.0 3000.0 0 0 {name=l171 lab=up2}
C {devices/lab_pin.sym} 1420.0 2970.0 0 0 {name=l172 lab=avdd}
C {devices/lab_pin.sym} 1420.0 3000.0 0 0 {name=l173 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (up2 pull-up, 2x the NMOS)} 1460 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3000 0 0 {name=MIUN2 W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 2970.0 0 0 {name=l174 lab=upb2}
C {devices/lab_pin.sym} 2080.0 3000.0 0 0 {name=l175 lab=up2}
C {devices/lab_pin.sym} 2120.0 3030.0 0 0 {name=l176 lab=avss}
C {devices/lab_pin.sym} 2120.0 3000.0 0 0 {name=l177 lab=avss}
T {local inverter, sized to its scaled PMOS gate (up2 pull-down)} 2160 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MIDP2 W=1.0 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 3230.0 0 0 {name=l178 lab=dnb2}
C {devices/lab_pin.sym} -20.0 3200.0 0 0 {name=l179 lab=dn2}
C {devices/lab_pin.sym} 20.0 3170.0 0 0 {name=l180 lab=avdd}
C {devices/lab_pin.sym} 20.0 3200.0 0 0 {name=l181 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (dn2 pull-up)} 60 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3200 0 0 {name=MIDN2 W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 3170.0 0 0 {name=l182 lab=dnb2}
C {devices/lab_pin.sym} 680.0 3200.0 0 0 {name=l183 lab=dn2}
C {devices/lab_pin.sym} 720.0 3230.0 0 0 {name=l184 lab=avss}
C {devices/lab_pin.sym} 720.0 3200.0 0 0 {name=l185 lab=avss}
T {local inverter, sized to its scaled PMOS gate (dn2 pull-down)} 760 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3200 0 0 {name=MNA2 W=0.75 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 3170.0 0 0 {name=l186 lab=bp2}
C {devices/lab_pin.sym} 1380.0 3200.0 0 0 {name=l187 lab=up1}
C {devices/lab_pin.sym} 1420.0 3230.0 0 0 {name=l188 lab=vrefa}
C {devices/lab_pin.sym} 1420.0 3200.0 0 0 {name=l189 lab=avss}
T {TG NMOS of the 2-unit group to vrefa: the 16-unit size scaled by 2/16 (min 0.42 um)} 1460 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 3200 0 0 {name=MPA2 W=3 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 3230.0 0 0 {name=l190 lab=bp2}
C {devices/lab_pin.sym} 2080.0 3200.0 0 0 {name=l191 lab=upb1}
C {devices/lab_pin.sym} 2120.0 3170.0 0 0 {name=l192 lab=vrefa}
C {devices/lab_pin.sym} 2120.0 3200.0 0 0 {name=l193 lab=vnw}
T {TG PMOS to vrefa of the 2-unit group: scaled by 2/16 (min 0.42 um); body vnw} 2160 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MNB2 W=0.75 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 3370.0 0 0 {name=l194 lab=bp2}
C {devices/lab_pin.sym} -20.0 3400.0 0 0 {name=l195 lab=dn1}
C {devices/lab_pin.sym} 20.0 3430.0 0 0 {name=l196 lab=vrefb}
C {devices/lab_pin.sym} 20.0 3400.0 0 0 {name=l197 lab=avss}
T {TG NMOS of the 2-unit group to vrefb: the 16-unit size scaled by 2/16 (min 0.42 um)} 60 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3400 0 0 {name=MPB2 W=3 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 3430.0 0 0 {name=l198 lab=bp2}
C {devices/lab_pin.sym} 680.0 3400.0 0 0 {name=l199 lab=dnb1}
C {devices/lab_pin.sym} 720.0 3370.0 0 0 {name=l200 lab=vrefb}
C {devices/lab_pin.sym} 720.0 3400.0 0 0 {name=l201 lab=vnw}
T {TG PMOS to vrefb of the 2-unit group: scaled by 2/16 (min 0.42 um); body vnw} 760 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3400 0 0 {name=MNC2 W=0.5 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 3370.0 0 0 {name=l202 lab=bp2}
C {devices/lab_pin.sym} 1380.0 3400.0 0 0 {name=l203 lab=cm2}
C {devices/lab_pin.sym} 1420.0 3430.0 0 0 {name=l204 lab=vcm}
C {devices/lab_pin.sym} 1420.0 3400.0 0 0 {name=l205 lab=avss}
T {switch to vcm of the 2-unit group, scaled by 2/16} 1460 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3400 0 0 {name=MIUP1 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 3430.0 0 0 {name=l206 lab=upb1}
C {devices/lab_pin.sym} 2080.0 3400.0 0 0 {name=l207 lab=up1}
C {devices/lab_pin.sym} 2120.0 3370.0 0 0 {name=l208 lab=avdd}
C {devices/lab_pin.sym} 2120.0 3400.0 0 0 {name=l209 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (up1 pull-up, 2x the NMOS)} 2160 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MIUN1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 3570.0 0 0 {name=l210 lab=upb1}
C {devices/lab_pin.sym} -20.0 3600.0 0 0 {name=l211 lab=up1}
C {devices/lab_pin.sym} 20.0 3630.0 0 0 {name=l212 lab=avss}
C {devices/lab_pin.sym} 20.0 3600.0 0 0 {name=l213 lab=avss}
T {local inverter, sized to its scaled PMOS gate (up1 pull-down)} 60 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3600 0 0 {name=MIDP1 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 3630.0 0 0 {name=l214 lab=dnb1}
C {devices/lab_pin.sym} 680.0 3600.0 0 0 {name=l215 lab=dn1}
C {devices/lab_pin.sym} 720.0 3570.0 0 0 {name=l216 lab=avdd}
C {devices/lab_pin.sym} 720.0 3600.0 0 0 {name=l217 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (dn1 pull-up)} 760 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3600 0 0 {name=MIDN1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 3570.0 0 0 {name=l218 lab=dnb1}
C {devices/lab_pin.sym} 1380.0 3600.0 0 0 {name=l219 lab=dn1}
C {devices/lab_pin.sym} 1420.0 3630.0 0 0 {name=l220 lab=avss}
C {devices/lab_pin.sym} 1420.0 3600.0 0 0 {name=l221 lab=avss}
T {local inverter, sized to its scaled PMOS gate (dn1 pull-down)} 1460 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3600 0 0 {name=MNA1 W=0.42 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 3570.0 0 0 {name=l222 lab=bp1}
C {devices/lab_pin.sym} 2080.0 3600.0 0 0 {name=l223 lab=up0}
C {devices/lab_pin.sym} 2120.0 3630.0 0 0 {name=l224 lab=vrefa}
C {devices/lab_pin.sym} 2120.0 3600.0 0 0 {name=l225 lab=avss}
T {TG NMOS of the 1-unit group to vrefa: the 16-unit size scaled by 1/16 (min 0.42 um)} 2160 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3800 0 0 {name=MPA1 W=1.5 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 3830.0 0 0 {name=l226 lab=bp1}
C {devices/lab_pin.sym} -20.0 3800.0 0 0 {name=l227 lab=upb0}
C {devices/lab_pin.sym} 20.0 3770.0 0 0 {name=l228 lab=vrefa}
C {devices/lab_pin.sym} 20.0 3800.0 0 0 {name=l229 lab=vnw}
T {TG PMOS to vrefa of the 1-unit group: scaled by 1/16 (min 0.42 um); body vnw} 60 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3800 0 0 {name=MNB1 W=0.42 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 3770.0 0 0 {name=l230 lab=bp1}
C {devices/lab_pin.sym} 680.0 3800.0 0 0 {name=l231 lab=dn0}
C {devices/lab_pin.sym} 720.0 3830.0 0 0 {name=l232 lab=vrefb}
C {devices/lab_pin.sym} 720.0 3800.0 0 0 {name=l233 lab=avss}
T {TG NMOS of the 1-unit group to vrefb: the 16-unit size scaled by 1/16 (min 0.42 um)} 760 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3800 0 0 {name=MPB1 W=1.5 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 3830.0 0 0 {name=l234 lab=bp1}
C {devices/lab_pin.sym} 1380.0 3800.0 0 0 {name=l235 lab=dnb0}
C {devices/lab_pin.sym} 1420.0 3770.0 0 0 {name=l236 lab=vrefb}
C {devices/lab_pin.sym} 1420.0 3800.0 0 0 {name=l237 lab=vnw}
T {TG PMOS to vrefb of the 1-unit group: scaled by 1/16 (min 0.42 um); body vnw} 1460 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3800 0 0 {name=MNC1 W=0.42 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 3770.0 0 0 {name=l238 lab=bp1}
C {devices/lab_pin.sym} 2080.0 3800.0 0 0 {name=l239 lab=cm1}
C {devices/lab_pin.sym} 2120.0 3830.0 0 0 {name=l240 lab=vcm}
C {devices/lab_pin.sym} 2120.0 3800.0 0 0 {name=l241 lab=avss}
T {switch to vcm of the 1-unit group, scaled by 1/16} 2160 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MIUP0 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 4030.0 0 0 {name=l242 lab=upb0}
C {devices/lab_pin.sym} -20.0 4000.0 0 0 {name=l243 lab=up0}
C {devices/lab_pin.sym} 20.0 3970.0 0 0 {name=l244 lab=avdd}
C {devices/lab_pin.sym} 20.0 4000.0 0 0 {name=l245 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (up0 pull-up, 2x the NMOS)} 60 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4000 0 0 {name=MIUN0 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 3970.0 0 0 {name=l246 lab=upb0}
C {devices/lab_pin.sym} 680.0 4000.0 0 0 {name=l247 lab=up0}
C {devices/lab_pin.sym} 720.0 4030.0 0 0 {name=l248 lab=avss}
C {devices/lab_pin.sym} 720.0 4000.0 0 0 {name=l249 lab=avss}
T {local inverter, sized to its scaled PMOS gate (up0 pull-down)} 760 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4000 0 0 {name=MIDP0 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 4030.0 0 0 {name=l250 lab=dnb0}
C {devices/lab_pin.sym} 1380.0 4000.0 0 0 {name=l251 lab=dn0}
C {devices/lab_pin.sym} 1420.0 3970.0 0 0 {name=l252 lab=avdd}
C {devices/lab_pin.sym} 1420.0 4000.0 0 0 {name=l253 lab=avdd}
T {local inverter, sized to its scaled PMOS gate (dn0 pull-up)} 1460 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4000 0 0 {name=MIDN0 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 3970.0 0 0 {name=l254 lab=dnb0}
C {devices/lab_pin.sym} 2080.0 4000.0 0 0 {name=l255 lab=dn0}
C {devices/lab_pin.sym} 2120.0 4030.0 0 0 {name=l256 lab=avss}
C {devices/lab_pin.sym} 2120.0 4000.0 0 0 {name=l257 lab=avss}
T {local inverter, sized to its scaled PMOS gate (dn0 pull-down)} 2160 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=MNC0 W=0.42 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 4170.0 0 0 {name=l258 lab=bp0}
C {devices/lab_pin.sym} -20.0 4200.0 0 0 {name=l259 lab=cm0}
C {devices/lab_pin.sym} 20.0 4230.0 0 0 {name=l260 lab=vcm}
C {devices/lab_pin.sym} 20.0 4200.0 0 0 {name=l261 lab=avss}
T {switch to vcm of the dummy unit: minimum width, one unit} 60 4170 0 0 0.2 0.2 {}
