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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 -142.5 17 -137.5 22 {name=avdd dir=inout}
L 7 -140 20 -100 20 {}
T {avdd} -95 12 0 0 0.2 0.2 {}
B 5 -142.5 57 -137.5 62 {name=avss dir=inout}
L 7 -140 60 -100 60 {}
T {avss} -95 52 0 0 0.2 0.2 {}
B 5 -142.5 97 -137.5 102 {name=off dir=in}
L 7 -140 100 -100 100 {}
T {off} -95 92 0 0 0.2 0.2 {}
B 5 137.5 17 142.5 22 {name=rail dir=out}
L 7 100 20 140 20 {}
T {rail} 95 12 0 1 0.2 0.2 {}
T {@symname} -90 -50 0 0 0.25 0.25 {}
T {@name} 0 160 0 0 0.2 0.2 {}
T {high-Vt header with a clamp} -90 185 0 0 0.15 0.15 {}
