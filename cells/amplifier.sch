v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {bias diode} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=MT l=8u w=w_tail ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
T {tail, IBIAS x w_tail/4u} 390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 100 0 0 {name=M1 l=l_in w=w_in ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=F1}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=TAIL}
T {input pair, own well, sized per instance} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=M2 l=l_in w=w_in ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=F2}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MS1 l=l_top w=w_top ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=G}
C {lab_pin.sym} 1160 130 0 1 {name=l19 lab=P1}
C {lab_pin.sym} 1160 100 0 1 {name=l20 lab=VDD}
T {output mirror, strong inversion, sized per instance} 1170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MS2 l=l_top w=w_top ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=G}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=P2}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=MPC1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l25 lab=P1}
C {lab_pin.sym} 80 320 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 120 350 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 120 320 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 320 0 0 {name=MPC2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=P2}
C {lab_pin.sym} 340 320 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 380 350 0 1 {name=l31 lab=X2}
C {lab_pin.sym} 380 320 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=MNC1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 600 320 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} 640 350 0 1 {name=l35 lab=F1}
C {lab_pin.sym} 640 320 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 320 0 0 {name=MNC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 290 0 1 {name=l37 lab=X2}
C {lab_pin.sym} 860 320 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 900 350 0 1 {name=l39 lab=F2}
C {lab_pin.sym} 900 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 320 0 0 {name=MM1 l=l_sink w=w_sink ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l41 lab=F1}
C {lab_pin.sym} 1120 320 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 1160 350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1160 320 0 1 {name=l44 lab=VSS}
T {folding sinks, moderate inversion, sized per instance} 1170 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MM2 l=l_sink w=w_sink ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l45 lab=F2}
C {lab_pin.sym} 1380 320 0 0 {name=l46 lab=SB}
C {lab_pin.sym} 1420 350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 320 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 540 0 0 {name=MW1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=G}
C {lab_pin.sym} 80 540 0 0 {name=l50 lab=NCHOP}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=X2}
C {lab_pin.sym} 120 540 0 1 {name=l52 lab=VDD}
T {output chopper swaps diode and output} 130 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 540 0 0 {name=MW2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 340 540 0 0 {name=l54 lab=NCHOP}
C {lab_pin.sym} 380 570 0 1 {name=l55 lab=X1}
C {lab_pin.sym} 380 540 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 540 0 0 {name=MW3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l57 lab=G}
C {lab_pin.sym} 600 540 0 0 {name=l58 lab=NCHOPB}
C {lab_pin.sym} 640 570 0 1 {name=l59 lab=X1}
C {lab_pin.sym} 640 540 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 540 0 0 {name=MW4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 510 0 1 {name=l61 lab=Y}
C {lab_pin.sym} 860 540 0 0 {name=l62 lab=NCHOPB}
C {lab_pin.sym} 900 570 0 1 {name=l63 lab=X2}
C {lab_pin.sym} 900 540 0 1 {name=l64 lab=VDD}
T {p-channel, since X1 and X2 sit about 1 V below VDD, and 1u/1u for little swap charge} 130 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 540 0 0 {name=RZ w=1u l=l_zero model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 510 0 1 {name=l65 lab=Y}
C {lab_pin.sym} 1140 570 0 1 {name=l66 lab=CMIL}
T {nulling resistor, 155 k at l_zero=600u} 1170 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=MO l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=l68 lab=Y}
C {lab_pin.sym} 120 790 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 120 760 0 1 {name=l70 lab=VDD}
T {second stage, moderate inversion, 60u/2u to keep Y small against the Miller capacitor} 130 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 760 0 0 {name=MOL l=2u w=w_load ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 340 760 0 0 {name=l72 lab=LB}
C {lab_pin.sym} 380 790 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 380 760 0 1 {name=l74 lab=VSS}
T {load, IBIAS x w_load/4u} 390 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 760 0 0 {name=MVN l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 600 760 0 0 {name=l76 lab=IBIAS}
C {lab_pin.sym} 640 790 0 1 {name=l77 lab=VCN}
C {lab_pin.sym} 640 760 0 1 {name=l78 lab=VDD}
T {cascode biases} 650 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 760 0 0 {name=MDN l=2u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l79 lab=VCN}
C {lab_pin.sym} 860 760 0 0 {name=l80 lab=VCN}
C {lab_pin.sym} 900 790 0 1 {name=l81 lab=M}
C {lab_pin.sym} 900 760 0 1 {name=l82 lab=VSS}
T {16 x the cascode density} 910 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 760 0 0 {name=MDM l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 1 {name=l83 lab=M}
C {lab_pin.sym} 1120 760 0 0 {name=l84 lab=M}
C {lab_pin.sym} 1160 790 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1160 760 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 760 0 0 {name=MVP l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l87 lab=VCP}
C {lab_pin.sym} 1380 760 0 0 {name=l88 lab=M}
C {lab_pin.sym} 1420 790 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1420 760 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=MDP l=28u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 80 980 0 0 {name=l92 lab=VCP}
C {lab_pin.sym} 120 1010 0 1 {name=l93 lab=VCP}
C {lab_pin.sym} 120 980 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 980 0 0 {name=MRT l=8u w=w_tail ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 950 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 340 980 0 0 {name=l96 lab=IBIAS}
C {lab_pin.sym} 380 1010 0 1 {name=l97 lab=SB}
C {lab_pin.sym} 380 980 0 1 {name=l98 lab=VDD}
T {sink bias: a tail and two top sources into two sinks} 390 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 980 0 0 {name=MRS l=l_top w=w_top ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 600 980 0 0 {name=l100 lab=IBIAS}
C {lab_pin.sym} 640 1010 0 1 {name=l101 lab=SB}
C {lab_pin.sym} 640 980 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 980 0 0 {name=MRD l=l_sink w=w_sink ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 950 0 1 {name=l103 lab=SB}
C {lab_pin.sym} 860 980 0 0 {name=l104 lab=SB}
C {lab_pin.sym} 900 1010 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 900 980 0 1 {name=l106 lab=VSS}
T {so that each sink carries half the tail and one top source} 390 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 980 0 0 {name=MLR l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 950 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1120 980 0 0 {name=l108 lab=IBIAS}
C {lab_pin.sym} 1160 1010 0 1 {name=l109 lab=LB}
C {lab_pin.sym} 1160 980 0 1 {name=l110 lab=VDD}
T {load bias at IBIAS, its own diode} 1170 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 980 0 0 {name=MLD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l111 lab=LB}
C {lab_pin.sym} 1380 980 0 0 {name=l112 lab=LB}
C {lab_pin.sym} 1420 1010 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1420 980 0 1 {name=l114 lab=VSS}
T {A diode of its own holds the load's gate against its Cgd when OUT follows a supply step} 1170 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MIC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 80 1200 0 0 {name=l116 lab=CHOP}
C {lab_pin.sym} 120 1230 0 1 {name=l117 lab=NCHOP}
C {lab_pin.sym} 120 1200 0 1 {name=l118 lab=VDD}
T {inverted chopper lines, both high in the break, small since they drive four 1u/1u gates} 130 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1200 0 0 {name=MNIC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l119 lab=NCHOP}
C {lab_pin.sym} 340 1200 0 0 {name=l120 lab=CHOP}
C {lab_pin.sym} 380 1230 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 380 1200 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1200 0 0 {name=MICB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 600 1200 0 0 {name=l124 lab=CHOPB}
C {lab_pin.sym} 640 1230 0 1 {name=l125 lab=NCHOPB}
C {lab_pin.sym} 640 1200 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1200 0 0 {name=MNICB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l127 lab=NCHOPB}
C {lab_pin.sym} 860 1200 0 0 {name=l128 lab=CHOPB}
C {lab_pin.sym} 900 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 900 1200 0 1 {name=l130 lab=VSS}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -520 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=CHOP}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=CHOPB}
C {iopin.sym} -200 -460 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -200 -440 0 0 {name=p9 lab=CMIL}
