v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=l1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=l2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=l3 lab=CLK}
C {opin.sym} -400 -340 0 0 {name=l4 lab=Q}
C {opin.sym} -400 -320 0 0 {name=l5 lab=QB}
T {CLOCK BUFFERS} -20 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=CKB}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 20 -110 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l10 lab=CKB}
C {lab_pin.sym} -20 80 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 20 110 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -80 0 0 {name=MP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -50 0 1 {name=l14 lab=CK}
C {lab_pin.sym} 200 -80 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 240 -110 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 240 -80 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 80 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 50 0 1 {name=l18 lab=CK}
C {lab_pin.sym} 200 80 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 240 110 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 240 80 0 1 {name=l21 lab=VSS}
T {MASTER} 480 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -80 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l22 lab=M1}
C {lab_pin.sym} 480 -80 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 520 -110 0 1 {name=l24 lab=D}
C {lab_pin.sym} 520 -80 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l26 lab=M1}
C {lab_pin.sym} 480 80 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 520 110 0 1 {name=l28 lab=D}
C {lab_pin.sym} 520 80 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l30 lab=M1}
C {lab_pin.sym} 720 290 0 1 {name=l31 lab=VSS}
T {hold, 30 fF} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -80 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -50 0 1 {name=l32 lab=M2}
C {lab_pin.sym} 700 -80 0 0 {name=l33 lab=M1}
C {lab_pin.sym} 740 -110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 740 -80 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 80 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 1 {name=l36 lab=M2}
C {lab_pin.sym} 700 80 0 0 {name=l37 lab=M1}
C {lab_pin.sym} 740 110 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 740 80 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -80 0 0 {name=MP5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -50 0 1 {name=l40 lab=M3}
C {lab_pin.sym} 920 -80 0 0 {name=l41 lab=M2}
C {lab_pin.sym} 960 -110 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 960 -80 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 80 0 0 {name=MN5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 50 0 1 {name=l44 lab=M3}
C {lab_pin.sym} 920 80 0 0 {name=l45 lab=M2}
C {lab_pin.sym} 960 110 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 960 80 0 1 {name=l47 lab=VSS}
T {weak keeper} 920 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -80 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -50 0 1 {name=l48 lab=M1}
C {lab_pin.sym} 1140 -80 0 0 {name=l49 lab=CKB}
C {lab_pin.sym} 1180 -110 0 1 {name=l50 lab=M3}
C {lab_pin.sym} 1180 -80 0 1 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 80 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 50 0 1 {name=l52 lab=M1}
C {lab_pin.sym} 1140 80 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 1180 110 0 1 {name=l54 lab=M3}
C {lab_pin.sym} 1180 80 0 1 {name=l55 lab=VSS}
T {SLAVE} 1420 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -80 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -50 0 1 {name=l56 lab=S1}
C {lab_pin.sym} 1420 -80 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} 1460 -110 0 1 {name=l58 lab=M2}
C {lab_pin.sym} 1460 -80 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 80 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 50 0 1 {name=l60 lab=S1}
C {lab_pin.sym} 1420 80 0 0 {name=l61 lab=CK}
C {lab_pin.sym} 1460 110 0 1 {name=l62 lab=M2}
C {lab_pin.sym} 1460 80 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1660 260 0 0 {name=C2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l64 lab=S1}
C {lab_pin.sym} 1660 290 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -80 0 0 {name=MP8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -50 0 1 {name=l66 lab=S2}
C {lab_pin.sym} 1640 -80 0 0 {name=l67 lab=S1}
C {lab_pin.sym} 1680 -110 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1680 -80 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 80 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 50 0 1 {name=l70 lab=S2}
C {lab_pin.sym} 1640 80 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 1680 110 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1680 80 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -80 0 0 {name=MP9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -50 0 1 {name=l74 lab=S3}
C {lab_pin.sym} 1860 -80 0 0 {name=l75 lab=S2}
C {lab_pin.sym} 1900 -110 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1900 -80 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 80 0 0 {name=MN9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 50 0 1 {name=l78 lab=S3}
C {lab_pin.sym} 1860 80 0 0 {name=l79 lab=S2}
C {lab_pin.sym} 1900 110 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1900 80 0 1 {name=l81 lab=VSS}
T {weak keeper} 1860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -80 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -50 0 1 {name=l82 lab=S1}
C {lab_pin.sym} 2080 -80 0 0 {name=l83 lab=CK}
C {lab_pin.sym} 2120 -110 0 1 {name=l84 lab=S3}
C {lab_pin.sym} 2120 -80 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 80 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l86 lab=S1}
C {lab_pin.sym} 2080 80 0 0 {name=l87 lab=CKB}
C {lab_pin.sym} 2120 110 0 1 {name=l88 lab=S3}
C {lab_pin.sym} 2120 80 0 1 {name=l89 lab=VSS}
T {C1 and C2 with the weak keepers keep a latch from changing state within one time step} 1620 340 0 0 0.2 0.2 {}
T {shorter than about 20 ns, so the simulator cannot settle it early across a clock edge} 1620 360 0 0 0.2 0.2 {}
T {OUTPUTS} 2360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -80 0 0 {name=MP11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -50 0 1 {name=l90 lab=Q}
C {lab_pin.sym} 2360 -80 0 0 {name=l91 lab=S1}
C {lab_pin.sym} 2400 -110 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2400 -80 0 1 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 80 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 50 0 1 {name=l94 lab=Q}
C {lab_pin.sym} 2360 80 0 0 {name=l95 lab=S1}
C {lab_pin.sym} 2400 110 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2400 80 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -80 0 0 {name=MP12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -50 0 1 {name=l98 lab=QB}
C {lab_pin.sym} 2580 -80 0 0 {name=l99 lab=S2}
C {lab_pin.sym} 2620 -110 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2620 -80 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 80 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l102 lab=QB}
C {lab_pin.sym} 2580 80 0 0 {name=l103 lab=S2}
C {lab_pin.sym} 2620 110 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 2620 80 0 1 {name=l105 lab=VSS}
T {TOGGLE FEEDBACK} 2860 -220 0 0 0.2 0.2 {}
T {Two extra stages keep the master closed until the slave has settled} 2860 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -80 0 0 {name=MP13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -50 0 1 {name=l106 lab=E}
C {lab_pin.sym} 2860 -80 0 0 {name=l107 lab=QB}
C {lab_pin.sym} 2900 -110 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 2900 -80 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 80 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 50 0 1 {name=l110 lab=E}
C {lab_pin.sym} 2860 80 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 2900 110 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2900 80 0 1 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -80 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -50 0 1 {name=l114 lab=D}
C {lab_pin.sym} 3080 -80 0 0 {name=l115 lab=E}
C {lab_pin.sym} 3120 -110 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 3120 -80 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 80 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 50 0 1 {name=l118 lab=D}
C {lab_pin.sym} 3080 80 0 0 {name=l119 lab=E}
C {lab_pin.sym} 3120 110 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 3120 80 0 1 {name=l121 lab=VSS}
