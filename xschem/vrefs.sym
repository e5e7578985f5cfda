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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdda dir=inout}
L 7 60 0 100 0 {}
T {vdda} 55 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vddd dir=inout}
L 7 60 20 100 20 {}
T {vddd} 55 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=fast dir=in}
L 7 -100 40 -60 40 {}
T {fast} -55 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vref dir=out}
L 7 60 60 100 60 {}
T {vref} 55 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vmid dir=out}
L 7 60 80 100 80 {}
T {vmid} 55 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vbv dir=out}
L 7 60 100 100 100 {}
T {vbv} 55 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ready dir=out}
L 7 60 120 100 120 {}
T {ready} 55 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 7 60 140 100 140 {}
T {vss} 55 134 0 1 0.15 0.15 {}
T {@symname} -30 185 0 0 0.2 0.2 {}
