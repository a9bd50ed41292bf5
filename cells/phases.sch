v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=l1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=l2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=l3 lab=CMP}
C {ipin.sym} -600 -360 0 0 {name=l189 lab=READY}
C {ipin.sym} -400 -340 0 0 {name=l4 lab=Q}
C {ipin.sym} -400 -320 0 0 {name=l5 lab=QB}
C {opin.sym} -400 -300 0 0 {name=l6 lab=PHASE}
C {opin.sym} -400 -280 0 0 {name=l7 lab=PHASEB}
C {opin.sym} -400 -260 0 0 {name=l8 lab=STEER}
C {opin.sym} -400 -240 0 0 {name=l9 lab=STEERB}
C {opin.sym} -400 -220 0 0 {name=l10 lab=CHOP}
C {opin.sym} -400 -200 0 0 {name=l11 lab=CHOPB}
C {opin.sym} -400 -180 0 0 {name=l12 lab=OUT}
C {opin.sym} -600 -340 0 0 {name=l190 lab=CLOCK}
T {OUTPUT BUFFER} -20 -300 0 0 0.2 0.2 {}
T {OUT is held low until EN; A keeps the toggle and the phases running} -20 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l13 lab=A}
C {lab_pin.sym} -20 -80 0 0 {name=l14 lab=CMP}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=A}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=CMP}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -80 0 0 {name=MP2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -50 0 1 {name=l21 lab=AN}
C {lab_pin.sym} 200 -80 0 0 {name=l22 lab=A}
C {lab_pin.sym} 240 -110 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 240 -80 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 80 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 50 0 1 {name=l25 lab=AN}
C {lab_pin.sym} 200 80 0 0 {name=l26 lab=A}
C {lab_pin.sym} 240 110 0 1 {name=l27 lab=AN_N}
C {lab_pin.sym} 240 80 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -80 0 0 {name=MP3 l=0.45u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -50 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 420 -80 0 0 {name=l30 lab=AN}
C {lab_pin.sym} 460 -110 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 460 -80 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 80 0 0 {name=MN3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 50 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 420 80 0 0 {name=l34 lab=AN}
C {lab_pin.sym} 460 110 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 460 80 0 1 {name=l36 lab=VSS}
T {1 pF off chip} 420 -170 0 0 0.2 0.2 {}
T {PHASE DELAY} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -80 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -50 0 1 {name=l37 lab=AB}
C {lab_pin.sym} 700 -80 0 0 {name=l38 lab=A}
C {lab_pin.sym} 740 -110 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 740 -80 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 80 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 1 {name=l41 lab=AB}
C {lab_pin.sym} 700 80 0 0 {name=l42 lab=A}
C {lab_pin.sym} 740 110 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 740 80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 940 -40 0 0 {name=R1 w=0.5e-6 l=45e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 940 -70 0 1 {name=l45 lab=AB}
C {lab_pin.sym} 940 -10 0 1 {name=l46 lab=AR}
T {about 10 ns with C1} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 80 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 50 0 1 {name=l47 lab=AR}
C {lab_pin.sym} 940 110 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l49 lab=AD}
C {lab_pin.sym} 1080 -80 0 0 {name=l50 lab=AR}
C {lab_pin.sym} 1120 -110 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 -80 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l53 lab=AD}
C {lab_pin.sym} 1080 80 0 0 {name=l54 lab=AR}
C {lab_pin.sym} 1120 110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -80 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -50 0 1 {name=l57 lab=ADB}
C {lab_pin.sym} 1300 -80 0 0 {name=l58 lab=AD}
C {lab_pin.sym} 1340 -110 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1340 -80 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 80 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l61 lab=ADB}
C {lab_pin.sym} 1300 80 0 0 {name=l62 lab=AD}
C {lab_pin.sym} 1340 110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1340 80 0 1 {name=l64 lab=VSS}
T {PHASE PAIR, OVERLAPPING} 1580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -160 0 0 {name=MP7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l65 lab=PHASE}
C {lab_pin.sym} 1580 -160 0 0 {name=l66 lab=AB}
C {lab_pin.sym} 1620 -190 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 -160 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -60 0 0 {name=MP8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l69 lab=PHASE}
C {lab_pin.sym} 1580 -60 0 0 {name=l70 lab=ADB}
C {lab_pin.sym} 1620 -90 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1620 -60 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l73 lab=PHASE}
C {lab_pin.sym} 1580 60 0 0 {name=l74 lab=AB}
C {lab_pin.sym} 1620 90 0 1 {name=l75 lab=PHASE_N}
C {lab_pin.sym} 1620 60 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l77 lab=PHASE_N}
C {lab_pin.sym} 1580 160 0 0 {name=l78 lab=ADB}
C {lab_pin.sym} 1620 190 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -160 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 1 {name=l81 lab=PHASEB}
C {lab_pin.sym} 1800 -160 0 0 {name=l82 lab=A}
C {lab_pin.sym} 1840 -190 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1840 -160 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -60 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l85 lab=PHASEB}
C {lab_pin.sym} 1800 -60 0 0 {name=l86 lab=AD}
C {lab_pin.sym} 1840 -90 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1840 -60 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 60 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l89 lab=PHASEB}
C {lab_pin.sym} 1800 60 0 0 {name=l90 lab=A}
C {lab_pin.sym} 1840 90 0 1 {name=l91 lab=PHASEB_N}
C {lab_pin.sym} 1840 60 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 160 0 0 {name=MN10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 130 0 1 {name=l93 lab=PHASEB_N}
C {lab_pin.sym} 1800 160 0 0 {name=l94 lab=AD}
C {lab_pin.sym} 1840 190 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1840 160 0 1 {name=l96 lab=VSS}
T {STATE DELAY} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l97 lab=QN}
C {lab_pin.sym} -20 620 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 20 590 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 620 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l101 lab=QN}
C {lab_pin.sym} -20 780 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 20 810 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 220 660 0 0 {name=R2 w=0.5e-6 l=45e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 220 630 0 1 {name=l105 lab=QN}
C {lab_pin.sym} 220 690 0 1 {name=l106 lab=QR}
C {sg13g2_pr/cap_cmim.sym} 220 780 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l107 lab=QR}
C {lab_pin.sym} 220 810 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 620 0 0 {name=MP12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l109 lab=QD}
C {lab_pin.sym} 360 620 0 0 {name=l110 lab=QR}
C {lab_pin.sym} 400 590 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 400 620 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 780 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l113 lab=QD}
C {lab_pin.sym} 360 780 0 0 {name=l114 lab=QR}
C {lab_pin.sym} 400 810 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 400 780 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 620 0 0 {name=MP13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l117 lab=QDB}
C {lab_pin.sym} 580 620 0 0 {name=l118 lab=QD}
C {lab_pin.sym} 620 590 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 620 620 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l121 lab=QDB}
C {lab_pin.sym} 580 780 0 0 {name=l122 lab=QD}
C {lab_pin.sym} 620 810 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l124 lab=VSS}
T {STEER PAIR, OVERLAPPING} 860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 540 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l125 lab=STEER}
C {lab_pin.sym} 860 540 0 0 {name=l126 lab=QB}
C {lab_pin.sym} 900 510 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 900 540 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 640 0 0 {name=MP15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l129 lab=STEER}
C {lab_pin.sym} 860 640 0 0 {name=l130 lab=QDB}
C {lab_pin.sym} 900 610 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 900 640 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 760 0 0 {name=MN14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l133 lab=STEER}
C {lab_pin.sym} 860 760 0 0 {name=l134 lab=QB}
C {lab_pin.sym} 900 790 0 1 {name=l135 lab=STEER_N}
C {lab_pin.sym} 900 760 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 860 0 0 {name=MN15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 830 0 1 {name=l137 lab=STEER_N}
C {lab_pin.sym} 860 860 0 0 {name=l138 lab=QDB}
C {lab_pin.sym} 900 890 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 900 860 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 540 0 0 {name=MP16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l141 lab=STEERB}
C {lab_pin.sym} 1080 540 0 0 {name=l142 lab=Q}
C {lab_pin.sym} 1120 510 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1120 540 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 640 0 0 {name=MP17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l145 lab=STEERB}
C {lab_pin.sym} 1080 640 0 0 {name=l146 lab=QD}
C {lab_pin.sym} 1120 610 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1120 640 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 760 0 0 {name=MN16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l149 lab=STEERB}
C {lab_pin.sym} 1080 760 0 0 {name=l150 lab=Q}
C {lab_pin.sym} 1120 790 0 1 {name=l151 lab=STEERB_N}
C {lab_pin.sym} 1120 760 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 860 0 0 {name=MN17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 830 0 1 {name=l153 lab=STEERB_N}
C {lab_pin.sym} 1080 860 0 0 {name=l154 lab=QD}
C {lab_pin.sym} 1120 890 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1120 860 0 1 {name=l156 lab=VSS}
T {CHOP PAIR, NON-OVERLAPPING} 1360 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 540 0 0 {name=MP18 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l157 lab=CHOP_P}
C {lab_pin.sym} 1360 540 0 0 {name=l158 lab=QB}
C {lab_pin.sym} 1400 510 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1400 540 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 640 0 0 {name=MP19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 670 0 1 {name=l161 lab=CHOP}
C {lab_pin.sym} 1360 640 0 0 {name=l162 lab=QDB}
C {lab_pin.sym} 1400 610 0 1 {name=l163 lab=CHOP_P}
C {lab_pin.sym} 1400 640 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 760 0 0 {name=MN18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 730 0 1 {name=l165 lab=CHOP}
C {lab_pin.sym} 1360 760 0 0 {name=l166 lab=QB}
C {lab_pin.sym} 1400 790 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1400 760 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 860 0 0 {name=MN19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 830 0 1 {name=l169 lab=CHOP}
C {lab_pin.sym} 1360 860 0 0 {name=l170 lab=QDB}
C {lab_pin.sym} 1400 890 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1400 860 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 540 0 0 {name=MP20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l173 lab=CHOPB_P}
C {lab_pin.sym} 1580 540 0 0 {name=l174 lab=Q}
C {lab_pin.sym} 1620 510 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1620 540 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 640 0 0 {name=MP21 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l177 lab=CHOPB}
C {lab_pin.sym} 1580 640 0 0 {name=l178 lab=QD}
C {lab_pin.sym} 1620 610 0 1 {name=l179 lab=CHOPB_P}
C {lab_pin.sym} 1620 640 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 760 0 0 {name=MN20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l181 lab=CHOPB}
C {lab_pin.sym} 1580 760 0 0 {name=l182 lab=Q}
C {lab_pin.sym} 1620 790 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 760 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 860 0 0 {name=MN21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l185 lab=CHOPB}
C {lab_pin.sym} 1580 860 0 0 {name=l186 lab=QD}
C {lab_pin.sym} 1620 890 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1620 860 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -240 0 0 {name=MP2E l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -210 0 1 {name=l191 lab=AN}
C {lab_pin.sym} 200 -240 0 0 {name=l192 lab=EN}
C {lab_pin.sym} 240 -270 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 240 -240 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 240 0 0 {name=MN2E l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 210 0 1 {name=l195 lab=AN_N}
C {lab_pin.sym} 200 240 0 0 {name=l196 lab=EN}
C {lab_pin.sym} 240 270 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 240 240 0 1 {name=l198 lab=VSS}
T {series pair at twice the width of one device, so OUT keeps its rise delay} 260 270 0 0 0.2 0.2 {}
T {RELEASE LATCH} -20 1000 0 0 0.2 0.2 {}
T {EN follows READY in the low phase (AB high) and holds through the high phase, so OUT} -20 1020 0 0 0.2 0.2 {}
T {is released only at a comparator edge; READY low clears it whatever the power-up state} -20 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1140 0 0 {name=MPL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l199 lab=ENB}
C {lab_pin.sym} -20 1140 0 0 {name=l200 lab=READY}
C {lab_pin.sym} 20 1110 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 20 1140 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1140 0 0 {name=MPL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=l203 lab=ENB}
C {lab_pin.sym} 200 1140 0 0 {name=l204 lab=AB}
C {lab_pin.sym} 240 1110 0 1 {name=l205 lab=L2}
C {lab_pin.sym} 240 1140 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1140 0 0 {name=MPL3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l207 lab=L2}
C {lab_pin.sym} 420 1140 0 0 {name=l208 lab=EN}
C {lab_pin.sym} 460 1110 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 460 1140 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MNL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l211 lab=ENB}
C {lab_pin.sym} -20 1300 0 0 {name=l212 lab=READY}
C {lab_pin.sym} 20 1330 0 1 {name=l213 lab=L1}
C {lab_pin.sym} 20 1300 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1400 0 0 {name=MNL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 1 {name=l215 lab=L1}
C {lab_pin.sym} 200 1400 0 0 {name=l216 lab=AB}
C {lab_pin.sym} 240 1430 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 240 1400 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1400 0 0 {name=MNL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 1 {name=l219 lab=L1}
C {lab_pin.sym} 420 1400 0 0 {name=l220 lab=EN}
C {lab_pin.sym} 460 1430 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 460 1400 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1140 0 0 {name=MPL4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l223 lab=EN}
C {lab_pin.sym} 640 1140 0 0 {name=l224 lab=ENB}
C {lab_pin.sym} 680 1110 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 680 1140 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1300 0 0 {name=MNL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1270 0 1 {name=l227 lab=EN}
C {lab_pin.sym} 640 1300 0 0 {name=l228 lab=ENB}
C {lab_pin.sym} 680 1330 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 680 1300 0 1 {name=l230 lab=VSS}
T {TOGGLE CLOCK} 1000 1000 0 0 0.2 0.2 {}
T {two stages after A, so Q still follows the rising edge of OUT} 1000 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1140 0 0 {name=MPK1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l231 lab=CKN}
C {lab_pin.sym} 1000 1140 0 0 {name=l232 lab=A}
C {lab_pin.sym} 1040 1110 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1040 1140 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1300 0 0 {name=MNK1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 1 {name=l235 lab=CKN}
C {lab_pin.sym} 1000 1300 0 0 {name=l236 lab=A}
C {lab_pin.sym} 1040 1330 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1040 1300 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1140 0 0 {name=MPK2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l239 lab=CLOCK}
C {lab_pin.sym} 1220 1140 0 0 {name=l240 lab=CKN}
C {lab_pin.sym} 1260 1110 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1260 1140 0 1 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1300 0 0 {name=MNK2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l243 lab=CLOCK}
C {lab_pin.sym} 1220 1300 0 0 {name=l244 lab=CKN}
C {lab_pin.sym} 1260 1330 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1260 1300 0 1 {name=l246 lab=VSS}
