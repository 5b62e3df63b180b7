v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCAP0 l=1u w=9000u ng=900 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CMIM0 model=cap_cmim w=95e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 100 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCAP1 l=1u w=9000u ng=900 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 -30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CMIM1 model=cap_cmim w=95e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 300 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCAP2 l=1u w=9000u ng=900 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 -30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CMIM2 model=cap_cmim w=95e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 500 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCAP3 l=1u w=9000u ng=900 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 -30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CMIM3 model=cap_cmim w=95e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l25 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Four quarters, each one simulated device. It is to be drawn as an array of\n10 um x 1 um thin-oxide NMOS gate fingers (9000 um of gate per quarter, about 110 pF\nat 0.8 V), with MIM tiles stacked above them (95 um x 95 um in all, about 13.5 pF per quarter).\nThe 1 um gate length keeps the channel resistance in series with each finger small.} -200 300 0 0 0.3 0.3 {}
