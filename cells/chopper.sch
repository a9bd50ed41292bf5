v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=ONE}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=STEER}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=SA}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {steering, 8 uA} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 100 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=EIGHT}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=STEER}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=SB}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=SB}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=STEER}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=TB}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VSS}
T {bypass of R_PTAT_B} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=MS4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=ONE}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=STEERB}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=SB}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 100 0 0 {name=MS5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=EIGHT}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=STEERB}
C {lab_pin.sym} 1160 130 0 1 {name=l19 lab=SA}
C {lab_pin.sym} 1160 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MS6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=SA}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=STEERB}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=TA}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=VSS}
T {bypass of R_PTAT_A} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=MK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l25 lab=SA}
C {lab_pin.sym} 80 320 0 0 {name=l26 lab=CHOP}
C {lab_pin.sym} 120 350 0 1 {name=l27 lab=INA}
C {lab_pin.sym} 120 320 0 1 {name=l28 lab=VSS}
T {Kelvin sense, no current} 130 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 320 0 0 {name=MK2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=TB}
C {lab_pin.sym} 340 320 0 0 {name=l30 lab=CHOP}
C {lab_pin.sym} 380 350 0 1 {name=l31 lab=INB}
C {lab_pin.sym} 380 320 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=MK3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l33 lab=TB}
C {lab_pin.sym} 600 320 0 0 {name=l34 lab=CHOP}
C {lab_pin.sym} 640 350 0 1 {name=l35 lab=VBE}
C {lab_pin.sym} 640 320 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 320 0 0 {name=MK4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 290 0 1 {name=l37 lab=TA}
C {lab_pin.sym} 860 320 0 0 {name=l38 lab=CHOPB}
C {lab_pin.sym} 900 350 0 1 {name=l39 lab=INA}
C {lab_pin.sym} 900 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 320 0 0 {name=MK5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l41 lab=SB}
C {lab_pin.sym} 1120 320 0 0 {name=l42 lab=CHOPB}
C {lab_pin.sym} 1160 350 0 1 {name=l43 lab=INB}
C {lab_pin.sym} 1160 320 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MK6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l45 lab=TA}
C {lab_pin.sym} 1380 320 0 0 {name=l46 lab=CHOPB}
C {lab_pin.sym} 1420 350 0 1 {name=l47 lab=VBE}
C {lab_pin.sym} 1420 320 0 1 {name=l48 lab=VSS}
C {iopin.sym} -200 -600 0 0 {name=p49 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p50 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p51 lab=STEER}
C {ipin.sym} -200 -540 0 0 {name=p52 lab=STEERB}
C {ipin.sym} -200 -520 0 0 {name=p53 lab=CHOP}
C {ipin.sym} -200 -500 0 0 {name=p54 lab=CHOPB}
C {iopin.sym} -200 -480 0 0 {name=p55 lab=EIGHT}
C {iopin.sym} -200 -460 0 0 {name=p56 lab=ONE}
C {iopin.sym} -200 -440 0 0 {name=p57 lab=SA}
C {iopin.sym} -200 -420 0 0 {name=p58 lab=TA}
C {iopin.sym} -200 -400 0 0 {name=p59 lab=SB}
C {iopin.sym} -200 -380 0 0 {name=p60 lab=TB}
C {opin.sym} -200 -360 0 0 {name=p61 lab=INA}
C {opin.sym} -200 -340 0 0 {name=p62 lab=INB}
C {opin.sym} -200 -320 0 0 {name=p63 lab=VBE}
