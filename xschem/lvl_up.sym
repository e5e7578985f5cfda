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
B 5 -102.5 7.5 -97.5 12.5 {name=in dir=in}
L 7 -100 10 -60 10 {}
T {in} -55 4 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=out dir=out}
L 7 60 10 100 10 {}
T {out} 55 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vddd dir=inout}
L 7 60 30 100 30 {}
T {vddd} 55 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=vdda dir=inout}
L 7 60 50 100 50 {}
T {vdda} 55 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
L 7 60 70 100 70 {}
T {vss} 55 64 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
