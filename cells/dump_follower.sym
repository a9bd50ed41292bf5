v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 40 40 40 {}
L 4 -40 -60 -40 40 {}
L 4 40 -60 40 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=INP dir=in}
L 4 -60 0 -40 0 {}
B 5 -62.5 17.5 -57.5 22.5 {name=INN dir=in}
L 4 -60 20 -40 20 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
L 4 60 0 40 0 {}
B 5 57.5 17.5 62.5 22.5 {name=IBIAS dir=inout}
L 4 60 20 40 20 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
