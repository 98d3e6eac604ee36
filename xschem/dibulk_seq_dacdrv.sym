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
L 4 -100 460 100 460 {}
L 4 -100 -20 -100 460 {}
L 4 100 -20 100 460 {}
B 5 -142.5 17 -137.5 22 {name=avdd dir=inout}
L 7 -140 20 -100 20 {}
T {avdd} -95 12 0 0 0.2 0.2 {}
B 5 -142.5 57 -137.5 62 {name=vg dir=inout}
L 7 -140 60 -100 60 {}
T {vg} -95 52 0 0 0.2 0.2 {}
B 5 -142.5 97 -137.5 102 {name=vdac dir=inout}
L 7 -140 100 -100 100 {}
T {vdac} -95 92 0 0 0.2 0.2 {}
B 5 -142.5 137 -137.5 142 {name=avss dir=inout}
L 7 -140 140 -100 140 {}
T {avss} -95 132 0 0 0.2 0.2 {}
B 5 -142.5 177 -137.5 182 {name=frz dir=in}
L 7 -140 180 -100 180 {}
T {frz} -95 172 0 0 0.2 0.2 {}
B 5 -142.5 217 -137.5 222 {name=fired dir=in}
L 7 -140 220 -100 220 {}
T {fired} -95 212 0 0 0.2 0.2 {}
B 5 -142.5 257 -137.5 262 {name=fp dir=in}
L 7 -140 260 -100 260 {}
T {fp} -95 252 0 0 0.2 0.2 {}
B 5 -142.5 297 -137.5 302 {name=cmall dir=in}
L 7 -140 300 -100 300 {}
T {cmall} -95 292 0 0 0.2 0.2 {}
B 5 -142.5 337 -137.5 342 {name=cmallb dir=in}
L 7 -140 340 -100 340 {}
T {cmallb} -95 332 0 0 0.2 0.2 {}
B 5 -142.5 377 -137.5 382 {name=calb dir=in}
L 7 -140 380 -100 380 {}
T {calb} -95 372 0 0 0.2 0.2 {}
B 5 137.5 17 142.5 22 {name=cm dir=out}
L 7 100 20 140 20 {}
T {cm} 95 12 0 1 0.2 0.2 {}
B 5 137.5 57 142.5 62 {name=up dir=out}
L 7 100 60 140 60 {}
T {up} 95 52 0 1 0.2 0.2 {}
B 5 137.5 97 142.5 102 {name=dn dir=out}
L 7 100 100 140 100 {}
T {dn} 95 92 0 1 0.2 0.2 {}
B 5 137.5 137 142.5 142 {name=rep dir=out}
L 7 100 140 140 140 {}
T {rep} 95 132 0 1 0.2 0.2 {}
B 5 -142.5 417 -137.5 422 {name=cal dir=in}
L 7 -140 420 -100 420 {}
T {cal} -95 412 0 0 0.2 0.2 {}
T {@symname} -90 -50 0 0 0.25 0.25 {}
T {@name} 0 480 0 0 0.2 0.2 {}
T {DAC driver of one group and the replica that starts the next stage} -90 505 0 0 0.15 0.15 {}
