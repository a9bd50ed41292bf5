v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @w_in=64u @l_in=4u @w_tail=4u @w_top=2u @l_top=16u @w_sink=17u @l_sink=12u @w_load=36u @l_zero=600u @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 -40 100 40 100 {}
L 4 -40 -100 -40 100 {}
L 4 40 -100 40 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDD dir=inout}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VSS dir=inout}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=INP dir=in}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INN dir=in}
L 4 -60 -20 -40 -20 {}
B 5 57.5 -82.5 62.5 -77.5 {name=OUT dir=out}
L 4 60 -80 40 -80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=CHOP dir=in}
L 4 -60 0 -40 0 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CHOPB dir=in}
L 4 -60 20 -40 20 {}
B 5 57.5 -62.5 62.5 -57.5 {name=IBIAS dir=inout}
L 4 60 -60 40 -60 {}
B 5 57.5 -42.5 62.5 -37.5 {name=CMIL dir=inout}
L 4 60 -40 40 -40 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -120 0 0 0.2 0.2 {}
T {Netlisted as the top of its own file, xschem writes only the @ tokens
ahead of @symname onto the .subckt line, so the size defaults sit there.} -40 120 0 0 0.15 0.15 {}
