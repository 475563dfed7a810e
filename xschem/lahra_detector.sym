v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -63 -3 -57 3 {name=rfin dir=inout}
L 4 -80 0 -60 0 {}
T {rfin} -55 -5 0 0 0.15 0.15 {}
B 5 -63 17 -57 23 {name=op dir=inout}
L 4 -80 20 -60 20 {}
T {op} -55 15 0 0 0.15 0.15 {}
B 5 -63 37 -57 43 {name=on dir=inout}
L 4 -80 40 -60 40 {}
T {on} -55 35 0 0 0.15 0.15 {}
B 5 -63 57 -57 63 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 55 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.2 0.2 {}
T {@name} 0 105 0 0 0.2 0.2 {}
