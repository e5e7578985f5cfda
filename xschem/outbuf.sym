v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 100 60 100 {}
L 4 -60 -10 -60 100 {}
L 4 60 -10 60 100 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ip dir=in}
L 7 -100 10 -60 10 {}
T {ip} -55 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in dir=in}
L 7 -100 30 -60 30 {}
T {in} -55 24 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=op dir=out}
L 7 60 10 100 10 {}
T {op} 55 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=on dir=out}
L 7 60 30 100 30 {}
T {on} 55 24 0 1 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ib dir=in}
L 7 -100 50 -60 50 {}
T {ib} -55 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vb dir=out}
L 7 -100 70 -60 70 {}
T {vb} -55 64 0 0 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=vddv dir=inout}
L 7 60 50 100 50 {}
T {vddv} 55 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
L 7 60 70 100 70 {}
T {vss} 55 64 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
