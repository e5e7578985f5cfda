v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 60 -160 60 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=ip dir=in}
L 7 -100 -140 -60 -140 {}
T {ip} -55 -146 0 0 0.15 0.15 {}
B 5 -102.5 -96.5 -97.5 -91.5 {name=in dir=in}
L 7 -100 -94 -60 -94 {}
T {in} -55 -100 0 0 0.15 0.15 {}
B 5 97.5 -50.5 102.5 -45.5 {name=op dir=out}
L 7 60 -48 100 -48 {}
T {op} 55 -54 0 1 0.15 0.15 {}
B 5 97.5 -4.5 102.5 0.5 {name=on dir=out}
L 7 60 -2 100 -2 {}
T {on} 55 -8 0 1 0.15 0.15 {}
B 5 -102.5 41.5 -97.5 46.5 {name=ib dir=in}
L 7 -100 44 -60 44 {}
T {ib} -55 38 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vddd dir=inout}
L 7 -100 90 -60 90 {}
T {vddd} -55 84 0 0 0.15 0.15 {}
B 5 -102.5 133.5 -97.5 138.5 {name=vss dir=inout}
L 7 -100 136 -60 136 {}
T {vss} -55 130 0 0 0.15 0.15 {}
T {@symname} -40 -180 0 0 0.2 0.2 {}
T {@name} -40 165 0 0 0.2 0.2 {}
