v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from IBIAS} 0 -460 0 0 0.2 0.2 {}
T {input pair, small gates on INT} 400 -460 0 0 0.2 0.2 {}
T {output stage, 1.25 uA} 800 -460 0 0 0.2 0.2 {}
T {Miller cap, nulling resistor} 1000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MBD l=8u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MBS l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=m1}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=o1}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MIN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=m1}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MIP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=o1}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MT l=8u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MO l=2u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MOS l=8u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RZ w=1u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l41 lab=o1}
C {lab_pin.sym} 1000 -170 0 0 {name=l42 lab=z}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 0 0 {name=CC model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=l43 lab=z}
C {lab_pin.sym} 1000 -30 0 0 {name=l44 lab=OUT}
C {iopin.sym} -400 -600 0 0 {name=l45 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=l46 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=l47 lab=INP}
C {ipin.sym} -400 -540 0 0 {name=l48 lab=INN}
C {opin.sym} -400 -520 0 0 {name=l49 lab=OUT}
C {iopin.sym} -400 -500 0 0 {name=l50 lab=IBIAS}
