v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param units=1
.param taper='exp(log(4*units/1.86)/3)'}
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
T {fixed input, the size of the kit's inv_1,\nso every comparator output sees the same load} -60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w='1.24e-6*taper' ng='max(1,floor(taper/2))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 270 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 30 0 0 {name=l16 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 270 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=MN2 l=0.13u w='0.62e-6*taper' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 120 0 0 {name=l18 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 270 90 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 270 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 120 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {Equal fan-out, taper, over the three steps from the\nfixed input (1.86 um) to the VREF stage (4 um per half-unit)} 190 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w='1.02e-6*taper*taper' ng='max(1,floor(taper*taper/3))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l24 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 520 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN3 l=0.13u w='0.84e-6*taper*taper' ng='max(1,floor(taper*taper/4))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 120 0 0 {name=l26 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 90 0 0 {name=l27 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 520 150 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {drives the VREF stage\nfrom rail to rail} 440 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=0.13u w='3.2e-6*units' ng='max(1,units)' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -30 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 30 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 0 0 0 {name=l33 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MN4 l=0.13u w='0.8e-6*units' ng='max(1,floor(units/2))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l34 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 90 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {VREF stage, 3.2 um PMOS per half-unit. Its gate\ndrive is only VREF, so at slow_cold it slews\nthe half in saturation, and that sets the width.\nThe NMOS sees the full VDD gate drive.} 740 200 0 0 0.3 0.3 {}
