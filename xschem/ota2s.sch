v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ota2s.sch    folded-cascode two-stage OTA
----------------------------------------------------------------------------} -40 -300 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -40 0 0 {name=p2 lab=INN}
C {opin.sym} 0 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} 0 40 0 0 {name=p4 lab=VBN}
C {ipin.sym} 0 80 0 0 {name=p5 lab=VBN_C}
C {ipin.sym} 0 120 0 0 {name=p6 lab=VBP}
C {ipin.sym} 0 160 0 0 {name=p7 lab=VCP}
C {ipin.sym} 0 200 0 0 {name=p8 lab=VCN}
C {iopin.sym} 0 240 0 0 {name=p9 lab=CMP}
C {iopin.sym} 0 280 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 320 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l1 sig_type=std_logic lab=F1}
C {lab_pin.sym} 280 -80 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -50 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long L for gain, gm/Id near 18 for slew} 390 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -80 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -110 0 1 {name=l5 sig_type=std_logic lab=F2}
C {lab_pin.sym} 800 -80 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 840 -50 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 840 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1} 910 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -80 0 0 {name=M5 l=1u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -110 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 -80 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1360 -50 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -80 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {nine 5 uA tail units, 45 uA, with Cc for the crossover} 1430 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -80 0 0 {name=MP1 l=0.5u w=54.9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -110 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -80 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1880 -50 0 1 {name=l15 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1880 -80 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {folded source, 40 uA, keeps 17.5 uA in the cascodes} 1950 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=MP2 l=0.5u w=54.9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 140 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 170 0 1 {name=l19 sig_type=std_logic lab=F2}
C {lab_pin.sym} 320 140 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {matches MP1} 390 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 140 0 0 {name=MPC1 l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 110 0 1 {name=l21 sig_type=std_logic lab=F1}
C {lab_pin.sym} 800 140 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 840 170 0 1 {name=l23 sig_type=std_logic lab=D1}
C {lab_pin.sym} 840 140 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS cascode, 17.5 uA, small drain on D1} 910 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 140 0 0 {name=MPC2 l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 110 0 1 {name=l25 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1320 140 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1360 170 0 1 {name=l27 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1360 140 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {matches MPC1} 1430 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 140 0 0 {name=MNC1 l=0.35u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 110 0 1 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1840 140 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1880 170 0 1 {name=l31 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1880 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS cascode, short for vdsat at 85 C} 1950 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNC2 l=0.35u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 360 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 320 390 0 1 {name=l35 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 320 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches MNC1; its source CMP takes Cc} 390 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 360 0 0 {name=MM1a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 330 0 1 {name=l37 sig_type=std_logic lab=K1a}
C {lab_pin.sym} 800 360 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 840 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {mirror diode side, N = 3, La = 0.5 um} 910 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 360 0 0 {name=MM1b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l41 sig_type=std_logic lab=K1b}
C {lab_pin.sym} 1320 360 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1360 390 0 1 {name=l43 sig_type=std_logic lab=K1a}
C {lab_pin.sym} 1360 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {same stack} 1430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 360 0 0 {name=MM1c l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 330 0 1 {name=l45 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1840 360 0 0 {name=l46 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1880 390 0 1 {name=l47 sig_type=std_logic lab=K1b}
C {lab_pin.sym} 1880 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same stack} 1950 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 0 {name=MM2a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l49 sig_type=std_logic lab=K2a}
C {lab_pin.sym} 280 580 0 0 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 610 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 580 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {mirror output side} 390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 580 0 0 {name=MM2b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 550 0 1 {name=l53 sig_type=std_logic lab=K2b}
C {lab_pin.sym} 800 580 0 0 {name=l54 sig_type=std_logic lab=D1}
C {lab_pin.sym} 840 610 0 1 {name=l55 sig_type=std_logic lab=K2a}
C {lab_pin.sym} 840 580 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same stack} 910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 580 0 0 {name=MM2c l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 550 0 1 {name=l57 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1320 580 0 0 {name=l58 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1360 610 0 1 {name=l59 sig_type=std_logic lab=K2b}
C {lab_pin.sym} 1360 580 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {same stack} 1430 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 580 0 0 {name=M6 l=0.35u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 550 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 580 0 0 {name=l62 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1880 610 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1880 580 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {wide for a low Vsg, lifts D2 at slow_hot} 1950 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M7aa l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l65 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 280 800 0 0 {name=l66 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {source stack, 10 uA, copy of the VBN_C master} 390 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=M7ab l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l69 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 800 800 0 0 {name=l70 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 830 0 1 {name=l71 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 840 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same stack} 910 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=M7ac l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 800 0 0 {name=l74 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 830 0 1 {name=l75 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 1360 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {same stack} 1430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 800 0 0 {name=M7ba l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l77 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 1840 800 0 0 {name=l78 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 830 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {source stack} 1950 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=M7bb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l81 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 280 1020 0 0 {name=l82 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 1050 0 1 {name=l83 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 320 1020 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {same stack} 390 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1020 0 0 {name=M7bc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 990 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 1020 0 0 {name=l86 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 1050 0 1 {name=l87 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 840 1020 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same stack} 910 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1020 0 0 {name=M7ca l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 990 0 1 {name=l89 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1320 1020 0 0 {name=l90 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 1050 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1020 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {source stack} 1430 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1020 0 0 {name=M7cb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 990 0 1 {name=l93 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 1840 1020 0 0 {name=l94 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 1050 0 1 {name=l95 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1880 1020 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same stack} 1950 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1240 0 0 {name=M7cc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1210 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 1240 0 0 {name=l98 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 1270 0 1 {name=l99 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 320 1240 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same stack} 390 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1240 0 0 {name=M7da l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1210 0 1 {name=l101 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 800 1240 0 0 {name=l102 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 1270 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1240 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {source stack} 910 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1240 0 0 {name=M7db l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1210 0 1 {name=l105 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 1320 1240 0 0 {name=l106 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 1270 0 1 {name=l107 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 1360 1240 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {same stack} 1430 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1240 0 0 {name=M7dc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1840 1240 0 0 {name=l110 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 1270 0 1 {name=l111 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 1880 1240 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {same stack} 1950 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1460 0 0 {name=M7ea l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l113 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 280 1460 0 0 {name=l114 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 1490 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1460 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {source stack} 390 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1460 0 0 {name=M7eb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1430 0 1 {name=l117 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 800 1460 0 0 {name=l118 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 1490 0 1 {name=l119 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 840 1460 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same stack} 910 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1460 0 0 {name=M7ec l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1430 0 1 {name=l121 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 1460 0 0 {name=l122 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 1490 0 1 {name=l123 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 1360 1460 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same stack} 1430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1460 0 0 {name=M7fa l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1430 0 1 {name=l125 sig_type=std_logic lab=S6_1}
C {lab_pin.sym} 1840 1460 0 0 {name=l126 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 1490 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 1460 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {source stack} 1950 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1680 0 0 {name=M7fb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l129 sig_type=std_logic lab=S6_2}
C {lab_pin.sym} 280 1680 0 0 {name=l130 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 1710 0 1 {name=l131 sig_type=std_logic lab=S6_1}
C {lab_pin.sym} 320 1680 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {same stack} 390 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1680 0 0 {name=M7fc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1650 0 1 {name=l133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 1680 0 0 {name=l134 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 1710 0 1 {name=l135 sig_type=std_logic lab=S6_2}
C {lab_pin.sym} 840 1680 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {same stack} 910 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1680 0 0 {name=M7ga l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1650 0 1 {name=l137 sig_type=std_logic lab=S7_1}
C {lab_pin.sym} 1320 1680 0 0 {name=l138 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 1710 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1680 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {source stack} 1430 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1680 0 0 {name=M7gb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1650 0 1 {name=l141 sig_type=std_logic lab=S7_2}
C {lab_pin.sym} 1840 1680 0 0 {name=l142 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 1710 0 1 {name=l143 sig_type=std_logic lab=S7_1}
C {lab_pin.sym} 1880 1680 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {same stack} 1950 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=M7gc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l145 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 1900 0 0 {name=l146 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 1930 0 1 {name=l147 sig_type=std_logic lab=S7_2}
C {lab_pin.sym} 320 1900 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {same stack} 390 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1900 0 0 {name=M7ha l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1870 0 1 {name=l149 sig_type=std_logic lab=S8_1}
C {lab_pin.sym} 800 1900 0 0 {name=l150 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 1930 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1900 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {source stack} 910 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1900 0 0 {name=M7hb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1870 0 1 {name=l153 sig_type=std_logic lab=S8_2}
C {lab_pin.sym} 1320 1900 0 0 {name=l154 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 1930 0 1 {name=l155 sig_type=std_logic lab=S8_1}
C {lab_pin.sym} 1360 1900 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {same stack} 1430 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1900 0 0 {name=M7hc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1870 0 1 {name=l157 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1840 1900 0 0 {name=l158 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 1930 0 1 {name=l159 sig_type=std_logic lab=S8_2}
C {lab_pin.sym} 1880 1900 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {same stack} 1950 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2120 0 0 {name=M7ia l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2090 0 1 {name=l161 sig_type=std_logic lab=S9_1}
C {lab_pin.sym} 280 2120 0 0 {name=l162 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 2150 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2120 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {source stack} 390 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2120 0 0 {name=M7ib l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2090 0 1 {name=l165 sig_type=std_logic lab=S9_2}
C {lab_pin.sym} 800 2120 0 0 {name=l166 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 2150 0 1 {name=l167 sig_type=std_logic lab=S9_1}
C {lab_pin.sym} 840 2120 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {same stack} 910 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2120 0 0 {name=M7ic l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2090 0 1 {name=l169 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 2120 0 0 {name=l170 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 2150 0 1 {name=l171 sig_type=std_logic lab=S9_2}
C {lab_pin.sym} 1360 2120 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {same stack} 1430 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2120 0 0 {name=M7ja l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2090 0 1 {name=l173 sig_type=std_logic lab=S10_1}
C {lab_pin.sym} 1840 2120 0 0 {name=l174 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 2150 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 2120 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {source stack} 1950 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=M7jb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l177 sig_type=std_logic lab=S10_2}
C {lab_pin.sym} 280 2340 0 0 {name=l178 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 2370 0 1 {name=l179 sig_type=std_logic lab=S10_1}
C {lab_pin.sym} 320 2340 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {same stack} 390 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2340 0 0 {name=M7jc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=l181 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 2340 0 0 {name=l182 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 2370 0 1 {name=l183 sig_type=std_logic lab=S10_2}
C {lab_pin.sym} 840 2340 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {same stack} 910 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2340 0 0 {name=M7ka l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2310 0 1 {name=l185 sig_type=std_logic lab=S11_1}
C {lab_pin.sym} 1320 2340 0 0 {name=l186 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 2370 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2340 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {source stack} 1430 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2340 0 0 {name=M7kb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2310 0 1 {name=l189 sig_type=std_logic lab=S11_2}
C {lab_pin.sym} 1840 2340 0 0 {name=l190 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 2370 0 1 {name=l191 sig_type=std_logic lab=S11_1}
C {lab_pin.sym} 1880 2340 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {same stack} 1950 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=M7kc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2530 0 1 {name=l193 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 2560 0 0 {name=l194 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 2590 0 1 {name=l195 sig_type=std_logic lab=S11_2}
C {lab_pin.sym} 320 2560 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {same stack} 390 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2560 0 0 {name=M7la l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2530 0 1 {name=l197 sig_type=std_logic lab=S12_1}
C {lab_pin.sym} 800 2560 0 0 {name=l198 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 2590 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2560 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {source stack} 910 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2560 0 0 {name=M7lb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2530 0 1 {name=l201 sig_type=std_logic lab=S12_2}
C {lab_pin.sym} 1320 2560 0 0 {name=l202 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 2590 0 1 {name=l203 sig_type=std_logic lab=S12_1}
C {lab_pin.sym} 1360 2560 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {same stack} 1430 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2560 0 0 {name=M7lc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2530 0 1 {name=l205 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1840 2560 0 0 {name=l206 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 2590 0 1 {name=l207 sig_type=std_logic lab=S12_2}
C {lab_pin.sym} 1880 2560 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {same stack} 1950 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2780 0 0 {name=M7ma l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2750 0 1 {name=l209 sig_type=std_logic lab=S13_1}
C {lab_pin.sym} 280 2780 0 0 {name=l210 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 2810 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2780 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {source stack} 390 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2780 0 0 {name=M7mb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2750 0 1 {name=l213 sig_type=std_logic lab=S13_2}
C {lab_pin.sym} 800 2780 0 0 {name=l214 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 2810 0 1 {name=l215 sig_type=std_logic lab=S13_1}
C {lab_pin.sym} 840 2780 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {same stack} 910 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2780 0 0 {name=M7mc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2750 0 1 {name=l217 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 2780 0 0 {name=l218 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 2810 0 1 {name=l219 sig_type=std_logic lab=S13_2}
C {lab_pin.sym} 1360 2780 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {same stack} 1430 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2780 0 0 {name=M7na l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2750 0 1 {name=l221 sig_type=std_logic lab=S14_1}
C {lab_pin.sym} 1840 2780 0 0 {name=l222 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 2810 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 2780 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {source stack} 1950 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=M7nb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l225 sig_type=std_logic lab=S14_2}
C {lab_pin.sym} 280 3000 0 0 {name=l226 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 3030 0 1 {name=l227 sig_type=std_logic lab=S14_1}
C {lab_pin.sym} 320 3000 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {same stack} 390 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3000 0 0 {name=M7nc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2970 0 1 {name=l229 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 3000 0 0 {name=l230 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 3030 0 1 {name=l231 sig_type=std_logic lab=S14_2}
C {lab_pin.sym} 840 3000 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {same stack} 910 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 3000 0 0 {name=M7oa l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2970 0 1 {name=l233 sig_type=std_logic lab=S15_1}
C {lab_pin.sym} 1320 3000 0 0 {name=l234 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 3030 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 3000 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {source stack} 1430 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 3000 0 0 {name=M7ob l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2970 0 1 {name=l237 sig_type=std_logic lab=S15_2}
C {lab_pin.sym} 1840 3000 0 0 {name=l238 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 3030 0 1 {name=l239 sig_type=std_logic lab=S15_1}
C {lab_pin.sym} 1880 3000 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {same stack} 1950 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3220 0 0 {name=M7oc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3190 0 1 {name=l241 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 3220 0 0 {name=l242 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 320 3250 0 1 {name=l243 sig_type=std_logic lab=S15_2}
C {lab_pin.sym} 320 3220 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {same stack} 390 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3220 0 0 {name=M7pa l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3190 0 1 {name=l245 sig_type=std_logic lab=S16_1}
C {lab_pin.sym} 800 3220 0 0 {name=l246 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 3250 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 3220 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {source stack} 910 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 3220 0 0 {name=M7pb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 3190 0 1 {name=l249 sig_type=std_logic lab=S16_2}
C {lab_pin.sym} 1320 3220 0 0 {name=l250 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 3250 0 1 {name=l251 sig_type=std_logic lab=S16_1}
C {lab_pin.sym} 1360 3220 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {same stack} 1430 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 3220 0 0 {name=M7pc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3190 0 1 {name=l253 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1840 3220 0 0 {name=l254 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 3250 0 1 {name=l255 sig_type=std_logic lab=S16_2}
C {lab_pin.sym} 1880 3220 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {same stack} 1950 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3440 0 0 {name=CC model=cap_cmim w=13.05u l=13.05u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3410 0 1 {name=l257 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 300 3470 0 1 {name=l258 sig_type=std_logic lab=OUT}
T {cascode compensation into the NMOS cascode source, scaled with the tail so that p2 rises} 390 3420 0 0 0.2 0.2 {}
