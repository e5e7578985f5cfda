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
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 97.5 -2.5 102.5 2.5 {name=vin dir=inout}
L 7 60 0 100 0 {}
T {vin} 55 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vref dir=in}
L 7 -100 20 -60 20 {}
T {vref} -55 14 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vout dir=inout}
L 7 60 40 100 40 {}
T {vout} 55 34 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=in}
L 7 -100 60 -60 60 {}
T {ib} -55 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
L 7 -100 80 -60 80 {}
T {en} -55 74 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=pgood dir=out}
L 7 60 100 100 100 {}
T {pgood} 55 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
L 7 60 120 100 120 {}
T {vss} 55 114 0 1 0.15 0.15 {}
T {@symname} -30 165 0 0 0.2 0.2 {}
