v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dibulk_sampler: bootstrapped bottom-plate input switches and the top-plate switch of one side.} -600 -400 0 0 0.3 0.3 {}
T {phi_top high ties top to vcm; it falls first, so the sample is set by a signal-independent edge. phi_in high = track: the bootstrap capacitor CB, precharged to avdd while converting, lifts the gate node g to vin + about avdd.} -600 -440 0 0 0.3 0.3 {}
T {Nodes above avdd: bt (CB top) and g reach vin + avdd. The PMOS on them sit in a well tied to bt; MNREL (gate avdd) relieves MNOFF. Every device keeps |Vgs|, |Vgd|, |Vds| <= avdd.} -600 -480 0 0 0.3 0.3 {}
T {Stress, as run: sample bench at ff_hot (1.89 V), schematic, first 80 ns: every steady terminal difference within avdd; edge-coupled overshoots of up to 0.08 V for under 30 ps remain (phib, x, and bb at track start, about -0.04 V).} -600 -520 0 0 0.3 0.3 {}
T {bp5 = 16-unit group, bp4 = 8, bp3 = 4, bp2 = 2, bp1 = 1, bp0 = dummy unit; input switch widths follow the groups so that every group has the same time constant.} -600 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -600 30 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=vin}
C {devices/ipin.sym} -600 90 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=top}
C {devices/ipin.sym} -600 150 0 0 {name=p5 lab=phi_top}
C {devices/ipin.sym} -600 180 0 0 {name=p6 lab=phi_in}
C {devices/iopin.sym} -600 210 0 0 {name=p7 lab=bp5}
C {devices/iopin.sym} -600 240 0 0 {name=p8 lab=bp4}
C {devices/iopin.sym} -600 270 0 0 {name=p9 lab=bp3}
C {devices/iopin.sym} -600 300 0 0 {name=p10 lab=bp2}
C {devices/iopin.sym} -600 330 0 0 {name=p11 lab=bp1}
C {devices/iopin.sym} -600 360 0 0 {name=p12 lab=bp0}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l0 lab=phib}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l1 lab=phi_in}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l2 lab=avdd}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l3 lab=avdd}
T {phi_in inverter pull-up: 2 um holds phib at avdd against the phi_in edge coupled through the gates and drives the gates of MNBB and MNOFF, about 6 fF, in about 30 ps} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNI W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 -30.0 0 0 {name=l4 lab=phib}
C {devices/lab_pin.sym} 680.0 0.0 0 0 {name=l5 lab=phi_in}
C {devices/lab_pin.sym} 720.0 30.0 0 0 {name=l6 lab=avss}
C {devices/lab_pin.sym} 720.0 0.0 0 0 {name=l7 lab=avss}
T {phi_in inverter pull-down} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CB W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400.0 -30.0 0 0 {name=l8 lab=bt}
C {devices/lab_pin.sym} 1400.0 30.0 0 0 {name=l9 lab=bb}
T {bootstrap capacitor, about 0.4 pF: about 8x the load on g (switch gates and junctions, about 50 fF), so the switches see Vgs of about 0.9 avdd} 1460 -30 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 0 0 0 {name=CBB value=40f}
C {devices/lab_pin.sym} 2100.0 -30.0 0 0 {name=l10 lab=bb}
C {devices/lab_pin.sym} 2100.0 30.0 0 0 {name=l11 lab=avss}
T {estimated load: bottom plate of CB to substrate, about 10% of CB (until layout)} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPI2 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 230.0 0 0 {name=l12 lab=phibb}
C {devices/lab_pin.sym} -20.0 200.0 0 0 {name=l13 lab=phi_in}
C {devices/lab_pin.sym} 20.0 170.0 0 0 {name=l14 lab=avdd}
C {devices/lab_pin.sym} 20.0 200.0 0 0 {name=l15 lab=avdd}
T {second phi_in inverter, for MNBB alone: 1 um pull-up turns MNBB on at once when tracking ends, so bb is held while g falls} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNI2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 170.0 0 0 {name=l16 lab=phibb}
C {devices/lab_pin.sym} 680.0 200.0 0 0 {name=l17 lab=phi_in}
C {devices/lab_pin.sym} 720.0 230.0 0 0 {name=l18 lab=nslow}
C {devices/lab_pin.sym} 720.0 200.0 0 0 {name=l19 lab=avss}
T {pull-down of phibb, minimum size so that the phi_in edge couples little into phibb} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNI3 W=0.42 L=2 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 170.0 0 0 {name=l20 lab=nslow}
C {devices/lab_pin.sym} 1380.0 200.0 0 0 {name=l21 lab=avdd}
C {devices/lab_pin.sym} 1420.0 230.0 0 0 {name=l22 lab=avss}
C {devices/lab_pin.sym} 1420.0 200.0 0 0 {name=l23 lab=avss}
T {current limit of that pull-down (L = 2 um): MNBB lets go of bb only after g has risen and MNIN conducts, so bb does not float below avss (which would overstress MNX)} 1460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNBB W=6 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 170.0 0 0 {name=l24 lab=bb}
C {devices/lab_pin.sym} 2080.0 200.0 0 0 {name=l25 lab=phibb}
C {devices/lab_pin.sym} 2120.0 230.0 0 0 {name=l26 lab=avss}
C {devices/lab_pin.sym} 2120.0 200.0 0 0 {name=l27 lab=avss}
T {converting: CB bottom plate to avss; 6 um holds bb near avss while CB charges g at track start (about 1 mA) and while g is pulled down and recharges CB well within 7 ns} 2160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPCH W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 430.0 0 0 {name=l28 lab=avdd}
C {devices/lab_pin.sym} -20.0 400.0 0 0 {name=l29 lab=g}
C {devices/lab_pin.sym} 20.0 370.0 0 0 {name=l30 lab=bt}
C {devices/lab_pin.sym} 20.0 400.0 0 0 {name=l31 lab=bt}
T {converting: CB top plate to avdd (g = 0 turns it on); off while g = bt in track; well on bt since bt rises above avdd; 2 um restores CB in well under 7 ns at ss_cold} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPON W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 430.0 0 0 {name=l32 lab=g}
C {devices/lab_pin.sym} 680.0 400.0 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 720.0 370.0 0 0 {name=l34 lab=bt}
C {devices/lab_pin.sym} 720.0 400.0 0 0 {name=l35 lab=bt}
T {track: connects bt to the switch gates g; 2 um charges about 50 fF in under 0.1 ns; well on bt} 760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPX W=0.5 L=0.15 model=pfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 430.0 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 1380.0 400.0 0 0 {name=l37 lab=g}
C {devices/lab_pin.sym} 1420.0 370.0 0 0 {name=l38 lab=bt}
C {devices/lab_pin.sym} 1420.0 400.0 0 0 {name=l39 lab=bt}
T {converting: holds x = bt so MPON stays off (g = 0 turns it on); near minimum, it only charges the gate of MPON} 1460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNX W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 370.0 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 2080.0 400.0 0 0 {name=l41 lab=phi_in}
C {devices/lab_pin.sym} 2120.0 430.0 0 0 {name=l42 lab=bb}
C {devices/lab_pin.sym} 2120.0 400.0 0 0 {name=l43 lab=avss}
T {track: pulls x to bb (first avss, then vin) so MPON sees Vgs = -avdd; near minimum, it only discharges the gate of MPON} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNIN W=4 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 570.0 0 0 {name=l44 lab=vin}
C {devices/lab_pin.sym} -20.0 600.0 0 0 {name=l45 lab=g}
C {devices/lab_pin.sym} 20.0 630.0 0 0 {name=l46 lab=bb}
C {devices/lab_pin.sym} 20.0 600.0 0 0 {name=l47 lab=avss}
T {track: CB bottom plate to vin, bootstrapped; 4 um so bb follows vin as g rises and dips little below avss while CB shares its charge with g} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MNREL W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 570.0 0 0 {name=l48 lab=g}
C {devices/lab_pin.sym} 680.0 600.0 0 0 {name=l49 lab=avdd}
C {devices/lab_pin.sym} 720.0 630.0 0 0 {name=l50 lab=goff}
C {devices/lab_pin.sym} 720.0 600.0 0 0 {name=l51 lab=avss}
T {stress relief for MNOFF: gate on avdd keeps goff below avdd - Vth while g is near vin + avdd; as wide as MNOFF} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNOFF W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 570.0 0 0 {name=l52 lab=goff}
C {devices/lab_pin.sym} 1380.0 600.0 0 0 {name=l53 lab=phib}
C {devices/lab_pin.sym} 1420.0 630.0 0 0 {name=l54 lab=avss}
C {devices/lab_pin.sym} 1420.0 600.0 0 0 {name=l55 lab=avss}
T {converting: pulls g to avss; 2 um (with MNREL) overcomes MPON before MPX turns it off, g below 0.3 V within 0.1 ns} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MS5 W=8.0 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 570.0 0 0 {name=l56 lab=vin}
C {devices/lab_pin.sym} 2080.0 600.0 0 0 {name=l57 lab=g}
C {devices/lab_pin.sym} 2120.0 630.0 0 0 {name=l58 lab=bp5}
C {devices/lab_pin.sym} 2120.0 600.0 0 0 {name=l59 lab=avss}
T {input switch of the 16-unit group bp5: 16 x 0.5 um, so Ron x C is the same in every group (about 10 ps with 0.5 um a unit)} 2160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MS4 W=4.0 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 770.0 0 0 {name=l60 lab=vin}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l61 lab=g}
C {devices/lab_pin.sym} 20.0 830.0 0 0 {name=l62 lab=bp4}
C {devices/lab_pin.sym} 20.0 800.0 0 0 {name=l63 lab=avss}
T {input switch of the 8-unit group bp4: 8 x 0.5 um, so Ron x C is the same in every group (about 10 ps with 0.5 um a unit)} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MS3 W=2.0 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 770.0 0 0 {name=l64 lab=vin}
C {devices/lab_pin.sym} 680.0 800.0 0 0 {name=l65 lab=g}
C {devices/lab_pin.sym} 720.0 830.0 0 0 {name=l66 lab=bp3}
C {devices/lab_pin.sym} 720.0 800.0 0 0 {name=l67 lab=avss}
T {input switch of the 4-unit group bp3: 4 x 0.5 um, so Ron x C is the same in every group (about 10 ps with 0.5 um a unit)} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MS2 W=1.0 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420.0 770.0 0 0 {name=l68 lab=vin}
C {devices/lab_pin.sym} 1380.0 800.0 0 0 {name=l69 lab=g}
C {devices/lab_pin.sym} 1420.0 830.0 0 0 {name=l70 lab=bp2}
C {devices/lab_pin.sym} 1420.0 800.0 0 0 {name=l71 lab=avss}
T {input switch of the 2-unit group bp2: 2 x 0.5 um, so Ron x C is the same in every group (about 10 ps with 0.5 um a unit)} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MS1 W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120.0 770.0 0 0 {name=l72 lab=vin}
C {devices/lab_pin.sym} 2080.0 800.0 0 0 {name=l73 lab=g}
C {devices/lab_pin.sym} 2120.0 830.0 0 0 {name=l74 lab=bp1}
C {devices/lab_pin.sym} 2120.0 800.0 0 0 {name=l75 lab=avss}
T {input switch of the one-unit group bp1: 0.5 um, one unit's share, just above the 0.42 um minimum} 2160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MS0 W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20.0 970.0 0 0 {name=l76 lab=vin}
C {devices/lab_pin.sym} -20.0 1000.0 0 0 {name=l77 lab=g}
C {devices/lab_pin.sym} 20.0 1030.0 0 0 {name=l78 lab=bp0}
C {devices/lab_pin.sym} 20.0 1000.0 0 0 {name=l79 lab=avss}
T {input switch of the one-unit group bp0: 0.5 um, one unit's share, just above the 0.42 um minimum} 60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=MTOP W=8 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720.0 970.0 0 0 {name=l80 lab=top}
C {devices/lab_pin.sym} 680.0 1000.0 0 0 {name=l81 lab=phi_top}
C {devices/lab_pin.sym} 720.0 1030.0 0 0 {name=l82 lab=vcm}
C {devices/lab_pin.sym} 720.0 1000.0 0 0 {name=l83 lab=avss}
T {top-plate switch to vcm: lvt, 8 um, so the top plate stays within a few mV of vcm while about 0.3 pF of plates track vin (its drop there is odd in the current and adds to the sample, HD3); charge injection set by vcm alone} 760 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1000 0 0 {name=CG value=10f}
C {devices/lab_pin.sym} 1400.0 970.0 0 0 {name=l84 lab=g}
C {devices/lab_pin.sym} 1400.0 1030.0 0 0 {name=l85 lab=avss}
T {estimated wire load: the gate line g across the six switches (until layout)} 1460 970 0 0 0.2 0.2 {}
