v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -40 -20 -30 -20 {}
L 4 -40 0 -30 0 {}
L 4 -40 20 -30 20 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=NB dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=CX dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -27 -25 0 0 0.1 0.1 {}
T {NB} -27 -5 0 0 0.1 0.1 {}
T {CX} -27 15 0 0 0.1 0.1 {}
T {@symname} -20 -5 0 0 0.12 0.12 {}
T {@name} -30 -45 0 1 0.15 0.15 {}
