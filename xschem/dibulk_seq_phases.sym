v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 380 100 380 {}
L 4 -100 -20 -100 380 {}
L 4 100 -20 100 380 {}
B 5 -142.5 17 -137.5 22 {name=avdd dir=inout}
L 7 -140 20 -100 20 {}
T {avdd} -95 12 0 0 0.2 0.2 {}
B 5 -142.5 57 -137.5 62 {name=avss dir=inout}
L 7 -140 60 -100 60 {}
T {avss} -95 52 0 0 0.2 0.2 {}
B 5 -142.5 97 -137.5 102 {name=clk_g dir=in}
L 7 -140 100 -100 100 {}
T {clk_g} -95 92 0 0 0.2 0.2 {}
B 5 -142.5 137 -137.5 142 {name=en dir=in}
L 7 -140 140 -100 140 {}
T {en} -95 132 0 0 0.2 0.2 {}
B 5 -142.5 177 -137.5 182 {name=pd dir=in}
L 7 -140 180 -100 180 {}
T {pd} -95 172 0 0 0.2 0.2 {}
B 5 -142.5 217 -137.5 222 {name=cal dir=in}
L 7 -140 220 -100 220 {}
T {cal} -95 212 0 0 0.2 0.2 {}
B 5 137.5 17 142.5 22 {name=phi_top dir=out}
L 7 100 20 140 20 {}
T {phi_top} 95 12 0 1 0.2 0.2 {}
B 5 137.5 57 142.5 62 {name=phi_in dir=out}
L 7 100 60 140 60 {}
T {phi_in} 95 52 0 1 0.2 0.2 {}
B 5 137.5 97 142.5 102 {name=cmall dir=out}
L 7 100 100 140 100 {}
T {cmall} 95 92 0 1 0.2 0.2 {}
B 5 137.5 137 142.5 142 {name=cmallb dir=out}
L 7 100 140 140 140 {}
T {cmallb} 95 132 0 1 0.2 0.2 {}
B 5 137.5 177 142.5 182 {name=calb dir=out}
L 7 100 180 140 180 {}
T {calb} 95 172 0 1 0.2 0.2 {}
B 5 137.5 217 142.5 222 {name=cm0 dir=out}
L 7 100 220 140 220 {}
T {cm0} 95 212 0 1 0.2 0.2 {}
B 5 137.5 257 142.5 262 {name=cvs dir=out}
L 7 100 260 140 260 {}
T {cvs} 95 252 0 1 0.2 0.2 {}
B 5 137.5 297 142.5 302 {name=clr dir=out}
L 7 100 300 140 300 {}
T {clr} 95 292 0 1 0.2 0.2 {}
B 5 137.5 337 142.5 342 {name=frz dir=out}
L 7 100 340 140 340 {}
T {frz} 95 332 0 1 0.2 0.2 {}
T {@symname} -90 -50 0 0 0.25 0.25 {}
T {@name} 0 400 0 0 0.2 0.2 {}
T {phase generator, wake-up latches, conversion enable, freeze} -90 425 0 0 0.15 0.15 {}
