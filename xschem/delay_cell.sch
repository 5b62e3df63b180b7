v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param units=1
.param octaves='log(units)/log(2)'
.param replica_ff='3+2.6*octaves+0.3*octaves*octaves'
.param replica_side='1e-6*(sqrt(0.0256+6*replica_ff)-0.16)/3'}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 160 0 0 {name=p4 lab=IN}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {same input as the driver} -60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 270 -30 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 270 30 0 0 {name=l16 sig_type=std_logic lab=replica}
C {lab_pin.sym} 270 0 0 0 {name=l17 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 120 0 0 {name=l18 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 270 90 0 0 {name=l19 sig_type=std_logic lab=replica}
C {lab_pin.sym} 270 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 120 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {VREF stage, the driver's PMOS for half\na half-unit, so the replica slews like\nthe DAC. The strong NMOS resets it fast.} 190 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=CREPLICA model=cap_cmim w=replica_side l=replica_side m=1 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l22 sig_type=std_logic lab=replica}
C {lab_pin.sym} 400 90 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {MIM replica of 3 + 2.6 n + 0.3 n^2 fF, n = log2(units).\nThe larger bits settle from a larger step and carry\nthe VREF recovery, so their replica grows faster\nthan log2. Fitted at slow_cold and fast_cold.} 380 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=replica}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l26 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l28 sig_type=std_logic lab=replica}
C {lab_pin.sym} 620 90 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 150 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {threshold inverter near VREF/2} 540 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=MP5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l32 sig_type=std_logic lab=sense}
C {lab_pin.sym} 870 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 30 0 0 {name=l34 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 870 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 120 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 120 0 0 {name=l36 sig_type=std_logic lab=sense}
C {lab_pin.sym} 870 90 0 0 {name=l37 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 870 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 120 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l40 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1120 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l42 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1120 0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l44 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1120 90 0 0 {name=l45 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1120 150 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 120 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {Two small inverters add a fixed delay that\nscales over corners like the driver chain,\nwhich the replica's ramp alone does not.} 790 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 0 0 0 {name=l48 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1370 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 30 0 0 {name=l50 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1370 0 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 120 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 120 0 0 {name=l52 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 1370 90 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1370 150 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 120 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {buffer to the next comparator's clock} 1290 200 0 0 0.3 0.3 {}
