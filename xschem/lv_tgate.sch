v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
lv_tgate.sch    1.2 V transmission gate for S_AZ
----------------------------------------------------------------------------} -40 -300 0 0 0.3 0.3 {font=monospace}
T {Swung 0 to VDD from the phase driver, so the charge that it leaves on INN
does not follow VDDPIX. At VDD = 1.08 V and INN at VCM the NMOS is off
and the PMOS carries the current, so the PMOS is wide and the NMOS small:
an 8 um NMOS spread the offset over the corners by 6.5 mV through its
VDD-dependent channel charge.} -40 -180 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -40 0 0 {name=p2 lab=B}
C {ipin.sym} 0 0 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 40 0 0 {name=p4 lab=EN_B}
C {iopin.sym} 0 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -80 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -50 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {small, its channel charge follows VDD} 390 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -80 0 0 {name=MP l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -110 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 -80 0 0 {name=l6 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 840 -50 0 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 840 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {about 370 Ohm at slow_cold and 290 Ohm at fast_cold; four 8 um fingers} 910 -100 0 0 0.2 0.2 {}
