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
B 5 97.5 -2.5 102.5 2.5 {name=tail dir=inout}
L 7 60 0 100 0 {}
T {tail} 55 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t4 dir=in}
L 7 -100 20 -60 20 {}
T {t4} -55 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t3 dir=in}
L 7 -100 40 -60 40 {}
T {t3} -55 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t2 dir=in}
L 7 -100 60 -60 60 {}
T {t2} -55 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t1 dir=in}
L 7 -100 80 -60 80 {}
T {t1} -55 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=t0 dir=in}
L 7 -100 100 -60 100 {}
T {t0} -55 94 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vddv dir=inout}
L 7 60 120 100 120 {}
T {vddv} 55 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 7 60 140 100 140 {}
T {vss} 55 134 0 1 0.15 0.15 {}
T {@symname} -50 185 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
