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
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=inout}
L 7 60 0 100 0 {}
T {outp} 55 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
L 7 60 20 100 20 {}
T {outn} 55 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b6 dir=in}
L 7 -100 40 -60 40 {}
T {b6} -55 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b5 dir=in}
L 7 -100 60 -60 60 {}
T {b5} -55 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=b4 dir=in}
L 7 -100 80 -60 80 {}
T {b4} -55 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=b3 dir=in}
L 7 -100 100 -60 100 {}
T {b3} -55 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=b2 dir=in}
L 7 -100 120 -60 120 {}
T {b2} -55 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=b1 dir=in}
L 7 -100 140 -60 140 {}
T {b1} -55 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=b0 dir=in}
L 7 -100 160 -60 160 {}
T {b0} -55 154 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=vddv dir=inout}
L 7 60 180 100 180 {}
T {vddv} 55 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=vss dir=inout}
L 7 60 200 100 200 {}
T {vss} 55 194 0 1 0.15 0.15 {}
T {@symname} -50 245 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
