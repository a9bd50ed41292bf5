v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=l1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=l2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=l3 lab=IN}
C {opin.sym} -400 -340 0 0 {name=l4 lab=OUT}
C {ipin.sym} -400 -320 0 0 {name=l5 lab=IBIAS}
T {BIAS AND TAIL} -20 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} -20 -440 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 20 -470 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -440 0 1 {name=l9 lab=VDD}
T {1 uA from bias} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -440 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 180 -440 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 220 -470 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 220 -440 0 1 {name=l13 lab=VDD}
T {tail 1 uA} 260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -440 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l14 lab=X}
C {lab_pin.sym} 380 -440 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 420 -470 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -440 0 1 {name=l17 lab=VDD}
T {second stage 0.5 uA} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -440 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -470 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 600 -410 0 1 {name=l19 lab=IBIAS}
T {bias line decoupling, 200 fF} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l20 lab=REF}
C {lab_pin.sym} 1200 230 0 1 {name=l21 lab=VSS}
T {100 fF to each rail} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 200 0 0 {name=C3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1360 230 0 1 {name=l201 lab=REF}
T {C2 and C3 hold REF while the taps change over, so that switch charge cannot undo a decision} 1160 300 0 0 0.2 0.2 {}
T {Split between the rails, they leave the taps less charge to move when VDD steps} 1160 320 0 0 0.2 0.2 {}
T {INPUT PAIR} -20 -300 0 0 0.2 0.2 {}
T {Wells tie to TAIL to keep 0.3 V for the tail at 3.0 V and -40 C} -20 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l22 lab=D1}
C {lab_pin.sym} -20 -180 0 0 {name=l23 lab=IN}
C {lab_pin.sym} 20 -210 0 1 {name=l24 lab=TAIL}
C {lab_pin.sym} 20 -180 0 1 {name=l25 lab=TAIL}
T {weak inversion} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l26 lab=D2}
C {lab_pin.sym} 180 -180 0 0 {name=l27 lab=REF}
C {lab_pin.sym} 220 -210 0 1 {name=l28 lab=TAIL}
C {lab_pin.sym} 220 -180 0 1 {name=l29 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l30 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=D1}
C {lab_pin.sym} 20 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l33 lab=VSS}
T {mirror load} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l34 lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 220 30 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l38 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l39 lab=D2}
C {lab_pin.sym} 420 30 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l41 lab=VSS}
T {matches M6, M7} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l42 lab=D2}
C {lab_pin.sym} 180 140 0 0 {name=l43 lab=D2}
C {lab_pin.sym} 220 170 0 1 {name=l44 lab=D1}
C {lab_pin.sym} 220 140 0 1 {name=l45 lab=VSS}
T {clamp} 260 120 0 0 0.2 0.2 {}
T {Clamp holds D2 near D1 plus a threshold, so the tail never saturates and D2 stays within about 0.8 V of its trip point} 260 200 0 0 0.2 0.2 {}
T {THRESHOLD LADDER} -20 180 0 0 0.2 0.2 {}
T {8 : 5 : 8 units of 51 kohm rppd} -20 200 0 0 0.2 0.2 {}
T {One bend a unit keeps the ladder's time constant near 50 ns, so the thresholds follow a supply step} -20 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 0 330 0 1 {name=l47 lab=L1}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 120 270 0 1 {name=l48 lab=L1}
C {lab_pin.sym} 120 330 0 1 {name=l49 lab=L2}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 240 270 0 1 {name=l50 lab=L2}
C {lab_pin.sym} 240 330 0 1 {name=l51 lab=L3}
C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=R4 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 360 270 0 1 {name=l52 lab=L3}
C {lab_pin.sym} 360 330 0 1 {name=l53 lab=L4}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=R5 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 480 270 0 1 {name=l54 lab=L4}
C {lab_pin.sym} 480 330 0 1 {name=l55 lab=L5}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R6 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l56 lab=L5}
C {lab_pin.sym} 600 330 0 1 {name=l57 lab=L6}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 720 270 0 1 {name=l58 lab=L6}
C {lab_pin.sym} 720 330 0 1 {name=l59 lab=L7}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R8 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 390 0 1 {name=l60 lab=L7}
C {lab_pin.sym} 0 450 0 1 {name=l61 lab=HIGH}
C {sg13g2_pr/rppd.sym} 120 420 0 0 {name=R9 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 120 390 0 1 {name=l62 lab=HIGH}
C {lab_pin.sym} 120 450 0 1 {name=l63 lab=L9}
C {sg13g2_pr/rppd.sym} 240 420 0 0 {name=R10 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 240 390 0 1 {name=l64 lab=L9}
C {lab_pin.sym} 240 450 0 1 {name=l65 lab=L10}
C {sg13g2_pr/rppd.sym} 360 420 0 0 {name=R11 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 360 390 0 1 {name=l66 lab=L10}
C {lab_pin.sym} 360 450 0 1 {name=l67 lab=L11}
C {sg13g2_pr/rppd.sym} 480 420 0 0 {name=R12 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 480 390 0 1 {name=l68 lab=L11}
C {lab_pin.sym} 480 450 0 1 {name=l69 lab=L12}
C {sg13g2_pr/rppd.sym} 600 420 0 0 {name=R13 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 600 390 0 1 {name=l70 lab=L12}
C {lab_pin.sym} 600 450 0 1 {name=l71 lab=LOW}
C {sg13g2_pr/rppd.sym} 720 420 0 0 {name=R14 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 720 390 0 1 {name=l72 lab=LOW}
C {lab_pin.sym} 720 450 0 1 {name=l73 lab=L14}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R15 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 510 0 1 {name=l74 lab=L14}
C {lab_pin.sym} 0 570 0 1 {name=l75 lab=L15}
C {sg13g2_pr/rppd.sym} 120 540 0 0 {name=R16 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 120 510 0 1 {name=l76 lab=L15}
C {lab_pin.sym} 120 570 0 1 {name=l77 lab=L16}
C {sg13g2_pr/rppd.sym} 240 540 0 0 {name=R17 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 240 510 0 1 {name=l78 lab=L16}
C {lab_pin.sym} 240 570 0 1 {name=l79 lab=L17}
C {sg13g2_pr/rppd.sym} 360 540 0 0 {name=R18 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 360 510 0 1 {name=l80 lab=L17}
C {lab_pin.sym} 360 570 0 1 {name=l81 lab=L18}
C {sg13g2_pr/rppd.sym} 480 540 0 0 {name=R19 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 480 510 0 1 {name=l82 lab=L18}
C {lab_pin.sym} 480 570 0 1 {name=l83 lab=L19}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=R20 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 600 510 0 1 {name=l84 lab=L19}
C {lab_pin.sym} 600 570 0 1 {name=l85 lab=L20}
C {sg13g2_pr/rppd.sym} 720 540 0 0 {name=R21 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 720 510 0 1 {name=l86 lab=L20}
C {lab_pin.sym} 720 570 0 1 {name=l87 lab=VSS}
T {OUTPUT INVERTERS} 680 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -280 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l88 lab=Y}
C {lab_pin.sym} 680 -280 0 0 {name=l89 lab=X}
C {lab_pin.sym} 720 -310 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 720 -280 0 1 {name=l91 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -120 0 0 {name=MN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l92 lab=Y}
C {lab_pin.sym} 680 -120 0 0 {name=l93 lab=X}
C {lab_pin.sym} 720 -90 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 720 -120 0 1 {name=l95 lab=VSS}
T {long, slow X edge} 680 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -280 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -250 0 1 {name=l96 lab=YB}
C {lab_pin.sym} 900 -280 0 0 {name=l97 lab=Y}
C {lab_pin.sym} 940 -310 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 940 -280 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -120 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -150 0 1 {name=l100 lab=YB}
C {lab_pin.sym} 900 -120 0 0 {name=l101 lab=Y}
C {lab_pin.sym} 940 -90 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 940 -120 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -280 0 0 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -250 0 1 {name=l104 lab=OUT}
C {lab_pin.sym} 1120 -280 0 0 {name=l105 lab=YB}
C {lab_pin.sym} 1160 -310 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1160 -280 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -120 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -150 0 1 {name=l108 lab=OUT}
C {lab_pin.sym} 1120 -120 0 0 {name=l109 lab=YB}
C {lab_pin.sym} 1160 -90 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1160 -120 0 1 {name=l111 lab=VSS}
T {THRESHOLD SELECT} 680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l112 lab=REF}
C {lab_pin.sym} 680 120 0 0 {name=l113 lab=Y}
C {lab_pin.sym} 720 90 0 1 {name=l114 lab=HIGH}
C {lab_pin.sym} 720 120 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l116 lab=REF}
C {lab_pin.sym} 680 280 0 0 {name=l117 lab=YB}
C {lab_pin.sym} 720 310 0 1 {name=l118 lab=HIGH}
C {lab_pin.sym} 720 280 0 1 {name=l119 lab=VSS}
T {upper while OUT low} 680 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 120 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 150 0 1 {name=l120 lab=REF}
C {lab_pin.sym} 900 120 0 0 {name=l121 lab=YB}
C {lab_pin.sym} 940 90 0 1 {name=l122 lab=LOW}
C {lab_pin.sym} 940 120 0 1 {name=l123 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 280 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 250 0 1 {name=l124 lab=REF}
C {lab_pin.sym} 900 280 0 0 {name=l125 lab=Y}
C {lab_pin.sym} 940 310 0 1 {name=l126 lab=LOW}
C {lab_pin.sym} 940 280 0 1 {name=l127 lab=VSS}
T {lower while OUT high} 900 30 0 0 0.2 0.2 {}
