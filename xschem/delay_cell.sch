v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param units=1
.param octaves='log(units)/log(2)'
.param resistor_um='2+octaves'
.param charge_ff='2.6+1.15*octaves+0.6*octaves*octaves-0.06*octaves*octaves*octaves'
.param discharge_ff='10+4*octaves+0.55*octaves*octaves'
.param charge_side='1e-6*(sqrt(0.0256+6*charge_ff)-0.16)/3'
.param discharge_side='1e-6*(sqrt(0.0256+6*discharge_ff)-0.16)/3'}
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
T {input stage} -60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 270 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 30 0 0 {name=l16 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 270 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=MN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 120 0 0 {name=l18 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 270 90 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 270 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 120 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {full VDD gate drive\nfor the NMOS replica} 190 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l22 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 520 -330 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 520 -270 0 0 {name=l24 sig_type=std_logic lab=charge_drain}
C {lab_pin.sym} 520 -300 0 0 {name=l25 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=RCHARGE w=0.5e-6 l='resistor_um*1e-6' model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -230 0 0 {name=l26 sig_type=std_logic lab=charge_drain}
C {lab_pin.sym} 520 -170 0 0 {name=l27 sig_type=std_logic lab=charged}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -80 0 0 {name=l28 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 520 -110 0 0 {name=l29 sig_type=std_logic lab=charged}
C {lab_pin.sym} 520 -50 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -80 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 650 -100 0 0 {name=CCHARGE model=cap_cmim w=charge_side l=charge_side m=1 spiceprefix=X}
C {lab_pin.sym} 650 -130 0 0 {name=l32 sig_type=std_logic lab=charged}
C {lab_pin.sym} 650 -70 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {PMOS timed path. A copy of the driver's VREF PMOS charges its MIM\nthrough rppd, which keeps the RC part flat over temperature and holds\nthe typ and fast delays up. It sets the delay at the cold corners.\nMIM 2.6 + 1.15 n + 0.6 n^2 - 0.06 n^3 fF, n = log2(units). It grows\nless from bit 6 to bit 7, because bit 7 already takes 0.95 ns of\nits 1 ns at slow_cold, while bits 2 to 6 at fs_cold need the length.} 440 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l34 sig_type=std_logic lab=charged}
C {lab_pin.sym} 820 -330 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l36 sig_type=std_logic lab=charged_bar}
C {lab_pin.sym} 820 -300 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l38 sig_type=std_logic lab=charged}
C {lab_pin.sym} 820 -210 0 0 {name=l39 sig_type=std_logic lab=charged_bar}
C {lab_pin.sym} 820 -150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -180 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -300 0 0 {name=MP5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 -300 0 0 {name=l42 sig_type=std_logic lab=charged_bar}
C {lab_pin.sym} 1070 -330 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -270 0 0 {name=l44 sig_type=std_logic lab=charged_sense}
C {lab_pin.sym} 1070 -300 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -180 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -180 0 0 {name=l46 sig_type=std_logic lab=charged_bar}
C {lab_pin.sym} 1070 -210 0 0 {name=l47 sig_type=std_logic lab=charged_sense}
C {lab_pin.sym} 1070 -150 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -180 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {threshold inverter near VDD/2\nand its buffer} 740 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l50 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 370 0 0 {name=l51 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 520 430 0 0 {name=l52 sig_type=std_logic lab=discharged}
C {lab_pin.sym} 520 400 0 0 {name=l53 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MN6 l=0.52u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 520 0 0 {name=l54 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 490 0 0 {name=l55 sig_type=std_logic lab=discharged}
C {lab_pin.sym} 520 550 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 520 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 650 460 0 0 {name=CDISCHARGE model=cap_cmim w=discharge_side l=discharge_side m=1 spiceprefix=X}
C {lab_pin.sym} 650 430 0 0 {name=l58 sig_type=std_logic lab=discharged}
C {lab_pin.sym} 650 490 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {NMOS timed path. An NMOS with the driver's gate drive (VDD) empties a MIM\nprecharged to VREF. It sets the delay at the hot corners. A long channel\nis mobility limited, so its current falls with heat more than a 0.13 um\ndevice's does, as the drivers' settling tail slows. At 0.13 um this path\nran short at ff_hot_low and fs_hot, where the rppd path runs short as well.\nMIM 10 + 4 n + 0.55 n^2 fF.} 440 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l60 sig_type=std_logic lab=discharged}
C {lab_pin.sym} 820 370 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l62 sig_type=std_logic lab=discharged_sense}
C {lab_pin.sym} 820 400 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l64 sig_type=std_logic lab=discharged}
C {lab_pin.sym} 820 490 0 0 {name=l65 sig_type=std_logic lab=discharged_sense}
C {lab_pin.sym} 820 550 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {threshold inverter} 740 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP8 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l68 sig_type=std_logic lab=charged_sense}
C {lab_pin.sym} 1320 -30 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l70 sig_type=std_logic lab=both}
C {lab_pin.sym} 1320 0 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 0 0 0 {name=MP9 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 0 0 0 {name=l72 sig_type=std_logic lab=discharged_sense}
C {lab_pin.sym} 1470 -30 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 30 0 0 {name=l74 sig_type=std_logic lab=both}
C {lab_pin.sym} 1470 0 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 120 0 0 {name=l76 sig_type=std_logic lab=charged_sense}
C {lab_pin.sym} 1320 90 0 0 {name=l77 sig_type=std_logic lab=both}
C {lab_pin.sym} 1320 150 0 0 {name=l78 sig_type=std_logic lab=nand_tail}
C {lab_pin.sym} 1320 120 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 240 0 0 {name=l80 sig_type=std_logic lab=discharged_sense}
C {lab_pin.sym} 1320 210 0 0 {name=l81 sig_type=std_logic lab=nand_tail}
C {lab_pin.sym} 1320 270 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 240 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {NAND of both paths, so OUT rises\nafter the slower replica. A falling IN\nresets it through the PMOS timed path.} 1240 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 0 0 0 {name=l84 sig_type=std_logic lab=both}
C {lab_pin.sym} 1670 -30 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 30 0 0 {name=l86 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1670 0 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 120 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 120 0 0 {name=l88 sig_type=std_logic lab=both}
C {lab_pin.sym} 1670 90 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1670 150 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 120 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {buffer to the next comparator's clock} 1590 200 0 0 0.3 0.3 {}
T {1.12 um, as in inv_1} 60 -20 0 0 0.2 0.2 {}
T {0.74 um, as in inv_1} 60 110 0 0 0.2 0.2 {}
T {1.12 um, inv_1 size} 310 -20 0 0 0.2 0.2 {}
T {0.74 um, inv_1 size} 310 110 0 0 0.2 0.2 {}
T {1.6 um, half the driver's width\nper half-unit} 560 -330 0 0 0.2 0.2 {}
T {2 + n um by 0.5 um,\nlonger for the upper bits} 560 -215 0 0 0.2 0.2 {}
T {1.5 um, empties the MIM\nfor a fast reset} 560 -95 0 0 0.2 0.2 {}
T {size from the MIM formula above} 690 -110 0 0 0.2 0.2 {}
T {0.5 um, with MN4 sets the trip} 860 -320 0 0 0.2 0.2 {}
T {0.6 um, trip near VDD/2} 860 -200 0 0 0.2 0.2 {}
T {0.75 um, drives the NAND input} 1110 -320 0 0 0.2 0.2 {}
T {0.5 um, drives the NAND input} 1110 -200 0 0 0.2 0.2 {}
T {1.6 um, precharges from VREF\nbetween conversions} 560 370 0 0 0.2 0.2 {}
T {0.48/0.52 um, long channel\nfor the hot corners} 560 500 0 0 0.2 0.2 {}
T {size from the MIM formula below} 690 450 0 0 0.2 0.2 {}
T {0.5 um, with MN7 sets the trip} 860 380 0 0 0.2 0.2 {}
T {0.3 um, trip near VDD/2} 860 500 0 0 0.2 0.2 {}
T {0.75 um, either pull-up alone\nends OUT at reset} 1360 -20 0 0 0.2 0.2 {}
T {0.75 um, as MP8} 1510 -20 0 0 0.2 0.2 {}
T {1 um, two in series} 1360 100 0 0 0.2 0.2 {}
T {1 um, two in series} 1360 220 0 0 0.2 0.2 {}
T {2 um, drives an inv_4 clock input} 1710 -20 0 0 0.2 0.2 {}
T {1 um, reset edge} 1710 100 0 0 0.2 0.2 {}
