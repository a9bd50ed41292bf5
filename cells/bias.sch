v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {constant-gm core} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=MN2 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=RS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VSS}
T {four units wide} 910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 100 0 0 {name=RS1 w=1u l=129u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 70 0 1 {name=l17 lab=RS}
C {lab_pin.sym} 1140 130 0 1 {name=l18 lab=RS1}
T {gm-setting resistor} 1170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RS2 w=1u l=129u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 1 {name=l19 lab=RS1}
C {lab_pin.sym} 1400 130 0 1 {name=l20 lab=RS2}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RS3 w=1u l=129u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 290 0 1 {name=l21 lab=RS2}
C {lab_pin.sym} 100 350 0 1 {name=l22 lab=RS3}
C {sg13g2_pr/rppd.sym} 360 320 0 0 {name=RS4 w=1u l=129u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 290 0 1 {name=l23 lab=RS3}
C {lab_pin.sym} 360 350 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MA l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l25 lab=IBA}
C {lab_pin.sym} 80 540 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 120 570 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 540 0 1 {name=l28 lab=VSS}
T {bias sinks} 130 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 540 0 0 {name=MBB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l29 lab=IBB}
C {lab_pin.sym} 340 540 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 380 570 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 380 540 0 1 {name=l32 lab=VSS}
T {IBB, half unit} 390 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 540 0 0 {name=MC l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l33 lab=IBC}
C {lab_pin.sym} 600 540 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 640 570 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 640 540 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 540 0 0 {name=MD l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 510 0 1 {name=l37 lab=IBD}
C {lab_pin.sym} 860 540 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 900 570 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 900 540 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=MPCD l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=l42 lab=PC}
C {lab_pin.sym} 120 790 0 1 {name=l43 lab=PC}
C {lab_pin.sym} 120 760 0 1 {name=l44 lab=VDD}
T {cascode gate lines} 130 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 760 0 0 {name=MPCS l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l45 lab=PC}
C {lab_pin.sym} 340 760 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 380 790 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 380 760 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 760 0 0 {name=MNCD l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l49 lab=NC}
C {lab_pin.sym} 600 760 0 0 {name=l50 lab=NC}
C {lab_pin.sym} 640 790 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 640 760 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 760 0 0 {name=MNCS l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 860 760 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 900 790 0 1 {name=l55 lab=NC}
C {lab_pin.sym} 900 760 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1140 760 0 0 {name=CPC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 730 0 1 {name=l57 lab=PC}
C {lab_pin.sym} 1140 790 0 1 {name=l58 lab=VDD}
T {line decoupling} 1170 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 760 0 0 {name=CNC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 730 0 1 {name=l59 lab=NC}
C {lab_pin.sym} 1400 790 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=MSU1 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 80 980 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 120 1010 0 1 {name=l63 lab=SU}
C {lab_pin.sym} 120 980 0 1 {name=l64 lab=VDD}
T {start-up} 130 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 980 0 0 {name=MSU2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 950 0 1 {name=l65 lab=SU}
C {lab_pin.sym} 340 980 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 380 1010 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 380 980 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 980 0 0 {name=MSU3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l69 lab=PB}
C {lab_pin.sym} 600 980 0 0 {name=l70 lab=SU}
C {lab_pin.sym} 640 1010 0 1 {name=l71 lab=NB}
C {lab_pin.sym} 640 980 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MK1 l=30u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 80 1200 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 120 1230 0 1 {name=l75 lab=KS}
C {lab_pin.sym} 120 1200 0 1 {name=l76 lab=VDD}
T {core current sense} 130 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1200 0 0 {name=MK2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l77 lab=KS}
C {lab_pin.sym} 340 1200 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 380 1230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 380 1200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1200 0 0 {name=MK3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l81 lab=PG}
C {lab_pin.sym} 600 1200 0 0 {name=l82 lab=KS}
C {lab_pin.sym} 640 1230 0 1 {name=l83 lab=KL}
C {lab_pin.sym} 640 1200 0 1 {name=l84 lab=VDD}
T {kick of the PTAT core} 650 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1200 0 0 {name=MK4 l=8u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l85 lab=KL}
C {lab_pin.sym} 860 1200 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 900 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 900 1200 0 1 {name=l88 lab=VSS}
C {iopin.sym} -200 -600 0 0 {name=p89 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p90 lab=VSS}
C {opin.sym} -200 -560 0 0 {name=p91 lab=PC}
C {opin.sym} -200 -540 0 0 {name=p92 lab=NC}
C {iopin.sym} -200 -520 0 0 {name=p93 lab=IBA}
C {iopin.sym} -200 -500 0 0 {name=p94 lab=IBB}
C {iopin.sym} -200 -480 0 0 {name=p95 lab=IBC}
C {iopin.sym} -200 -460 0 0 {name=p96 lab=IBD}
C {iopin.sym} -200 -440 0 0 {name=p97 lab=PG}
