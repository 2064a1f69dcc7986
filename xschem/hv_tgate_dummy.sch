v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hv_tgate_dummy.sch    charge dummy for the S_AZ gate
----------------------------------------------------------------------------} -40 -300 0 0 0.3 0.3 {font=monospace}
T {Drive EN and EN_B opposite to the switch it cancels. With the level
shifters' edges most of S_AZ's charge lands on INN, so a half-size dummy
left +19 mV at the output. The width lies between the nulls of the
schematic and the drawn core, and holds only while the drawn INN is
shielded from the switch control tracks.} -40 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -55 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -15 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 25 0 0 {name=p3 lab=EN_B}
C {iopin.sym} 0 65 0 0 {name=p4 lab=VDDPIX}
C {iopin.sym} 0 105 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -55 0 0 {name=MN l=0.6u w=7.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -85 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -55 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -25 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -55 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {between the nulls of the schematic and the drawn core} 390 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -55 0 0 {name=MP l=0.5u w=7.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -85 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 -55 0 0 {name=l6 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 840 -25 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 840 -55 0 1 {name=l8 sig_type=std_logic lab=VDDPIX}
T {matches MN} 910 -75 0 0 0.2 0.2 {}
