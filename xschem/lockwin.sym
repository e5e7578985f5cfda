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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 7 -100 0 -60 0 {}
T {up} -55 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=dn dir=in}
L 7 -100 20 -60 20 {}
T {dn} -55 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ref dir=in}
L 7 -100 40 -60 40 {}
T {ref} -55 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=phase_ok dir=out}
L 7 60 60 100 60 {}
T {phase_ok} 55 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vddd dir=inout}
L 7 60 80 100 80 {}
T {vddd} 55 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 7 60 100 100 100 {}
T {vss} 55 94 0 1 0.15 0.15 {}
T {@symname} -30 145 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
