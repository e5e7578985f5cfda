v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 97.5 -2.5 102.5 2.5 {name=x dir=inout}
L 7 60 0 100 0 {}
T {x} 55 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=in}
L 7 -100 20 -60 20 {}
T {ib} -55 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=byp dir=in}
L 7 -100 40 -60 40 {}
T {byp} -55 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 60 60 100 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
T {@symname} -50 105 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
