v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
lv_tgate_dummy.sch    charge dummy for the S_AZ gate
----------------------------------------------------------------------------} -40 -300 0 0 0.3 0.3 {font=monospace}
T {Drive EN and EN_B opposite to the switch it cancels. Both ends sit on
INN, so the dummy takes back the channel charge that S_AZ leaves there.} -40 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -55 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -15 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 25 0 0 {name=p3 lab=EN_B}
C {iopin.sym} 0 65 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 105 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -55 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -85 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -55 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -25 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -55 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {as S_AZ's NMOS} 390 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -55 0 0 {name=MP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -85 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 -55 0 0 {name=l6 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 840 -25 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 840 -55 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {half of S_AZ's PMOS} 910 -75 0 0 0.2 0.2 {}
