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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -63 -3 -57 3 {name=inp dir=inout}
L 4 -80 0 -60 0 {}
T {inp} -55 -5 0 0 0.15 0.15 {}
B 5 -63 17 -57 23 {name=inn dir=inout}
L 4 -80 20 -60 20 {}
T {inn} -55 15 0 0 0.15 0.15 {}
B 5 -63 37 -57 43 {name=vbias dir=inout}
L 4 -80 40 -60 40 {}
T {vbias} -55 35 0 0 0.15 0.15 {}
B 5 -63 57 -57 63 {name=vcm dir=inout}
L 4 -80 60 -60 60 {}
T {vcm} -55 55 0 0 0.15 0.15 {}
B 5 -63 77 -57 83 {name=start dir=inout}
L 4 -80 80 -60 80 {}
T {start} -55 75 0 0 0.15 0.15 {}
B 5 -63 97 -57 103 {name=vout dir=inout}
L 4 -80 100 -60 100 {}
T {vout} -55 95 0 0 0.15 0.15 {}
B 5 -63 117 -57 123 {name=vfb dir=inout}
L 4 -80 120 -60 120 {}
T {vfb} -55 115 0 0 0.15 0.15 {}
B 5 -63 137 -57 143 {name=vdd dir=inout}
L 4 -80 140 -60 140 {}
T {vdd} -55 135 0 0 0.15 0.15 {}
B 5 -63 157 -57 163 {name=vss dir=inout}
L 4 -80 160 -60 160 {}
T {vss} -55 155 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.2 0.2 {}
T {@name} 0 205 0 0 0.2 0.2 {}
