v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
bias_tree.sch    reference mirror tree and cascode bias legs
----------------------------------------------------------------------------} -40 -300 0 0 0.3 0.3 {font=monospace}
T {IREF is drawn out of the cell by the reference sink.} -40 -200 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=IREF}
C {opin.sym} 0 -40 0 0 {name=p2 lab=VB_COL}
C {opin.sym} 0 0 0 0 {name=p3 lab=VBN}
C {opin.sym} 0 40 0 0 {name=p4 lab=VBN_C}
C {opin.sym} 0 80 0 0 {name=p5 lab=VBP}
C {opin.sym} 0 120 0 0 {name=p6 lab=VCP}
C {opin.sym} 0 160 0 0 {name=p7 lab=VCN}
C {iopin.sym} 0 200 0 0 {name=p8 lab=VDDPIX}
C {iopin.sym} 0 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MP0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l1 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 280 -80 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 -50 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 -80 0 1 {name=l4 sig_type=std_logic lab=VDDPIX}
T {master on IREF, long L so legs match at any drain level} 390 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -80 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -110 0 1 {name=l5 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 800 -80 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 840 -50 0 1 {name=l7 sig_type=std_logic lab=VB_COL}
C {lab_pin.sym} 840 -80 0 1 {name=l8 sig_type=std_logic lab=VDDPIX}
T {10 uA leg to the VB_COL master} 910 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -80 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -110 0 1 {name=l9 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 1320 -80 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1360 -50 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1360 -80 0 1 {name=l12 sig_type=std_logic lab=VDDPIX}
T {10 uA leg to the VBN master} 1430 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -80 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -110 0 1 {name=l13 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 1840 -80 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1880 -50 0 1 {name=l15 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 -80 0 1 {name=l16 sig_type=std_logic lab=VDDPIX}
T {10 uA leg to the VBN_C master} 1950 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 0 {name=MCa l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l17 sig_type=std_logic lab=KC1}
C {lab_pin.sym} 280 140 0 0 {name=l18 sig_type=std_logic lab=VB_COL}
C {lab_pin.sym} 320 170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {one col_sink stack as a diode, N = 3, La = 0.6 um} 390 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 140 0 0 {name=MCb l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 110 0 1 {name=l21 sig_type=std_logic lab=KC2}
C {lab_pin.sym} 800 140 0 0 {name=l22 sig_type=std_logic lab=VB_COL}
C {lab_pin.sym} 840 170 0 1 {name=l23 sig_type=std_logic lab=KC1}
C {lab_pin.sym} 840 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same stack} 910 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 140 0 0 {name=MCc l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 110 0 1 {name=l25 sig_type=std_logic lab=VB_COL}
C {lab_pin.sym} 1320 140 0 0 {name=l26 sig_type=std_logic lab=VB_COL}
C {lab_pin.sym} 1360 170 0 1 {name=l27 sig_type=std_logic lab=KC2}
C {lab_pin.sym} 1360 140 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same stack} 1430 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 140 0 0 {name=MNa l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 110 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 140 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1880 170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {two tail units as the VBN diode} 1950 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 360 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {tail unit} 390 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 360 0 0 {name=MSa l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 330 0 1 {name=l37 sig_type=std_logic lab=KS1}
C {lab_pin.sym} 800 360 0 0 {name=l38 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 840 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {one second-stage source stack as a diode} 910 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 360 0 0 {name=MSb l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l41 sig_type=std_logic lab=KS2}
C {lab_pin.sym} 1320 360 0 0 {name=l42 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1360 390 0 1 {name=l43 sig_type=std_logic lab=KS1}
C {lab_pin.sym} 1360 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {same stack} 1430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 360 0 0 {name=MSc l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 330 0 1 {name=l45 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1840 360 0 0 {name=l46 sig_type=std_logic lab=VBN_C}
C {lab_pin.sym} 1880 390 0 1 {name=l47 sig_type=std_logic lab=KS2}
C {lab_pin.sym} 1880 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same stack} 1950 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MBP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 580 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 610 0 1 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 580 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {folded-source unit as the VBP diode, 5 uA} 390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 580 0 0 {name=MLP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 550 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 580 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 840 610 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 580 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {5 uA pull-down, tail unit} 910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 580 0 0 {name=MRP l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 550 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 580 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1360 610 0 1 {name=l59 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1360 580 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {weak source replica in triode, sets the source margin} 1430 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 580 0 0 {name=MRC l=0.35u w=5.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 550 0 1 {name=l61 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1840 580 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1880 610 0 1 {name=l63 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1880 580 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {PMOS cascode replica at its density} 1950 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MLC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l65 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 280 800 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {5 uA pull-down, tail unit} 390 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 800 0 0 {name=MUA l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 800 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 840 830 0 1 {name=l71 sig_type=std_logic lab=GA}
C {lab_pin.sym} 840 800 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {5 uA from VDD, folded-source unit} 910 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=MAa l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l73 sig_type=std_logic lab=QA1}
C {lab_pin.sym} 1320 800 0 0 {name=l74 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1360 830 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {mirror replica diode at high density} 1430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 800 0 0 {name=MAb l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l77 sig_type=std_logic lab=QA2}
C {lab_pin.sym} 1840 800 0 0 {name=l78 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1880 830 0 1 {name=l79 sig_type=std_logic lab=QA1}
C {lab_pin.sym} 1880 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same stack} 1950 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MAc l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l81 sig_type=std_logic lab=GA}
C {lab_pin.sym} 280 1020 0 0 {name=l82 sig_type=std_logic lab=GA}
C {lab_pin.sym} 320 1050 0 1 {name=l83 sig_type=std_logic lab=QA2}
C {lab_pin.sym} 320 1020 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {same stack} 390 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1020 0 0 {name=MBa l=0.5u w=0.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 990 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1020 0 0 {name=l86 sig_type=std_logic lab=GA}
C {lab_pin.sym} 840 1050 0 1 {name=l87 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 840 1020 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {follower near mirror density, YN tracks process} 910 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1020 0 0 {name=MBb l=0.5u w=0.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 990 0 1 {name=l89 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1320 1020 0 0 {name=l90 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1360 1050 0 1 {name=l91 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1360 1020 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same stack} 1430 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1020 0 0 {name=MBc l=0.5u w=0.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 990 0 1 {name=l93 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1840 1020 0 0 {name=l94 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1880 1050 0 1 {name=l95 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1880 1020 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same stack} 1950 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1240 0 0 {name=MYa l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1210 0 1 {name=l97 sig_type=std_logic lab=YN}
C {lab_pin.sym} 280 1240 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 1270 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1240 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {10 uA sink for YN, two tail units} 390 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1240 0 0 {name=MYb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1210 0 1 {name=l101 sig_type=std_logic lab=YN}
C {lab_pin.sym} 800 1240 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 840 1270 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1240 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {tail unit} 910 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1240 0 0 {name=MUN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1210 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1240 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 1270 0 1 {name=l107 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1360 1240 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {5 uA from VDD, folded-source unit} 1430 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1240 0 0 {name=MRN l=0.35u w=3.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 1 {name=l109 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1840 1240 0 0 {name=l110 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1880 1270 0 1 {name=l111 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1880 1240 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NMOS cascode replica at its density} 1950 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1460 0 0 {name=MTa l=0.5u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l113 sig_type=std_logic lab=ZT1}
C {lab_pin.sym} 280 1460 0 0 {name=l114 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 320 1490 0 1 {name=l115 sig_type=std_logic lab=YN}
C {lab_pin.sym} 320 1460 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {weak mirror replica in triode, tracks temperature} 390 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1460 0 0 {name=MTb l=0.5u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1430 0 1 {name=l117 sig_type=std_logic lab=ZT2}
C {lab_pin.sym} 800 1460 0 0 {name=l118 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 840 1490 0 1 {name=l119 sig_type=std_logic lab=ZT1}
C {lab_pin.sym} 840 1460 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same stack} 910 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1460 0 0 {name=MTc l=0.5u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1430 0 1 {name=l121 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1320 1460 0 0 {name=l122 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1360 1490 0 1 {name=l123 sig_type=std_logic lab=ZT2}
C {lab_pin.sym} 1360 1460 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same stack} 1430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1460 0 0 {name=MR6 l=0.35u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1430 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1460 0 0 {name=l126 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1880 1490 0 1 {name=l127 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1880 1460 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {M6 replica at half its density, XD sits just above D2} 1950 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1700 0 0 {name=MRD l=0.35u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1670 0 1 {name=l129 sig_type=std_logic lab=XD}
C {lab_pin.sym} 800 1700 0 0 {name=l130 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 840 1730 0 1 {name=l131 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 840 1700 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {two MPC2 copies at low density. Beside MRC this
diode lifts VCP only when D2 rides high (ff, hot, 1.08 V),
so the room under D2 is shared by MP2 and MPC2} 910 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1700 0 0 {name=MLD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1670 0 1 {name=l133 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1320 1700 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1360 1730 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1700 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {5 uA for XD, tail unit} 1430 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1700 0 0 {name=CVCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 1 {name=l200 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 300 1730 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {1 pF: VCN reaches CMP through the NMOS cascodes, so its leg's noise and slow recovery are filtered here} 390 1680 0 0 0.2 0.2 {}
