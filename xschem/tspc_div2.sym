v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=clk dir=in}
L 7 -100 -100 -60 -100 {}
T {clk} -55 -106 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=q dir=out}
L 7 60 -50 100 -50 {}
T {q} 55 -56 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 7 60 0 100 0 {}
T {qb} 55 -6 0 1 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vdd dir=inout}
L 7 -100 50 -60 50 {}
T {vdd} -55 44 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 7 -100 100 -60 100 {}
T {vss} -55 94 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
