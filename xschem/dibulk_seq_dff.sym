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
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
B 5 -142.5 17 -137.5 22 {name=vg dir=inout}
L 7 -140 20 -100 20 {}
T {vg} -95 12 0 0 0.2 0.2 {}
B 5 -142.5 57 -137.5 62 {name=avss dir=inout}
L 7 -140 60 -100 60 {}
T {avss} -95 52 0 0 0.2 0.2 {}
B 5 -142.5 97 -137.5 102 {name=pd dir=in}
L 7 -140 100 -100 100 {}
T {pd} -95 92 0 0 0.2 0.2 {}
B 5 -142.5 137 -137.5 142 {name=clk_g dir=in}
L 7 -140 140 -100 140 {}
T {clk_g} -95 132 0 0 0.2 0.2 {}
B 5 -142.5 177 -137.5 182 {name=qb dir=in}
L 7 -140 180 -100 180 {}
T {qb} -95 172 0 0 0.2 0.2 {}
B 5 137.5 17 142.5 22 {name=d dir=out}
L 7 100 20 140 20 {}
T {d} 95 12 0 1 0.2 0.2 {}
B 5 137.5 57 142.5 62 {name=qi dir=out}
L 7 100 60 140 60 {}
T {qi} 95 52 0 1 0.2 0.2 {}
T {@symname} -90 -50 0 0 0.25 0.25 {}
T {@name} 0 240 0 0 0.2 0.2 {}
T {output register bit (TSPC), held low in power-down} -90 265 0 0 0.15 0.15 {}
