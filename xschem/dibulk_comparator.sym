v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 130 -150 130 150 {}
L 4 130 150 -130 150 {}
L 4 -130 150 -130 -150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=avdd dir=inout}
L 4 0 -170 0 -150 {}
T {avdd} 5 -145 0 0 0.2 0.2 {}
B 5 -2.5 167.5 2.5 172.5 {name=avss dir=inout}
L 4 0 150 0 170 {}
T {avss} 5 125 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=inp dir=in}
L 4 -150 -100 -130 -100 {}
T {inp} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inn dir=in}
L 4 -150 -60 -130 -60 {}
T {inn} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=wl dir=inout}
L 4 -150 -20 -130 -20 {}
T {wl} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=wr dir=inout}
L 4 -150 20 -130 20 {}
T {wr} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=clk dir=in}
L 4 -150 60 -130 60 {}
T {clk} -125 54 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=outp dir=out}
L 4 130 -100 150 -100 {}
T {outp} 125 -106 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=outn dir=out}
L 4 130 -60 150 -60 {}
T {outn} 125 -66 0 1 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=clr dir=in}
L 4 -150 100 -130 100 {}
T {clr} -125 94 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=q dir=out}
L 4 130 20 150 20 {}
T {q} 125 14 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=qb dir=out}
L 4 130 60 150 60 {}
T {qb} 125 54 0 1 0.2 0.2 {}
T {@symname} -130 -185 0 0 0.25 0.25 {}
T {@name} -130 155 0 0 0.25 0.25 {}
T {StrongARM} -45 -10 0 0 0.2 0.2 {}
T {+ NOR SR latch} -60 10 0 0 0.15 0.15 {}
T {q = 1: v(inp) - v(inn) > theta} -80 -45 0 0 0.12 0.12 {}
