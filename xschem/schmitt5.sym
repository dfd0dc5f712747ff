v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -12 5 -4 5 {}
L 4 -4 5 -4 -5 {}
L 4 -4 -5 4 -5 {}
L 4 -20 20 15 0 {}
L 4 -40 0 -20 0 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -11 {}
L 4 0 11 0 40 {}
A 4 20 0 5 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -20 -35 0 1 0.15 0.15 {}
