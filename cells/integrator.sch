v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C_fast, about 6 pF} 0 -260 0 0 0.2 0.2 {}
T {C_slow, seven 6 pF units} 200 -260 0 0 0.2 0.2 {}
T {slow-mode switch} 400 -260 0 0 0.2 0.2 {}
T {C_slow is held at VSS in fast mode, so no node floats at the operating point.} 400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CF model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=INT}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CS model=cap_cmim w=63u l=63u m=7 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l3 lab=slow}
C {lab_pin.sym} 200 -70 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=INT}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=SPEEDB}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=slow}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MSP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=slow}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=SPEED}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=INT}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MSG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=slow}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=SPEED}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=SPEED}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=SPEEDB}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l21 lab=SPEEDB}
C {lab_pin.sym} 780 -80 0 0 {name=l22 lab=SPEED}
C {lab_pin.sym} 820 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l24 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=l25 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=l26 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=l27 lab=INT}
C {ipin.sym} -400 -540 0 0 {name=l28 lab=SPEED}
