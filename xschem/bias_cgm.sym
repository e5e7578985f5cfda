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
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 7 60 0 100 0 {}
T {vdd} 55 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 7 60 20 100 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 7 -100 40 -60 40 {}
T {en} -55 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vref dir=in}
L 7 -100 60 -60 60 {}
T {vref} -55 54 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=ib_vco dir=out}
L 7 60 80 100 80 {}
T {ib_vco} 55 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=ib_d1 dir=out}
L 7 60 100 100 100 {}
T {ib_d1} 55 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ib_d2 dir=out}
L 7 60 120 100 120 {}
T {ib_d2} 55 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=ib_ob dir=out}
L 7 60 140 100 140 {}
T {ib_ob} 55 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=ib_lv dir=out}
L 7 60 160 100 160 {}
T {ib_lv} 55 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=ib_ld dir=out}
L 7 60 180 100 180 {}
T {ib_ld} 55 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=ip dir=out}
L 7 60 200 100 200 {}
T {ip} 55 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=ii dir=out}
L 7 60 220 100 220 {}
T {ii} 55 214 0 1 0.15 0.15 {}
T {@symname} -30 265 0 0 0.2 0.2 {}
