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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 7 -100 0 -60 0 {}
T {up} -55 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 7 -100 20 -60 20 {}
T {upb} -55 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 7 -100 40 -60 40 {}
T {dn} -55 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 7 -100 60 -60 60 {}
T {dnb} -55 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
L 7 -100 80 -60 80 {}
T {en} -55 74 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vp dir=inout}
L 7 60 100 100 100 {}
T {vp} 55 94 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vmid dir=in}
L 7 -100 120 -60 120 {}
T {vmid} -55 114 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=ip dir=inout}
L 7 60 140 100 140 {}
T {ip} 55 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=vdda dir=inout}
L 7 60 160 100 160 {}
T {vdda} 55 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=vss dir=inout}
L 7 60 180 100 180 {}
T {vss} 55 174 0 1 0.15 0.15 {}
T {@symname} -30 225 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
