v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -25 20 -25 {}
L 4 20 -25 20 25 {}
L 4 20 25 -20 25 {}
L 4 -20 25 -20 -25 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -25 {}
L 4 0 25 0 40 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -18 -5 0 0 0.12 0.12 {}
T {@name} -20 -40 0 1 0.15 0.15 {}
