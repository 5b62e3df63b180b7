v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=TRK}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=TRKB}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=VIN}
C {opin.sym} -200 -200 0 0 {name=p6 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mswitch
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {main switch: 40 um keeps Ron under 65 ohm at slow_cold up to 1.0 V in\nand settles a full-scale step with the 50 ohm source and 7 pF} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -400 0 0 {name=Minput
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -400 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 -430 0 0 {name=l6 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 280 -370 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {bottom plate onto VIN in track} 220 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=Mbottom
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -400 0 0 {name=l9 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 540 -430 0 0 {name=l10 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 540 -370 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {bottom plate reset: 16 um so that the top plate\npulls the gate down before Mdischarge does} 480 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=Mcharge
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -400 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 -430 0 0 {name=l14 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 -370 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -400 0 0 {name=l16 sig_type=std_logic lab=top}
T {recharges Cboost in convert, well on the top plate} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=Mtop
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -180 0 0 {name=l17 sig_type=std_logic lab=topgate}
C {lab_pin.sym} 20 -210 0 0 {name=l18 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -180 0 0 {name=l20 sig_type=std_logic lab=top}
T {top plate onto the gate, well on the top plate} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -180 0 0 {name=Mrelease
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -180 0 0 {name=l21 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 280 -210 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l23 sig_type=std_logic lab=topgate}
C {lab_pin.sym} 280 -180 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {turns Mtop off in convert} 220 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -180 0 0 {name=Mfollow
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -180 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 -210 0 0 {name=l26 sig_type=std_logic lab=topgate}
C {lab_pin.sym} 540 -150 0 0 {name=l27 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 540 -180 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {holds the Mtop gate at VIN in track} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=Mstart
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -180 0 0 {name=l29 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 800 -210 0 0 {name=l30 sig_type=std_logic lab=topgate}
C {lab_pin.sym} 800 -150 0 0 {name=l31 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 800 -180 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {starts Mtop before the gate has risen} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=Mcascode
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 40 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 10 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 70 0 0 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 40 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {cascode at VDD, 12 um} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=Mdischarge
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 40 0 0 {name=l37 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 280 10 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 70 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 40 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {gate discharge, 3 um for turn-off} 220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=Mclamp
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 40 0 0 {name=l41 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 540 10 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 70 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 540 40 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {holds mid at VDD in track, against the pull of Ccouple} 480 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 40 0 0 {name=Cboost
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 10 0 0 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 70 0 0 {name=l46 sig_type=std_logic lab=bottom}
T {30 x 30 um, 1.35 pF, about 5 times the gate load with Ccouple} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Chold
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 230 0 0 {name=l47 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 0 290 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {16 x 16 um, 0.39 pF: without it the floating bottom plate\nundershoots at track start and overstresses Mstart} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=Ccouple
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 230 0 0 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 260 290 0 0 {name=l50 sig_type=std_logic lab=mid}
T {10 x 10 um, 0.15 pF: mid and the gate fall together at turn-off.\nWithout it Mdischarge empties mid first and Mcascode sees most of the boosted gate} 220 310 0 0 0.2 0.2 {}
T {Bootstrapped sampling switch} -200 -520 0 0 0.3 0.3 {}
