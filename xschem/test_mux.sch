v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
test_mux.sch  tester levels onto a replica follower
----------------------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -340 -300 0 0 {name=p1 lab=VTH}
C {ipin.sym} -340 -270 0 0 {name=p2 lab=VTL}
C {ipin.sym} -340 -240 0 0 {name=p3 lab=LVL_HI}
C {ipin.sym} -340 -210 0 0 {name=p4 lab=LVL_HI_B}
C {ipin.sym} -340 -180 0 0 {name=p5 lab=LVL_LO}
C {ipin.sym} -340 -150 0 0 {name=p6 lab=LVL_LO_B}
C {ipin.sym} -340 -120 0 0 {name=p7 lab=REP_SEL}
C {iopin.sym} -340 -90 0 0 {name=p8 lab=COL}
C {iopin.sym} -340 -60 0 0 {name=p9 lab=VDDPIX}
C {iopin.sym} -340 -30 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MHIN
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=LVL_HI}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {narrow TG: less charge on the 7 fF gate} 70 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MHIP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=LVL_HI_B}
C {lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=VDDPIX}
T {PMOS passes VTH near the rail} 470 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MLON
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=VTL}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=LVL_LO}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same TG as the high level} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MLOP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=LVL_LO_B}
C {lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=VDDPIX}
T {same TG as the high level} 470 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MSF
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {copy of the pixel follower} 70 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSEL
l=0.6u
w=24u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=REP_SEL}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=COL}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {copy of the pixel row select} 70 270 0 0 0.2 0.2 {}
