v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I_BE converter, 600 um2 units} 0 -760 0 0 0.2 0.2 {}
T {wide-swing cascodes on PC} 0 -400 0 0 0.2 0.2 {}
T {I_BE/8 copy} 1800 -760 0 0 0.2 0.2 {}
T {I_BE/32, four units in series} 2100 -760 0 0 0.2 0.2 {}
T {PTAT sink diode, 500 um2 units} 0 140 0 0 0.2 0.2 {}
T {cascodes on NC} 0 800 0 0 0.2 0.2 {}
T {I_PTAT/8 copy} 1800 140 0 0 0.2 0.2 {}
T {3 I_PTAT/8 as three units} 2100 140 0 0 0.2 0.2 {}
T {steering, small gates for low charge} 3000 -760 0 0 0.2 0.2 {}
T {The NMOS halves overlap in the gap. The PMOS halves, driven through local inverters,} 3000 -730 0 0 0.2 0.2 {}
T {carry I1 where the NMOS halves stop conducting near INT = 1.9 V at 3.0 V and -40 C.} 3000 -705 0 0 0.2 0.2 {}
T {gap isolation, about 50 kohm} 4900 -760 0 0 0.2 0.2 {}
T {Equal resistors on both sides keep a copy drain still when it changes side,} 4900 -730 0 0 0.2 0.2 {}
T {and they keep the follower stable while the gap ties DUMP to INT.} 4900 -705 0 0 0.2 0.2 {}
T {dump follower} 3000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MBE1 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=be1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MBC1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=be1}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=RBE}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MBE2 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 220 -570 0 1 {name=l11 lab=be2}
C {lab_pin.sym} 220 -600 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -480 0 0 {name=MBC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l13 lab=be2}
C {lab_pin.sym} 180 -480 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 220 -450 0 1 {name=l15 lab=RBE}
C {lab_pin.sym} 220 -480 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MBE3 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 420 -570 0 1 {name=l19 lab=be3}
C {lab_pin.sym} 420 -600 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=MBC3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l21 lab=be3}
C {lab_pin.sym} 380 -480 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 420 -450 0 1 {name=l23 lab=RBE}
C {lab_pin.sym} 420 -480 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MBE4 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 620 -570 0 1 {name=l27 lab=be4}
C {lab_pin.sym} 620 -600 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=MBC4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l29 lab=be4}
C {lab_pin.sym} 580 -480 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 620 -450 0 1 {name=l31 lab=RBE}
C {lab_pin.sym} 620 -480 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MBE5 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 820 -570 0 1 {name=l35 lab=be5}
C {lab_pin.sym} 820 -600 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MBC5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l37 lab=be5}
C {lab_pin.sym} 780 -480 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 820 -450 0 1 {name=l39 lab=RBE}
C {lab_pin.sym} 820 -480 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MBE6 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1020 -570 0 1 {name=l43 lab=be6}
C {lab_pin.sym} 1020 -600 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -480 0 0 {name=MBC6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l45 lab=be6}
C {lab_pin.sym} 980 -480 0 0 {name=l46 lab=PC}
C {lab_pin.sym} 1020 -450 0 1 {name=l47 lab=RBE}
C {lab_pin.sym} 1020 -480 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MBE7 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1220 -570 0 1 {name=l51 lab=be7}
C {lab_pin.sym} 1220 -600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=MBC7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l53 lab=be7}
C {lab_pin.sym} 1180 -480 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 1220 -450 0 1 {name=l55 lab=RBE}
C {lab_pin.sym} 1220 -480 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=MBE8 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1420 -570 0 1 {name=l59 lab=be8}
C {lab_pin.sym} 1420 -600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -480 0 0 {name=MBC8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l61 lab=be8}
C {lab_pin.sym} 1380 -480 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 1420 -450 0 1 {name=l63 lab=RBE}
C {lab_pin.sym} 1420 -480 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=MXE l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 1820 -570 0 1 {name=l67 lab=xe}
C {lab_pin.sym} 1820 -600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -480 0 0 {name=MXC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 0 1 {name=l69 lab=xe}
C {lab_pin.sym} 1780 -480 0 0 {name=l70 lab=PC}
C {lab_pin.sym} 1820 -450 0 1 {name=l71 lab=N1}
C {lab_pin.sym} 1820 -480 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=MQE1 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2080 -600 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 2120 -570 0 1 {name=l75 lab=q1}
C {lab_pin.sym} 2120 -600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -480 0 0 {name=MQE2 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l77 lab=q1}
C {lab_pin.sym} 2080 -480 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 2120 -450 0 1 {name=l79 lab=q2}
C {lab_pin.sym} 2120 -480 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -360 0 0 {name=MQE3 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l81 lab=q2}
C {lab_pin.sym} 2080 -360 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 2120 -330 0 1 {name=l83 lab=q3}
C {lab_pin.sym} 2120 -360 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -240 0 0 {name=MQE4 l=60u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l85 lab=q3}
C {lab_pin.sym} 2080 -240 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 2120 -210 0 1 {name=l87 lab=q4}
C {lab_pin.sym} 2120 -240 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -120 0 0 {name=MQC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l89 lab=q4}
C {lab_pin.sym} 2080 -120 0 0 {name=l90 lab=PC}
C {lab_pin.sym} 2120 -90 0 1 {name=l91 lab=N2}
C {lab_pin.sym} 2120 -120 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MDC1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l93 lab=COPY}
C {lab_pin.sym} -20 300 0 0 {name=l94 lab=NC}
C {lab_pin.sym} 20 330 0 1 {name=l95 lab=nd1}
C {lab_pin.sym} 20 300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MDU1 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l97 lab=nd1}
C {lab_pin.sym} -20 420 0 0 {name=l98 lab=COPY}
C {lab_pin.sym} 20 450 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MDC2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l101 lab=COPY}
C {lab_pin.sym} 180 300 0 0 {name=l102 lab=NC}
C {lab_pin.sym} 220 330 0 1 {name=l103 lab=nd2}
C {lab_pin.sym} 220 300 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=MDU2 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l105 lab=nd2}
C {lab_pin.sym} 180 420 0 0 {name=l106 lab=COPY}
C {lab_pin.sym} 220 450 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MDC3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l109 lab=COPY}
C {lab_pin.sym} 380 300 0 0 {name=l110 lab=NC}
C {lab_pin.sym} 420 330 0 1 {name=l111 lab=nd3}
C {lab_pin.sym} 420 300 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MDU3 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l113 lab=nd3}
C {lab_pin.sym} 380 420 0 0 {name=l114 lab=COPY}
C {lab_pin.sym} 420 450 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MDC4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l117 lab=COPY}
C {lab_pin.sym} 580 300 0 0 {name=l118 lab=NC}
C {lab_pin.sym} 620 330 0 1 {name=l119 lab=nd4}
C {lab_pin.sym} 620 300 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=MDU4 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l121 lab=nd4}
C {lab_pin.sym} 580 420 0 0 {name=l122 lab=COPY}
C {lab_pin.sym} 620 450 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 620 420 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MDC5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l125 lab=COPY}
C {lab_pin.sym} 780 300 0 0 {name=l126 lab=NC}
C {lab_pin.sym} 820 330 0 1 {name=l127 lab=nd5}
C {lab_pin.sym} 820 300 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MDU5 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l129 lab=nd5}
C {lab_pin.sym} 780 420 0 0 {name=l130 lab=COPY}
C {lab_pin.sym} 820 450 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MDC6 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l133 lab=COPY}
C {lab_pin.sym} 980 300 0 0 {name=l134 lab=NC}
C {lab_pin.sym} 1020 330 0 1 {name=l135 lab=nd6}
C {lab_pin.sym} 1020 300 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 420 0 0 {name=MDU6 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l137 lab=nd6}
C {lab_pin.sym} 980 420 0 0 {name=l138 lab=COPY}
C {lab_pin.sym} 1020 450 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 420 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MDC7 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l141 lab=COPY}
C {lab_pin.sym} 1180 300 0 0 {name=l142 lab=NC}
C {lab_pin.sym} 1220 330 0 1 {name=l143 lab=nd7}
C {lab_pin.sym} 1220 300 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 420 0 0 {name=MDU7 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l145 lab=nd7}
C {lab_pin.sym} 1180 420 0 0 {name=l146 lab=COPY}
C {lab_pin.sym} 1220 450 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MDC8 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l149 lab=COPY}
C {lab_pin.sym} 1380 300 0 0 {name=l150 lab=NC}
C {lab_pin.sym} 1420 330 0 1 {name=l151 lab=nd8}
C {lab_pin.sym} 1420 300 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MDU8 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l153 lab=nd8}
C {lab_pin.sym} 1380 420 0 0 {name=l154 lab=COPY}
C {lab_pin.sym} 1420 450 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1420 420 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MDC9 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l157 lab=COPY}
C {lab_pin.sym} -20 560 0 0 {name=l158 lab=NC}
C {lab_pin.sym} 20 590 0 1 {name=l159 lab=nd9}
C {lab_pin.sym} 20 560 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=MDU9 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l161 lab=nd9}
C {lab_pin.sym} -20 680 0 0 {name=l162 lab=COPY}
C {lab_pin.sym} 20 710 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=MDC10 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l165 lab=COPY}
C {lab_pin.sym} 180 560 0 0 {name=l166 lab=NC}
C {lab_pin.sym} 220 590 0 1 {name=l167 lab=nd10}
C {lab_pin.sym} 220 560 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 680 0 0 {name=MDU10 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l169 lab=nd10}
C {lab_pin.sym} 180 680 0 0 {name=l170 lab=COPY}
C {lab_pin.sym} 220 710 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 220 680 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=MDC11 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l173 lab=COPY}
C {lab_pin.sym} 380 560 0 0 {name=l174 lab=NC}
C {lab_pin.sym} 420 590 0 1 {name=l175 lab=nd11}
C {lab_pin.sym} 420 560 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 0 0 {name=MDU11 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l177 lab=nd11}
C {lab_pin.sym} 380 680 0 0 {name=l178 lab=COPY}
C {lab_pin.sym} 420 710 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 420 680 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 560 0 0 {name=MDC12 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l181 lab=COPY}
C {lab_pin.sym} 580 560 0 0 {name=l182 lab=NC}
C {lab_pin.sym} 620 590 0 1 {name=l183 lab=nd12}
C {lab_pin.sym} 620 560 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=MDU12 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l185 lab=nd12}
C {lab_pin.sym} 580 680 0 0 {name=l186 lab=COPY}
C {lab_pin.sym} 620 710 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 620 680 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=MDC13 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l189 lab=COPY}
C {lab_pin.sym} 780 560 0 0 {name=l190 lab=NC}
C {lab_pin.sym} 820 590 0 1 {name=l191 lab=nd13}
C {lab_pin.sym} 820 560 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 680 0 0 {name=MDU13 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l193 lab=nd13}
C {lab_pin.sym} 780 680 0 0 {name=l194 lab=COPY}
C {lab_pin.sym} 820 710 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 560 0 0 {name=MDC14 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l197 lab=COPY}
C {lab_pin.sym} 980 560 0 0 {name=l198 lab=NC}
C {lab_pin.sym} 1020 590 0 1 {name=l199 lab=nd14}
C {lab_pin.sym} 1020 560 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 680 0 0 {name=MDU14 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l201 lab=nd14}
C {lab_pin.sym} 980 680 0 0 {name=l202 lab=COPY}
C {lab_pin.sym} 1020 710 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1020 680 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=MDC15 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l205 lab=COPY}
C {lab_pin.sym} 1180 560 0 0 {name=l206 lab=NC}
C {lab_pin.sym} 1220 590 0 1 {name=l207 lab=nd15}
C {lab_pin.sym} 1220 560 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 680 0 0 {name=MDU15 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l209 lab=nd15}
C {lab_pin.sym} 1180 680 0 0 {name=l210 lab=COPY}
C {lab_pin.sym} 1220 710 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1220 680 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=MDC16 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l213 lab=COPY}
C {lab_pin.sym} 1380 560 0 0 {name=l214 lab=NC}
C {lab_pin.sym} 1420 590 0 1 {name=l215 lab=nd16}
C {lab_pin.sym} 1420 560 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 680 0 0 {name=MDU16 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 650 0 1 {name=l217 lab=nd16}
C {lab_pin.sym} 1380 680 0 0 {name=l218 lab=COPY}
C {lab_pin.sym} 1420 710 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1420 680 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 420 0 0 {name=MXP l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l221 lab=xp}
C {lab_pin.sym} 1780 420 0 0 {name=l222 lab=COPY}
C {lab_pin.sym} 1820 450 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1820 420 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MXPC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l225 lab=N1}
C {lab_pin.sym} 1780 300 0 0 {name=l226 lab=NC}
C {lab_pin.sym} 1820 330 0 1 {name=l227 lab=xp}
C {lab_pin.sym} 1820 300 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 420 0 0 {name=MYP1 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l229 lab=yp1}
C {lab_pin.sym} 2080 420 0 0 {name=l230 lab=COPY}
C {lab_pin.sym} 2120 450 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2120 420 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MYPC1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l233 lab=N2}
C {lab_pin.sym} 2080 300 0 0 {name=l234 lab=NC}
C {lab_pin.sym} 2120 330 0 1 {name=l235 lab=yp1}
C {lab_pin.sym} 2120 300 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 420 0 0 {name=MYP2 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l237 lab=yp2}
C {lab_pin.sym} 2280 420 0 0 {name=l238 lab=COPY}
C {lab_pin.sym} 2320 450 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2320 420 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=MYPC2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l241 lab=N2}
C {lab_pin.sym} 2280 300 0 0 {name=l242 lab=NC}
C {lab_pin.sym} 2320 330 0 1 {name=l243 lab=yp2}
C {lab_pin.sym} 2320 300 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 420 0 0 {name=MYP3 l=100u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 390 0 1 {name=l245 lab=yp3}
C {lab_pin.sym} 2480 420 0 0 {name=l246 lab=COPY}
C {lab_pin.sym} 2520 450 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2520 420 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=MYPC3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l249 lab=N2}
C {lab_pin.sym} 2480 300 0 0 {name=l250 lab=NC}
C {lab_pin.sym} 2520 330 0 1 {name=l251 lab=yp3}
C {lab_pin.sym} 2520 300 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -600 0 0 {name=MSAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l253 lab=N1}
C {lab_pin.sym} 2980 -600 0 0 {name=l254 lab=PHASE}
C {lab_pin.sym} 3020 -570 0 1 {name=l255 lab=int_side}
C {lab_pin.sym} 3020 -600 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -480 0 0 {name=MSAP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l257 lab=int_side}
C {lab_pin.sym} 2980 -480 0 0 {name=l258 lab=PHASE_N}
C {lab_pin.sym} 3020 -450 0 1 {name=l259 lab=N1}
C {lab_pin.sym} 3020 -480 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -600 0 0 {name=MSBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -630 0 1 {name=l261 lab=N1}
C {lab_pin.sym} 3180 -600 0 0 {name=l262 lab=PHASEB}
C {lab_pin.sym} 3220 -570 0 1 {name=l263 lab=dump_side}
C {lab_pin.sym} 3220 -600 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -480 0 0 {name=MSBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -510 0 1 {name=l265 lab=dump_side}
C {lab_pin.sym} 3180 -480 0 0 {name=l266 lab=PHASEB_N}
C {lab_pin.sym} 3220 -450 0 1 {name=l267 lab=N1}
C {lab_pin.sym} 3220 -480 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -600 0 0 {name=MSCN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -630 0 1 {name=l269 lab=N2}
C {lab_pin.sym} 3380 -600 0 0 {name=l270 lab=PHASE}
C {lab_pin.sym} 3420 -570 0 1 {name=l271 lab=dump_side}
C {lab_pin.sym} 3420 -600 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -480 0 0 {name=MSCP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -510 0 1 {name=l273 lab=dump_side}
C {lab_pin.sym} 3380 -480 0 0 {name=l274 lab=PHASE_N}
C {lab_pin.sym} 3420 -450 0 1 {name=l275 lab=N2}
C {lab_pin.sym} 3420 -480 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -600 0 0 {name=MSDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l277 lab=N2}
C {lab_pin.sym} 3580 -600 0 0 {name=l278 lab=PHASEB}
C {lab_pin.sym} 3620 -570 0 1 {name=l279 lab=int_side}
C {lab_pin.sym} 3620 -600 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -480 0 0 {name=MSDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -510 0 1 {name=l281 lab=int_side}
C {lab_pin.sym} 3580 -480 0 0 {name=l282 lab=PHASEB_N}
C {lab_pin.sym} 3620 -450 0 1 {name=l283 lab=N2}
C {lab_pin.sym} 3620 -480 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -300 0 0 {name=MIPHP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l286 lab=PHASE}
C {lab_pin.sym} 3020 -270 0 1 {name=l287 lab=PHASE_N}
C {lab_pin.sym} 3020 -300 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -180 0 0 {name=MIPHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -210 0 1 {name=l289 lab=PHASE_N}
C {lab_pin.sym} 2980 -180 0 0 {name=l290 lab=PHASE}
C {lab_pin.sym} 3020 -150 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 3020 -180 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MIPHBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 3180 -300 0 0 {name=l294 lab=PHASEB}
C {lab_pin.sym} 3220 -270 0 1 {name=l295 lab=PHASEB_N}
C {lab_pin.sym} 3220 -300 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -180 0 0 {name=MIPHBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -210 0 1 {name=l297 lab=PHASEB_N}
C {lab_pin.sym} 3180 -180 0 0 {name=l298 lab=PHASEB}
C {lab_pin.sym} 3220 -150 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 3220 -180 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/rppd.sym} 4900 -600 0 0 {name=RI w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 -630 0 0 {name=l301 lab=int_side}
C {lab_pin.sym} 4900 -570 0 0 {name=l302 lab=INT}
C {sg13g2_pr/rppd.sym} 5100 -600 0 0 {name=RD w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 -630 0 0 {name=l303 lab=dump_side}
C {lab_pin.sym} 5100 -570 0 0 {name=l304 lab=DUMP}
C {cells/dump_follower.sym} 3100 300 0 0 {name=xfollow}
C {lab_pin.sym} 3040 260 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 3040 280 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 3040 300 0 0 {name=l307 lab=INT}
C {lab_pin.sym} 3040 320 0 0 {name=l308 lab=DUMP}
C {lab_pin.sym} 3160 300 0 1 {name=l309 lab=DUMP}
C {lab_pin.sym} 3160 320 0 1 {name=l310 lab=IBD}
C {iopin.sym} -400 -600 0 0 {name=l311 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=l312 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=l313 lab=PB}
C {iopin.sym} -400 -540 0 0 {name=l314 lab=RBE}
C {iopin.sym} -400 -520 0 0 {name=l315 lab=COPY}
C {ipin.sym} -400 -500 0 0 {name=l316 lab=PC}
C {ipin.sym} -400 -480 0 0 {name=l317 lab=NC}
C {ipin.sym} -400 -460 0 0 {name=l318 lab=PHASE}
C {ipin.sym} -400 -440 0 0 {name=l319 lab=PHASEB}
C {iopin.sym} -400 -420 0 0 {name=l320 lab=IBD}
C {iopin.sym} -400 -400 0 0 {name=l321 lab=INT}
