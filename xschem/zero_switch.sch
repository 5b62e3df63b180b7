v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=ZERO}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=ZEROB}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=A}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mnmos
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 um and 2 um: off-state capacitance stays under 3 fF per side} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -400 0 0 {name=Mpmos
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -400 0 0 {name=l5 sig_type=std_logic lab=ZEROB}
C {lab_pin.sym} 280 -430 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 -370 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {PMOS half, twice the NMOS width} 220 -350 0 0 0.2 0.2 {}
T {Top-plate zero switch} -200 -520 0 0 0.3 0.3 {}
