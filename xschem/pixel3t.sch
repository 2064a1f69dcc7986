v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
pixel3t.sch   3T pixel: hv reset, follower and row select
----------------------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -340 -300 0 0 {name=p1 lab=PD}
C {ipin.sym} -340 -270 0 0 {name=p2 lab=RST_B}
C {ipin.sym} -340 -240 0 0 {name=p3 lab=SEL}
C {iopin.sym} -340 -210 0 0 {name=p4 lab=COL}
C {ipin.sym} -340 -180 0 0 {name=p5 lab=VRST}
C {iopin.sym} -340 -150 0 0 {name=p6 lab=VDDPIX}
C {iopin.sym} -340 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MRST
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDPIX}
T {narrowest hv PMOS: feedthrough below 30 mV} 70 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSF
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {8/0.45 in two 4 um fingers: column time constant at slow, hot} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSEL
l=0.6u
w=24u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=COL}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {3x MSF in six 4 um fingers: small series drop, pixel pitch kept} 70 170 0 0 0.2 0.2 {}
