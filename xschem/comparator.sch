v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTPB}
C {opin.sym} -400 320 0 0 {name=p9 lab=OUTNB}
C {opin.sym} -400 360 0 0 {name=p10 lab=VALID}
C {ipin.sym} -400 400 0 0 {name=p11 lab=T6}
C {ipin.sym} -400 440 0 0 {name=p12 lab=T5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=T4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=T3}
C {ipin.sym} -400 560 0 0 {name=p15 lab=T2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=T1}
C {ipin.sym} -400 640 0 0 {name=p17 lab=T0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair: 0.3 um^2 for about 10 mV rms pair offset. At 0.3 um the halo leaves a lower threshold than at 0.13 um, four times the current per width at slow_cold} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=M0
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 140 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 110 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 170 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 140 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail: 8 um, so the clock switch takes little of the pair's Vgs at slow_cold} -40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -160 0 0 {name=l13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 -190 0 0 {name=l14 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 -130 0 0 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -160 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M4
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -160 0 0 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -190 0 0 {name=l18 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 -130 0 0 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 -160 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 -330 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 -300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M6
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -300 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -330 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -270 0 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {latch: 0.3 um NMOS and 0.2 um PMOS for their lower threshold at 1.08 V and -20 C. Small, since the pair's current discharges their gates with the latch nodes} -40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MR1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -300 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -330 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l31 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=MR2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -300 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 560 -330 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -270 0 0 {name=l35 sig_type=std_logic lab=DN}
C {lab_pin.sym} 560 -300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=MR3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -300 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 700 -330 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -270 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 -300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=MR4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -300 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 840 -330 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -270 0 0 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 840 -300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {reset: minimum size, the track phase gives them nanoseconds} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -240 0 0 {name=MBP1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -240 0 0 {name=l45 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1120 -270 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 -210 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -240 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -360 0 0 {name=MBP1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -360 0 0 {name=l49 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1120 -390 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -330 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 -360 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -240 0 0 {name=MBN1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -240 0 0 {name=l53 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1320 -270 0 0 {name=l54 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 -210 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -240 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -360 0 0 {name=MBN1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -360 0 0 {name=l57 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1320 -390 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -330 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 -360 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {first inverters: skewed to a high switching point, so OUTP starts to rise as soon as its latch node leaves VDD. The NMOS only clears OUTP during reset} 1060 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -240 0 0 {name=MBP2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -240 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 -270 0 0 {name=l62 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 1520 -210 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -240 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -360 0 0 {name=MBP2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -360 0 0 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 -390 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -330 0 0 {name=l67 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 1520 -360 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=MBN2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -240 0 0 {name=l69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1720 -270 0 0 {name=l70 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 1720 -210 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -240 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -360 0 0 {name=MBN2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -360 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1720 -390 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -330 0 0 {name=l75 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 1720 -360 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -240 0 0 {name=MV1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -240 0 0 {name=l77 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 1920 -270 0 0 {name=l78 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1920 -210 0 0 {name=l79 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1920 -240 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -140 0 0 {name=MV2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -140 0 0 {name=l81 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 1920 -170 0 0 {name=l82 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1920 -110 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -140 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -360 0 0 {name=MV3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -360 0 0 {name=l85 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 1920 -390 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -330 0 0 {name=l87 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1920 -360 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MV4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -360 0 0 {name=l89 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 2120 -390 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -330 0 0 {name=l91 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2120 -360 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {VALID = OUTP or OUTN, as a NAND of the complements} 1860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=MSN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 500 0 0 {name=l93 sig_type=std_logic lab=T6}
C {lab_pin.sym} -180 470 0 0 {name=l94 sig_type=std_logic lab=T6B}
C {lab_pin.sym} -180 530 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 380 0 0 {name=MSP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 380 0 0 {name=l97 sig_type=std_logic lab=T6}
C {lab_pin.sym} -180 350 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 410 0 0 {name=l99 sig_type=std_logic lab=T6B}
C {lab_pin.sym} -180 380 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {sign complement, gate of the P side's sign switch} -240 560 0 0 0.2 0.2 {}
T {trim: a varactor per bit and side, gate on the integration node. Its channel node is pulled low only while Tj is high and its side is selected, and held at VDD otherwise, so a code adds inversion charge to one side only and +0 equals -0. Binary widths of a 0.15 um unit, the upper three bits 3.5, 5 and 7 % narrower because the small devices give less than their share (the 7/8, 15/16 and 31/32 carries were 2.0, 2.8 and 5.3 mV at slow_cold). 0.15 um long, since longer ones push slow_cold decisions at codes +/-63 past 1.3 ns} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MCP0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 620 0 0 {name=l101 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 590 0 0 {name=l102 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 650 0 0 {name=l103 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 620 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MSP0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 740 0 0 {name=l105 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 710 0 0 {name=l106 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 770 0 0 {name=l107 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 20 740 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MUP0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 860 0 0 {name=l109 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 830 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 890 0 0 {name=l111 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 860 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MCN0
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1020 0 0 {name=l113 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 990 0 0 {name=l114 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 1050 0 0 {name=l115 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 1020 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MSN0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1140 0 0 {name=l117 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 1110 0 0 {name=l118 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 1170 0 0 {name=l119 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 20 1140 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MUN0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1260 0 0 {name=l121 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 1230 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1290 0 0 {name=l123 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 1260 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=MCP1
l=0.15u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 620 0 0 {name=l125 sig_type=std_logic lab=DP}
C {lab_pin.sym} 320 590 0 0 {name=l126 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 320 650 0 0 {name=l127 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 320 620 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 740 0 0 {name=MSP1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 740 0 0 {name=l129 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 710 0 0 {name=l130 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 320 770 0 0 {name=l131 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 320 740 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=MUP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 860 0 0 {name=l133 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 830 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 890 0 0 {name=l135 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 320 860 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MCN1
l=0.15u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1020 0 0 {name=l137 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 990 0 0 {name=l138 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 320 1050 0 0 {name=l139 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 320 1020 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=MSN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1140 0 0 {name=l141 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 1110 0 0 {name=l142 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 320 1170 0 0 {name=l143 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 320 1140 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1260 0 0 {name=MUN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1260 0 0 {name=l145 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 1230 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1290 0 0 {name=l147 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 320 1260 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MCP2
l=0.15u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 620 0 0 {name=l149 sig_type=std_logic lab=DP}
C {lab_pin.sym} 620 590 0 0 {name=l150 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 620 650 0 0 {name=l151 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 620 620 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MSP2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 740 0 0 {name=l153 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 710 0 0 {name=l154 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 620 770 0 0 {name=l155 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 620 740 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 860 0 0 {name=MUP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 860 0 0 {name=l157 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 830 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 890 0 0 {name=l159 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 620 860 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=MCN2
l=0.15u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1020 0 0 {name=l161 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 990 0 0 {name=l162 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 620 1050 0 0 {name=l163 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 620 1020 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MSN2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1140 0 0 {name=l165 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 1110 0 0 {name=l166 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 620 1170 0 0 {name=l167 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 620 1140 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1260 0 0 {name=MUN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1260 0 0 {name=l169 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 1230 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1290 0 0 {name=l171 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 620 1260 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=MCP3
l=0.15u
w=1.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 620 0 0 {name=l173 sig_type=std_logic lab=DP}
C {lab_pin.sym} 920 590 0 0 {name=l174 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 920 650 0 0 {name=l175 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 920 620 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 740 0 0 {name=MSP3
l=0.13u
w=1.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 740 0 0 {name=l177 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 710 0 0 {name=l178 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 920 770 0 0 {name=l179 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 920 740 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 860 0 0 {name=MUP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 860 0 0 {name=l181 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 830 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 890 0 0 {name=l183 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 920 860 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1020 0 0 {name=MCN3
l=0.15u
w=1.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1020 0 0 {name=l185 sig_type=std_logic lab=DN}
C {lab_pin.sym} 920 990 0 0 {name=l186 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 920 1050 0 0 {name=l187 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 920 1020 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=MSN3
l=0.13u
w=1.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1140 0 0 {name=l189 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 1110 0 0 {name=l190 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 920 1170 0 0 {name=l191 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 920 1140 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1260 0 0 {name=MUN3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1260 0 0 {name=l193 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 1230 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1290 0 0 {name=l195 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 920 1260 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MCP4
l=0.15u
w=2.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 620 0 0 {name=l197 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1220 590 0 0 {name=l198 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1220 650 0 0 {name=l199 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1220 620 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MSP4
l=0.13u
w=2.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 740 0 0 {name=l201 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 710 0 0 {name=l202 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1220 770 0 0 {name=l203 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 1220 740 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 860 0 0 {name=MUP4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 860 0 0 {name=l205 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 830 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 890 0 0 {name=l207 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1220 860 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MCN4
l=0.15u
w=2.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1020 0 0 {name=l209 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 990 0 0 {name=l210 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 1050 0 0 {name=l211 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 1020 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MSN4
l=0.13u
w=2.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1140 0 0 {name=l213 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 1110 0 0 {name=l214 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 1170 0 0 {name=l215 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 1220 1140 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1260 0 0 {name=MUN4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1260 0 0 {name=l217 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 1230 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1290 0 0 {name=l219 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 1260 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=MCP5
l=0.15u
w=4.46u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 620 0 0 {name=l221 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1520 590 0 0 {name=l222 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1520 650 0 0 {name=l223 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1520 620 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 740 0 0 {name=MSP5
l=0.13u
w=4.46u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 740 0 0 {name=l225 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1520 710 0 0 {name=l226 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1520 770 0 0 {name=l227 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 1520 740 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 860 0 0 {name=MUP5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 860 0 0 {name=l229 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1520 830 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 890 0 0 {name=l231 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1520 860 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=MCN5
l=0.15u
w=4.46u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1020 0 0 {name=l233 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1520 990 0 0 {name=l234 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1520 1050 0 0 {name=l235 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1520 1020 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1140 0 0 {name=MSN5
l=0.13u
w=4.46u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1140 0 0 {name=l237 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1520 1110 0 0 {name=l238 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1520 1170 0 0 {name=l239 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 1520 1140 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1260 0 0 {name=MUN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1260 0 0 {name=l241 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1520 1230 0 0 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1290 0 0 {name=l243 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1520 1260 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {select switch scaled with its varactor for one RC per bit, pull-up minimum} 0 1440 0 0 0.2 0.2 {}
T {sign switches: one per side, shared by its six select switches and as wide as the four largest of them} -300 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1660 0 0 {name=MGP
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 1660 0 0 {name=l1001 sig_type=std_logic lab=T6B}
C {lab_pin.sym} -180 1630 0 0 {name=l1002 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} -180 1690 0 0 {name=l1003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1660 0 0 {name=l1004 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1800 0 0 {name=MGN
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 1800 0 0 {name=l1005 sig_type=std_logic lab=T6}
C {lab_pin.sym} -180 1770 0 0 {name=l1006 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} -180 1830 0 0 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1800 0 0 {name=l1008 sig_type=std_logic lab=VSS}
T {inactive side: a weak pull-up per bit holds the channel nodes at VDD. An NMOS select switch alone would leave them floating near VDD - Vt, pumped by the integration node, and the threshold would follow the clock history. It is 1 um long because at code 0 it stands beside the bit's own pull-up on one side only, and a strong one made that side's varactors look heavier, a 3.4 mV step at the change of sign} 0 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=MHP0
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1660 0 0 {name=l1009 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 20 1630 0 0 {name=l1010 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1690 0 0 {name=l1011 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 1660 0 0 {name=l1012 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MHN0
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1800 0 0 {name=l1013 sig_type=std_logic lab=T6}
C {lab_pin.sym} 20 1770 0 0 {name=l1014 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l1015 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 1800 0 0 {name=l1016 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1660 0 0 {name=MHP1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1660 0 0 {name=l1017 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 320 1630 0 0 {name=l1018 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1690 0 0 {name=l1019 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 320 1660 0 0 {name=l1020 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MHN1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1800 0 0 {name=l1021 sig_type=std_logic lab=T6}
C {lab_pin.sym} 320 1770 0 0 {name=l1022 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1830 0 0 {name=l1023 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 320 1800 0 0 {name=l1024 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1660 0 0 {name=MHP2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1660 0 0 {name=l1025 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 620 1630 0 0 {name=l1026 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1690 0 0 {name=l1027 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 620 1660 0 0 {name=l1028 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MHN2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1800 0 0 {name=l1029 sig_type=std_logic lab=T6}
C {lab_pin.sym} 620 1770 0 0 {name=l1030 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1830 0 0 {name=l1031 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 620 1800 0 0 {name=l1032 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1660 0 0 {name=MHP3
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1660 0 0 {name=l1033 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 920 1630 0 0 {name=l1034 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1690 0 0 {name=l1035 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 920 1660 0 0 {name=l1036 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MHN3
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1800 0 0 {name=l1037 sig_type=std_logic lab=T6}
C {lab_pin.sym} 920 1770 0 0 {name=l1038 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1830 0 0 {name=l1039 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 920 1800 0 0 {name=l1040 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1660 0 0 {name=MHP4
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1660 0 0 {name=l1041 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 1220 1630 0 0 {name=l1042 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1690 0 0 {name=l1043 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1220 1660 0 0 {name=l1044 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MHN4
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1800 0 0 {name=l1045 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1220 1770 0 0 {name=l1046 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l1047 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 1800 0 0 {name=l1048 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1660 0 0 {name=MHP5
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1660 0 0 {name=l1049 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 1520 1630 0 0 {name=l1050 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1690 0 0 {name=l1051 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1520 1660 0 0 {name=l1052 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MHN5
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1800 0 0 {name=l1053 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1520 1770 0 0 {name=l1054 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1830 0 0 {name=l1055 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1520 1800 0 0 {name=l1056 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1660 0 0 {name=MKP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1660 0 0 {name=l2001 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 2020 1630 0 0 {name=l2002 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1690 0 0 {name=l2003 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 2020 1660 0 0 {name=l2004 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1800 0 0 {name=l2005 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2020 1770 0 0 {name=l2006 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1830 0 0 {name=l2007 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 2020 1800 0 0 {name=l2008 sig_type=std_logic lab=VDD}
T {inactive select line tied to VDD, so a selected bit on the inactive side is held by its NMOS switch as soon as integration pulls its channel node down} 1960 1560 0 0 0.2 0.2 {}
