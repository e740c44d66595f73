v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist finger_cap"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 0 -10 0 {}
L 4 10 0 40 0 {}
L 4 -10 -20 -10 20 {}
L 4 10 -20 10 20 {}
L 4 -6 -20 -6 14 {}
L 4 6 -14 6 20 {}
L 4 0 20 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -35 -15 0 0 0.15 0.15 {}
T {b} 30 -15 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@name} -20 -40 0 0 0.2 0.2 {}
T {finger_cap} -20 45 0 0 0.2 0.2 {}
