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
L 4 -100 300 100 300 {}
L 4 -100 -20 -100 300 {}
L 4 100 -20 100 300 {}
B 5 -142.5 17 -137.5 22 {name=avdd dir=inout}
L 7 -140 20 -100 20 {}
T {avdd} -95 12 0 0 0.2 0.2 {}
B 5 -142.5 57 -137.5 62 {name=vg dir=inout}
L 7 -140 60 -100 60 {}
T {vg} -95 52 0 0 0.2 0.2 {}
B 5 -142.5 97 -137.5 102 {name=avss dir=inout}
L 7 -140 100 -100 100 {}
T {avss} -95 92 0 0 0.2 0.2 {}
B 5 -142.5 137 -137.5 142 {name=clr dir=in}
L 7 -140 140 -100 140 {}
T {clr} -95 132 0 0 0.2 0.2 {}
B 5 -142.5 177 -137.5 182 {name=outp dir=in}
L 7 -140 180 -100 180 {}
T {outp} -95 172 0 0 0.2 0.2 {}
B 5 -142.5 217 -137.5 222 {name=outn dir=in}
L 7 -140 220 -100 220 {}
T {outn} -95 212 0 0 0.2 0.2 {}
B 5 -142.5 257 -137.5 262 {name=start dir=in}
L 7 -140 260 -100 260 {}
T {start} -95 252 0 0 0.2 0.2 {}
B 5 137.5 17 142.5 22 {name=fired dir=out}
L 7 100 20 140 20 {}
T {fired} 95 12 0 1 0.2 0.2 {}
B 5 137.5 57 142.5 62 {name=clkc dir=out}
L 7 100 60 140 60 {}
T {clkc} 95 52 0 1 0.2 0.2 {}
B 5 137.5 97 142.5 102 {name=fp dir=out}
L 7 100 100 140 100 {}
T {fp} 95 92 0 1 0.2 0.2 {}
T {@symname} -90 -50 0 0 0.25 0.25 {}
T {@name} 0 320 0 0 0.2 0.2 {}
T {chain stage: valid sensing, fired flag, comparator clock} -90 345 0 0 0.15 0.15 {}
