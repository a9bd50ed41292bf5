v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MU1 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {600 um2 unit} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=MU2 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=N2}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 100 0 0 {name=MU3 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=MU4 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=N4}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MU5 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1160 130 0 1 {name=l19 lab=N5}
C {lab_pin.sym} 1160 100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MU6 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=N6}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MU7 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1640 100 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 1680 130 0 1 {name=l27 lab=N7}
C {lab_pin.sym} 1680 100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 100 0 0 {name=MU8 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1900 100 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1940 130 0 1 {name=l31 lab=N8}
C {lab_pin.sym} 1940 100 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 100 0 0 {name=MU9 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2160 100 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 2200 130 0 1 {name=l35 lab=N9}
C {lab_pin.sym} 2200 100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 100 0 0 {name=MU10 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 70 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2420 100 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 2460 130 0 1 {name=l39 lab=N10}
C {lab_pin.sym} 2460 100 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=MU11 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2680 100 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 2720 130 0 1 {name=l43 lab=N11}
C {lab_pin.sym} 2720 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=MUD1 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 120 350 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 120 320 0 1 {name=l48 lab=VDD}
T {dummy unit} 130 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 320 0 0 {name=MUD2 l=30u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 380 350 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 380 320 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 540 0 0 {name=MC1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l53 lab=N1}
C {lab_pin.sym} 80 540 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 120 570 0 1 {name=l55 lab=EIGHT}
C {lab_pin.sym} 120 540 0 1 {name=l56 lab=VDD}
T {own cascode} 130 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 540 0 0 {name=MC2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 340 540 0 0 {name=l58 lab=PC}
C {lab_pin.sym} 380 570 0 1 {name=l59 lab=EIGHT}
C {lab_pin.sym} 380 540 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 540 0 0 {name=MC3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l61 lab=N3}
C {lab_pin.sym} 600 540 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 640 570 0 1 {name=l63 lab=EIGHT}
C {lab_pin.sym} 640 540 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 540 0 0 {name=MC4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 510 0 1 {name=l65 lab=N4}
C {lab_pin.sym} 860 540 0 0 {name=l66 lab=PC}
C {lab_pin.sym} 900 570 0 1 {name=l67 lab=EIGHT}
C {lab_pin.sym} 900 540 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 540 0 0 {name=MC5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 510 0 1 {name=l69 lab=N5}
C {lab_pin.sym} 1120 540 0 0 {name=l70 lab=PC}
C {lab_pin.sym} 1160 570 0 1 {name=l71 lab=EIGHT}
C {lab_pin.sym} 1160 540 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 540 0 0 {name=MC6 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l73 lab=N6}
C {lab_pin.sym} 1380 540 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 1420 570 0 1 {name=l75 lab=EIGHT}
C {lab_pin.sym} 1420 540 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 540 0 0 {name=MC7 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 510 0 1 {name=l77 lab=N7}
C {lab_pin.sym} 1640 540 0 0 {name=l78 lab=PC}
C {lab_pin.sym} 1680 570 0 1 {name=l79 lab=EIGHT}
C {lab_pin.sym} 1680 540 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 540 0 0 {name=MC8 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 510 0 1 {name=l81 lab=N8}
C {lab_pin.sym} 1900 540 0 0 {name=l82 lab=PC}
C {lab_pin.sym} 1940 570 0 1 {name=l83 lab=EIGHT}
C {lab_pin.sym} 1940 540 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 540 0 0 {name=MC9 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 510 0 1 {name=l85 lab=N9}
C {lab_pin.sym} 2160 540 0 0 {name=l86 lab=PC}
C {lab_pin.sym} 2200 570 0 1 {name=l87 lab=ONE}
C {lab_pin.sym} 2200 540 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 540 0 0 {name=MC10 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 510 0 1 {name=l89 lab=N10}
C {lab_pin.sym} 2420 540 0 0 {name=l90 lab=PC}
C {lab_pin.sym} 2460 570 0 1 {name=l91 lab=COPY}
C {lab_pin.sym} 2460 540 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 540 0 0 {name=MC11 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 510 0 1 {name=l93 lab=N11}
C {lab_pin.sym} 2680 540 0 0 {name=l94 lab=PC}
C {lab_pin.sym} 2720 570 0 1 {name=l95 lab=COPY}
C {lab_pin.sym} 2720 540 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=MCD1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 120 790 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 120 760 0 1 {name=l100 lab=VDD}
T {dummy cascode} 130 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 760 0 0 {name=MCD2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 340 760 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 380 790 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 380 760 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 100 980 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 950 0 1 {name=l105 lab=TA}
C {lab_pin.sym} 80 980 0 0 {name=l106 lab=TA}
C {lab_pin.sym} 120 1010 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 120 980 0 1 {name=l108 lab=VSS}
T {side A, 16 units, self-heating off (under 5 mK)} 130 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 980 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 380 950 0 1 {name=l109 lab=TA}
C {lab_pin.sym} 340 980 0 0 {name=l110 lab=TA}
C {lab_pin.sym} 380 1010 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 380 980 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 980 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 640 950 0 1 {name=l113 lab=TA}
C {lab_pin.sym} 600 980 0 0 {name=l114 lab=TA}
C {lab_pin.sym} 640 1010 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 640 980 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 980 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 900 950 0 1 {name=l117 lab=TA}
C {lab_pin.sym} 860 980 0 0 {name=l118 lab=TA}
C {lab_pin.sym} 900 1010 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 900 980 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1140 980 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1160 950 0 1 {name=l121 lab=TA}
C {lab_pin.sym} 1120 980 0 0 {name=l122 lab=TA}
C {lab_pin.sym} 1160 1010 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1160 980 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 980 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1420 950 0 1 {name=l125 lab=TA}
C {lab_pin.sym} 1380 980 0 0 {name=l126 lab=TA}
C {lab_pin.sym} 1420 1010 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1420 980 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1660 980 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1680 950 0 1 {name=l129 lab=TA}
C {lab_pin.sym} 1640 980 0 0 {name=l130 lab=TA}
C {lab_pin.sym} 1680 1010 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1680 980 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 980 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1940 950 0 1 {name=l133 lab=TA}
C {lab_pin.sym} 1900 980 0 0 {name=l134 lab=TA}
C {lab_pin.sym} 1940 1010 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1940 980 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2180 980 0 0 {name=QA9 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2200 950 0 1 {name=l137 lab=TA}
C {lab_pin.sym} 2160 980 0 0 {name=l138 lab=TA}
C {lab_pin.sym} 2200 1010 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2200 980 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2440 980 0 0 {name=QA10 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2460 950 0 1 {name=l141 lab=TA}
C {lab_pin.sym} 2420 980 0 0 {name=l142 lab=TA}
C {lab_pin.sym} 2460 1010 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2460 980 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 980 0 0 {name=QA11 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2720 950 0 1 {name=l145 lab=TA}
C {lab_pin.sym} 2680 980 0 0 {name=l146 lab=TA}
C {lab_pin.sym} 2720 1010 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2720 980 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 1200 0 0 {name=QA12 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 1170 0 1 {name=l149 lab=TA}
C {lab_pin.sym} 80 1200 0 0 {name=l150 lab=TA}
C {lab_pin.sym} 120 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 120 1200 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 1200 0 0 {name=QA13 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 380 1170 0 1 {name=l153 lab=TA}
C {lab_pin.sym} 340 1200 0 0 {name=l154 lab=TA}
C {lab_pin.sym} 380 1230 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 380 1200 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 1200 0 0 {name=QA14 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 640 1170 0 1 {name=l157 lab=TA}
C {lab_pin.sym} 600 1200 0 0 {name=l158 lab=TA}
C {lab_pin.sym} 640 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 640 1200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 1200 0 0 {name=QA15 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 900 1170 0 1 {name=l161 lab=TA}
C {lab_pin.sym} 860 1200 0 0 {name=l162 lab=TA}
C {lab_pin.sym} 900 1230 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 900 1200 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1140 1200 0 0 {name=QA16 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1160 1170 0 1 {name=l165 lab=TA}
C {lab_pin.sym} 1120 1200 0 0 {name=l166 lab=TA}
C {lab_pin.sym} 1160 1230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1160 1200 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 1420 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 1390 0 1 {name=l169 lab=TB}
C {lab_pin.sym} 80 1420 0 0 {name=l170 lab=TB}
C {lab_pin.sym} 120 1450 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 120 1420 0 1 {name=l172 lab=VSS}
T {side B, 16 units, self-heating off (under 5 mK)} 130 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1420 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 380 1390 0 1 {name=l173 lab=TB}
C {lab_pin.sym} 340 1420 0 0 {name=l174 lab=TB}
C {lab_pin.sym} 380 1450 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 380 1420 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 1420 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 640 1390 0 1 {name=l177 lab=TB}
C {lab_pin.sym} 600 1420 0 0 {name=l178 lab=TB}
C {lab_pin.sym} 640 1450 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 640 1420 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 1420 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 900 1390 0 1 {name=l181 lab=TB}
C {lab_pin.sym} 860 1420 0 0 {name=l182 lab=TB}
C {lab_pin.sym} 900 1450 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 900 1420 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1140 1420 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1160 1390 0 1 {name=l185 lab=TB}
C {lab_pin.sym} 1120 1420 0 0 {name=l186 lab=TB}
C {lab_pin.sym} 1160 1450 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1160 1420 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1420 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1420 1390 0 1 {name=l189 lab=TB}
C {lab_pin.sym} 1380 1420 0 0 {name=l190 lab=TB}
C {lab_pin.sym} 1420 1450 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1420 1420 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1660 1420 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1680 1390 0 1 {name=l193 lab=TB}
C {lab_pin.sym} 1640 1420 0 0 {name=l194 lab=TB}
C {lab_pin.sym} 1680 1450 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1680 1420 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1420 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1940 1390 0 1 {name=l197 lab=TB}
C {lab_pin.sym} 1900 1420 0 0 {name=l198 lab=TB}
C {lab_pin.sym} 1940 1450 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1940 1420 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2180 1420 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2200 1390 0 1 {name=l201 lab=TB}
C {lab_pin.sym} 2160 1420 0 0 {name=l202 lab=TB}
C {lab_pin.sym} 2200 1450 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2200 1420 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2440 1420 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2460 1390 0 1 {name=l205 lab=TB}
C {lab_pin.sym} 2420 1420 0 0 {name=l206 lab=TB}
C {lab_pin.sym} 2460 1450 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2460 1420 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 1420 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2720 1390 0 1 {name=l209 lab=TB}
C {lab_pin.sym} 2680 1420 0 0 {name=l210 lab=TB}
C {lab_pin.sym} 2720 1450 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2720 1420 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 1640 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 1610 0 1 {name=l213 lab=TB}
C {lab_pin.sym} 80 1640 0 0 {name=l214 lab=TB}
C {lab_pin.sym} 120 1670 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 120 1640 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 1640 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 380 1610 0 1 {name=l217 lab=TB}
C {lab_pin.sym} 340 1640 0 0 {name=l218 lab=TB}
C {lab_pin.sym} 380 1670 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 380 1640 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 1640 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 640 1610 0 1 {name=l221 lab=TB}
C {lab_pin.sym} 600 1640 0 0 {name=l222 lab=TB}
C {lab_pin.sym} 640 1670 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 640 1640 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 1640 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 900 1610 0 1 {name=l225 lab=TB}
C {lab_pin.sym} 860 1640 0 0 {name=l226 lab=TB}
C {lab_pin.sym} 900 1670 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 900 1640 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1140 1640 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1160 1610 0 1 {name=l229 lab=TB}
C {lab_pin.sym} 1120 1640 0 0 {name=l230 lab=TB}
C {lab_pin.sym} 1160 1670 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1160 1640 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 1860 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft" spice_ignore=true}
C {lab_pin.sym} 120 1830 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 80 1860 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 120 1890 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 120 1860 0 1 {name=l236 lab=VSS}
T {dummies stay out of the netlist because an npn with every pin on VSS stalls the operating point} 130 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1860 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft" spice_ignore=true}
C {lab_pin.sym} 380 1830 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 340 1860 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 380 1890 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 380 1860 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 1860 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft" spice_ignore=true}
C {lab_pin.sym} 640 1830 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 600 1860 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 640 1890 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 640 1860 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 1860 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft" spice_ignore=true}
C {lab_pin.sym} 900 1830 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 860 1860 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 900 1890 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 900 1860 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 2080 0 0 {name=RA1 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2050 0 1 {name=l249 lab=SA}
C {lab_pin.sym} 100 2110 0 1 {name=l250 lab=RA1}
T {R_PTAT_A, 5 segments} 130 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2080 0 0 {name=RA2 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2050 0 1 {name=l251 lab=RA1}
C {lab_pin.sym} 360 2110 0 1 {name=l252 lab=RA2}
C {sg13g2_pr/rppd.sym} 620 2080 0 0 {name=RA3 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2050 0 1 {name=l253 lab=RA2}
C {lab_pin.sym} 620 2110 0 1 {name=l254 lab=RA3}
C {sg13g2_pr/rppd.sym} 880 2080 0 0 {name=RA4 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2050 0 1 {name=l255 lab=RA3}
C {lab_pin.sym} 880 2110 0 1 {name=l256 lab=RA4}
C {sg13g2_pr/rppd.sym} 1140 2080 0 0 {name=RA5 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2050 0 1 {name=l257 lab=RA4}
C {lab_pin.sym} 1140 2110 0 1 {name=l258 lab=TA}
C {sg13g2_pr/rppd.sym} 100 2300 0 0 {name=RB1 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2270 0 1 {name=l259 lab=SB}
C {lab_pin.sym} 100 2330 0 1 {name=l260 lab=RB1}
T {R_PTAT_B, 5 segments} 130 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2300 0 0 {name=RB2 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2270 0 1 {name=l261 lab=RB1}
C {lab_pin.sym} 360 2330 0 1 {name=l262 lab=RB2}
C {sg13g2_pr/rppd.sym} 620 2300 0 0 {name=RB3 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2270 0 1 {name=l263 lab=RB2}
C {lab_pin.sym} 620 2330 0 1 {name=l264 lab=RB3}
C {sg13g2_pr/rppd.sym} 880 2300 0 0 {name=RB4 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2270 0 1 {name=l265 lab=RB3}
C {lab_pin.sym} 880 2330 0 1 {name=l266 lab=RB4}
C {sg13g2_pr/rppd.sym} 1140 2300 0 0 {name=RB5 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2270 0 1 {name=l267 lab=RB4}
C {lab_pin.sym} 1140 2330 0 1 {name=l268 lab=TB}
C {sg13g2_pr/rppd.sym} 100 2520 0 0 {name=RE1 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2490 0 1 {name=l269 lab=RBE}
C {lab_pin.sym} 100 2550 0 1 {name=l270 lab=RE1}
T {R_BE, 16 segments} 130 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2520 0 0 {name=RE2 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2490 0 1 {name=l271 lab=RE1}
C {lab_pin.sym} 360 2550 0 1 {name=l272 lab=RE2}
C {sg13g2_pr/rppd.sym} 620 2520 0 0 {name=RE3 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2490 0 1 {name=l273 lab=RE2}
C {lab_pin.sym} 620 2550 0 1 {name=l274 lab=RE3}
C {sg13g2_pr/rppd.sym} 880 2520 0 0 {name=RE4 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2490 0 1 {name=l275 lab=RE3}
C {lab_pin.sym} 880 2550 0 1 {name=l276 lab=RE4}
C {sg13g2_pr/rppd.sym} 1140 2520 0 0 {name=RE5 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2490 0 1 {name=l277 lab=RE4}
C {lab_pin.sym} 1140 2550 0 1 {name=l278 lab=RE5}
C {sg13g2_pr/rppd.sym} 1400 2520 0 0 {name=RE6 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2490 0 1 {name=l279 lab=RE5}
C {lab_pin.sym} 1400 2550 0 1 {name=l280 lab=RE6}
C {sg13g2_pr/rppd.sym} 1660 2520 0 0 {name=RE7 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 2490 0 1 {name=l281 lab=RE6}
C {lab_pin.sym} 1660 2550 0 1 {name=l282 lab=RE7}
C {sg13g2_pr/rppd.sym} 1920 2520 0 0 {name=RE8 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2490 0 1 {name=l283 lab=RE7}
C {lab_pin.sym} 1920 2550 0 1 {name=l284 lab=RE8}
C {sg13g2_pr/rppd.sym} 2180 2520 0 0 {name=RE9 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 2490 0 1 {name=l285 lab=RE8}
C {lab_pin.sym} 2180 2550 0 1 {name=l286 lab=RE9}
C {sg13g2_pr/rppd.sym} 2440 2520 0 0 {name=RE10 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 2490 0 1 {name=l287 lab=RE9}
C {lab_pin.sym} 2440 2550 0 1 {name=l288 lab=RE10}
C {sg13g2_pr/rppd.sym} 2700 2520 0 0 {name=RE11 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2490 0 1 {name=l289 lab=RE10}
C {lab_pin.sym} 2700 2550 0 1 {name=l290 lab=RE11}
C {sg13g2_pr/rppd.sym} 100 2740 0 0 {name=RE12 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2710 0 1 {name=l291 lab=RE11}
C {lab_pin.sym} 100 2770 0 1 {name=l292 lab=RE12}
C {sg13g2_pr/rppd.sym} 360 2740 0 0 {name=RE13 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2710 0 1 {name=l293 lab=RE12}
C {lab_pin.sym} 360 2770 0 1 {name=l294 lab=RE13}
C {sg13g2_pr/rppd.sym} 620 2740 0 0 {name=RE14 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2710 0 1 {name=l295 lab=RE13}
C {lab_pin.sym} 620 2770 0 1 {name=l296 lab=RE14}
C {sg13g2_pr/rppd.sym} 880 2740 0 0 {name=RE15 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2710 0 1 {name=l297 lab=RE14}
C {lab_pin.sym} 880 2770 0 1 {name=l298 lab=RE15}
C {sg13g2_pr/rppd.sym} 1140 2740 0 0 {name=RE16 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2710 0 1 {name=l299 lab=RE15}
C {lab_pin.sym} 1140 2770 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 2960 0 0 {name=RD1 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2930 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 100 2990 0 1 {name=l302 lab=VSS}
T {dummy segment} 130 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2960 0 0 {name=RD2 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2930 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 360 2990 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/rppd.sym} 620 2960 0 0 {name=RD3 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2930 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 620 2990 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/rppd.sym} 880 2960 0 0 {name=RD4 w=3u l=126.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2930 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 880 2990 0 1 {name=l308 lab=VSS}
C {iopin.sym} -200 -600 0 0 {name=p309 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p310 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p311 lab=PG}
C {ipin.sym} -200 -540 0 0 {name=p312 lab=PC}
C {opin.sym} -200 -520 0 0 {name=p313 lab=EIGHT}
C {opin.sym} -200 -500 0 0 {name=p314 lab=ONE}
C {opin.sym} -200 -480 0 0 {name=p315 lab=COPY}
C {iopin.sym} -200 -460 0 0 {name=p316 lab=SA}
C {iopin.sym} -200 -440 0 0 {name=p317 lab=TA}
C {iopin.sym} -200 -420 0 0 {name=p318 lab=SB}
C {iopin.sym} -200 -400 0 0 {name=p319 lab=TB}
C {iopin.sym} -200 -380 0 0 {name=p320 lab=RBE}
