* A small hierarchy with a known count: inv has 2 MOSFETs, buf2 two invs and a MIM, top three buf2 and
* one inv: 3 * 4 + 2 = 14 MOSFETs.
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
.subckt buf2 a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xc y vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
.subckt top a y vdd vss
xa a b vdd vss buf2
xb b c vdd vss buf2
xc c d vdd vss buf2
xd d y vdd vss inv
.ends
