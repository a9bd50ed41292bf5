v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=l1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=l2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=l3 lab=PG}
C {ipin.sym} -400 -340 0 0 {name=l4 lab=PB}
C {opin.sym} -400 -320 0 0 {name=l5 lab=READY}
T {PB SLEW SENSE} -20 -340 0 0 0.2 0.2 {}
T {W stays low while PB rises faster than about 5 mV/us (I_PTAT/130 into 1.5 pF), so while} -20 -320 0 0 0.2 0.2 {}
T {the I_BE loop slews or the supply ramps faster than that. MNV is slow enough to average out the swap kicks.} -20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPV l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=V}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 20 -110 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -120 0 0 {name=CV model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l10 lab=V}
C {lab_pin.sym} 200 -90 0 1 {name=l11 lab=PB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNV l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=V}
C {lab_pin.sym} -20 80 0 0 {name=l13 lab=V}
C {lab_pin.sym} 20 110 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 80 0 0 {name=MNW l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 50 0 1 {name=l16 lab=W}
C {lab_pin.sym} 420 80 0 0 {name=l17 lab=V}
C {lab_pin.sym} 460 110 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 460 80 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -80 0 0 {name=MPW l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -50 0 1 {name=l20 lab=W}
C {lab_pin.sym} 420 -80 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 460 -110 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 460 -80 0 1 {name=l23 lab=VDD}
T {twice MPV} 400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -80 0 0 {name=MPW1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -50 0 1 {name=l24 lab=WB}
C {lab_pin.sym} 640 -80 0 0 {name=l25 lab=W}
C {lab_pin.sym} 680 -110 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 680 -80 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 80 0 0 {name=MNW1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 50 0 1 {name=l28 lab=WB}
C {lab_pin.sym} 640 80 0 0 {name=l29 lab=W}
C {lab_pin.sym} 680 110 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 680 80 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -80 0 0 {name=MPW2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -50 0 1 {name=l32 lab=WS}
C {lab_pin.sym} 860 -80 0 0 {name=l33 lab=WB}
C {lab_pin.sym} 900 -110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 900 -80 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 80 0 0 {name=MNW2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 50 0 1 {name=l36 lab=WS}
C {lab_pin.sym} 860 80 0 0 {name=l37 lab=WB}
C {lab_pin.sym} 900 110 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 900 80 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 0 0 {name=MPW3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l40 lab=MOVING}
C {lab_pin.sym} 1080 -80 0 0 {name=l41 lab=WS}
C {lab_pin.sym} 1120 -110 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1120 -80 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=MNW3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l44 lab=MOVING}
C {lab_pin.sym} 1080 80 0 0 {name=l45 lab=WS}
C {lab_pin.sym} 1120 110 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l47 lab=VSS}
T {SUPPLY SENSE} -20 280 0 0 0.2 0.2 {}
T {Y falls once PB is 0.7 to 0.8 V above VSS} -20 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MPY l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l48 lab=Y}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 20 410 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNY l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l52 lab=Y}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 440 0 0 {name=MPY1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=l56 lab=YB}
C {lab_pin.sym} 200 440 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 240 410 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 240 440 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 600 0 0 {name=MNY1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l60 lab=YB}
C {lab_pin.sym} 200 600 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 240 630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 240 600 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 440 0 0 {name=MPY2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l64 lab=YS}
C {lab_pin.sym} 420 440 0 0 {name=l65 lab=YB}
C {lab_pin.sym} 460 410 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 460 440 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 600 0 0 {name=MNY2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l68 lab=YS}
C {lab_pin.sym} 420 600 0 0 {name=l69 lab=YB}
C {lab_pin.sym} 460 630 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 460 600 0 1 {name=l71 lab=VSS}
T {SETTLING DELAY} 1380 -340 0 0 0.2 0.2 {}
T {I_PTAT/20 into 1.2 pF, 20 to 35 us, for the last of both loops' settling. Either sense} 1380 -320 0 0 0.2 0.2 {}
T {restarts it, and once READY is up the keeper holds D at VDD.} 1380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -160 0 0 {name=MPD l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l72 lab=DS}
C {lab_pin.sym} 1380 -160 0 0 {name=l73 lab=PG}
C {lab_pin.sym} 1420 -190 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1420 -160 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MPS l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l76 lab=DT}
C {lab_pin.sym} 1380 -60 0 0 {name=l77 lab=MOVING}
C {lab_pin.sym} 1420 -90 0 1 {name=l78 lab=DS}
C {lab_pin.sym} 1420 -60 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 40 0 0 {name=MPS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l80 lab=D}
C {lab_pin.sym} 1380 40 0 0 {name=l81 lab=YS}
C {lab_pin.sym} 1420 10 0 1 {name=l82 lab=DT}
C {lab_pin.sym} 1420 40 0 1 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l84 lab=D}
C {lab_pin.sym} 1380 200 0 0 {name=l85 lab=MOVING}
C {lab_pin.sym} 1420 230 0 1 {name=l86 lab=DR}
C {lab_pin.sym} 1420 200 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l88 lab=D}
C {lab_pin.sym} 1580 200 0 0 {name=l89 lab=YS}
C {lab_pin.sym} 1620 230 0 1 {name=l90 lab=DR}
C {lab_pin.sym} 1620 200 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MNRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l92 lab=DR}
C {lab_pin.sym} 1380 300 0 0 {name=l93 lab=DN}
C {lab_pin.sym} 1420 330 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CD model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l96 lab=D}
C {lab_pin.sym} 1800 230 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -80 0 0 {name=MPF l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -50 0 1 {name=l98 lab=D}
C {lab_pin.sym} 1980 -80 0 0 {name=l99 lab=DN}
C {lab_pin.sym} 2020 -110 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2020 -80 0 1 {name=l101 lab=VDD}
T {keeper} 1980 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -80 0 0 {name=MPDN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -50 0 1 {name=l102 lab=DN}
C {lab_pin.sym} 2200 -80 0 0 {name=l103 lab=D}
C {lab_pin.sym} 2240 -110 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 2240 -80 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 80 0 0 {name=MNDN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 50 0 1 {name=l106 lab=DN}
C {lab_pin.sym} 2200 80 0 0 {name=l107 lab=D}
C {lab_pin.sym} 2240 110 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2240 80 0 1 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -80 0 0 {name=MPR l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -50 0 1 {name=l110 lab=READY}
C {lab_pin.sym} 2420 -80 0 0 {name=l111 lab=DN}
C {lab_pin.sym} 2460 -110 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 2460 -80 0 1 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 80 0 0 {name=MNRD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 50 0 1 {name=l114 lab=READY}
C {lab_pin.sym} 2420 80 0 0 {name=l115 lab=DN}
C {lab_pin.sym} 2460 110 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2460 80 0 1 {name=l117 lab=VSS}
T {CD holds D at VSS while the supply ramps, so READY is low at power-up} 2200 260 0 0 0.2 0.2 {}
