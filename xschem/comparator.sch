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
C {ipin.sym} -400 400 0 0 {name=p11 lab=T7}
C {ipin.sym} -400 440 0 0 {name=p12 lab=T6}
C {ipin.sym} -400 480 0 0 {name=p13 lab=T5}
C {ipin.sym} -400 520 0 0 {name=p14 lab=T4}
C {ipin.sym} -400 560 0 0 {name=p15 lab=T3}
C {ipin.sym} -400 600 0 0 {name=p16 lab=T2}
C {ipin.sym} -400 640 0 0 {name=p17 lab=T1}
C {ipin.sym} -400 680 0 0 {name=p18 lab=T0}
T {input pair: 0.54 um^2. About 38 uA per um^2 at slow_cold at any length from 0.2 to 0.3 um, so the area follows the current that the decision time needs. A 2.4 um pair put 0.26 Cu more on each top plate in reset and the typ levels read code 254 as 255, so the pair gives up decision margin for the DAC's gain. At 0.13 um the halo leaves a higher threshold} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.3u
w=1.8u
ng=2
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
w=1.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0
l=0.13u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail: 4 um per um of pair. Twice as wide was only 10 ps faster at slow_cold and doubled the clock load} 360 40 0 0 0.2 0.2 {}
T {latch: NMOS 1 um for regeneration gm. PMOS 1 um, so the metastable level of XP and XN sits above the switching point of the output stage} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M3
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 -430 0 0 {name=l14 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 -370 0 0 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M4
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -400 0 0 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -430 0 0 {name=l18 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 -370 0 0 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M5
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -400 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 -430 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 420 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M6
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -400 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 -430 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {reset: DP and DN carry the pair's drains and the trim varactors, so their PMOS are 0.5 um wide, and those of the latch nodes 0.3 um} 1000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -400 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -430 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -370 0 0 {name=l31 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1020 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -400 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 -430 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l35 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MR3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -400 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 -430 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -370 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1420 -400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MR4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -400 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 -430 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1620 -400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {output stage: low switching point (NMOS 1 um over PMOS 0.8 um), so an output rises only once its latch node falls below the metastable level. The cross-coupled NMOS pull the loser down as soon as the winner rises, and hold both low while the latch hangs in a near-tie} 2000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MBP1P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -400 0 0 {name=l63 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2020 -430 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -370 0 0 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2020 -400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=MBP1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -400 0 0 {name=l67 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2220 -430 0 0 {name=l68 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2220 -370 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MBP1C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -400 0 0 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2420 -430 0 0 {name=l72 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2420 -370 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MBN1P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -400 0 0 {name=l75 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2620 -430 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -370 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2620 -400 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MBN1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -400 0 0 {name=l79 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2820 -430 0 0 {name=l80 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2820 -370 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=MBN1C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2980 -400 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3020 -430 0 0 {name=l84 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3020 -370 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -400 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {complements, each driving its own DAC driver} 2000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MBP2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 0 0 0 {name=l87 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2020 -30 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l89 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 2020 0 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MBP2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 0 0 0 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2220 -30 0 0 {name=l92 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 2220 30 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MBN2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 0 0 0 {name=l95 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2420 -30 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l97 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 2420 0 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MBN2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 0 0 0 {name=l99 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2620 -30 0 0 {name=l100 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 2620 30 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {VALID = OUTP or OUTN, as a NAND of the complements, so it follows the winner} 2000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MV3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 400 0 0 {name=l103 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 2020 370 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 430 0 0 {name=l105 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2020 400 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MV4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 400 0 0 {name=l107 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 2220 370 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 430 0 0 {name=l109 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2220 400 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MV1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 400 0 0 {name=l111 sig_type=std_logic lab=OUTPB}
C {lab_pin.sym} 2420 370 0 0 {name=l112 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2420 430 0 0 {name=l113 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2420 400 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MV2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 400 0 0 {name=l115 sig_type=std_logic lab=OUTNB}
C {lab_pin.sym} 2620 370 0 0 {name=l116 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2620 430 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {sign complement, gate of the P side's sign switch} -200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 900 0 0 {name=MSP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 900 0 0 {name=l119 sig_type=std_logic lab=T7}
C {lab_pin.sym} -180 870 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 930 0 0 {name=l121 sig_type=std_logic lab=T7B}
C {lab_pin.sym} -180 900 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l123 sig_type=std_logic lab=T7}
C {lab_pin.sym} 20 870 0 0 {name=l124 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 20 930 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {trim: a varactor per bit and side, gate on the integration node, channel node pulled low only while Tj is high and its side is selected, held at VDD otherwise, so a code adds inversion charge to one side only and +0 equals -0. Bits 2 to 5 are 1, 2, 4 and 8 fingers of 0.15/0.4 um. Bit 6 is 15 of them and one 0.15/0.2 um finger, because 16 fingers stepped 2.3 mV at slow_cold and 3.2 mV at fast_cold at the 63/64 carry. Bit 1 is one 0.15/0.25 um finger and bit 0 one 0.15/0.16 um finger, since a finger's weight grows with its length less about 0.09 um (0.15/0.2 and 0.15/0.13 um gave 0.36 and 0.17 of a long finger at slow_cold). Long fingers add inversion charge with less overlap, which is present in both states, so the same range costs less capacitance on the integration nodes. Select switch as wide as its varactor, pull-up minimum. Hold PMOS 1 um long, because at code 0 it stands beside the bit's own pull-up on one side only, and a strong one made that side's varactors look heavier} 0 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MCP0
l=0.16u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1300 0 0 {name=l127 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 1270 0 0 {name=l128 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 1330 0 0 {name=l129 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 1300 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MSP0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1300 0 0 {name=l131 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 1270 0 0 {name=l132 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 220 1330 0 0 {name=l133 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 220 1300 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MUP0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1300 0 0 {name=l135 sig_type=std_logic lab=T0}
C {lab_pin.sym} 420 1270 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1330 0 0 {name=l137 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 420 1300 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MHP0
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1300 0 0 {name=l139 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 620 1270 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1330 0 0 {name=l141 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 620 1300 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MCP1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1300 0 0 {name=l143 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 1270 0 0 {name=l144 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 820 1330 0 0 {name=l145 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 820 1300 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MSP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1300 0 0 {name=l147 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 1270 0 0 {name=l148 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1020 1330 0 0 {name=l149 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 1020 1300 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MUP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1300 0 0 {name=l151 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 1270 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1330 0 0 {name=l153 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1220 1300 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MHP1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1300 0 0 {name=l155 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 1420 1270 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1330 0 0 {name=l157 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1420 1300 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MCP2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1300 0 0 {name=l159 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1620 1270 0 0 {name=l160 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1620 1330 0 0 {name=l161 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1620 1300 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MSP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1300 0 0 {name=l163 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1820 1270 0 0 {name=l164 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1820 1330 0 0 {name=l165 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 1820 1300 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MUP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1300 0 0 {name=l167 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2020 1270 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1330 0 0 {name=l169 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 2020 1300 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1300 0 0 {name=MHP2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 1300 0 0 {name=l171 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 2220 1270 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1330 0 0 {name=l173 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 2220 1300 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MCP3
l=0.4u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 1300 0 0 {name=l175 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2420 1270 0 0 {name=l176 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 2420 1330 0 0 {name=l177 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 2420 1300 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MSP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1300 0 0 {name=l179 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2620 1270 0 0 {name=l180 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 2620 1330 0 0 {name=l181 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 2620 1300 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MUP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 1300 0 0 {name=l183 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2820 1270 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1330 0 0 {name=l185 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 2820 1300 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1300 0 0 {name=MHP3
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2980 1300 0 0 {name=l187 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 3020 1270 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 1330 0 0 {name=l189 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 3020 1300 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MCP4
l=0.4u
w=0.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3180 1300 0 0 {name=l191 sig_type=std_logic lab=DP}
C {lab_pin.sym} 3220 1270 0 0 {name=l192 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 3220 1330 0 0 {name=l193 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 3220 1300 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1300 0 0 {name=MSP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 1300 0 0 {name=l195 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3420 1270 0 0 {name=l196 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 3420 1330 0 0 {name=l197 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 3420 1300 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1300 0 0 {name=MUP4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1300 0 0 {name=l199 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3620 1270 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 1330 0 0 {name=l201 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 3620 1300 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1300 0 0 {name=MHP4
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3780 1300 0 0 {name=l203 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 3820 1270 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 1330 0 0 {name=l205 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 3820 1300 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1300 0 0 {name=MCP5
l=0.4u
w=1.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3980 1300 0 0 {name=l207 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4020 1270 0 0 {name=l208 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 4020 1330 0 0 {name=l209 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 4020 1300 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1300 0 0 {name=MSP5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4180 1300 0 0 {name=l211 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4220 1270 0 0 {name=l212 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 4220 1330 0 0 {name=l213 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 4220 1300 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1300 0 0 {name=MUP5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4380 1300 0 0 {name=l215 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4420 1270 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 1330 0 0 {name=l217 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 4420 1300 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1300 0 0 {name=MHP5
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4580 1300 0 0 {name=l219 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 4620 1270 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 1330 0 0 {name=l221 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 4620 1300 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1300 0 0 {name=MCP6
l=0.4u
w=2.25u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4780 1300 0 0 {name=l223 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4820 1270 0 0 {name=l224 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 4820 1330 0 0 {name=l225 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 4820 1300 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1300 0 0 {name=MCP6X
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4980 1300 0 0 {name=l227 sig_type=std_logic lab=DP}
C {lab_pin.sym} 5020 1270 0 0 {name=l228 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 5020 1330 0 0 {name=l229 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 5020 1300 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1300 0 0 {name=MSP6
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5180 1300 0 0 {name=l231 sig_type=std_logic lab=T6}
C {lab_pin.sym} 5220 1270 0 0 {name=l232 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 5220 1330 0 0 {name=l233 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 5220 1300 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1300 0 0 {name=MUP6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5380 1300 0 0 {name=l235 sig_type=std_logic lab=T6}
C {lab_pin.sym} 5420 1270 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5420 1330 0 0 {name=l237 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 5420 1300 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MHP6
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1460 0 0 {name=l239 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 20 1430 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1490 0 0 {name=l241 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 20 1460 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {trim, N side: the same bits on DN} 0 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MCN0
l=0.16u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2100 0 0 {name=l243 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 2070 0 0 {name=l244 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 2130 0 0 {name=l245 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 2100 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MSN0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2100 0 0 {name=l247 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 2070 0 0 {name=l248 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 220 2130 0 0 {name=l249 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 220 2100 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MUN0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2100 0 0 {name=l251 sig_type=std_logic lab=T0}
C {lab_pin.sym} 420 2070 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2130 0 0 {name=l253 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 420 2100 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MHN0
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2100 0 0 {name=l255 sig_type=std_logic lab=T7}
C {lab_pin.sym} 620 2070 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2130 0 0 {name=l257 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 620 2100 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MCN1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 2100 0 0 {name=l259 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 2070 0 0 {name=l260 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 820 2130 0 0 {name=l261 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 820 2100 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MSN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 2100 0 0 {name=l263 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 2070 0 0 {name=l264 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1020 2130 0 0 {name=l265 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 1020 2100 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MUN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 2100 0 0 {name=l267 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 2070 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2130 0 0 {name=l269 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1220 2100 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MHN1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 2100 0 0 {name=l271 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1420 2070 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2130 0 0 {name=l273 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1420 2100 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MCN2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2100 0 0 {name=l275 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1620 2070 0 0 {name=l276 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1620 2130 0 0 {name=l277 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1620 2100 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MSN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 2100 0 0 {name=l279 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1820 2070 0 0 {name=l280 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1820 2130 0 0 {name=l281 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 1820 2100 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MUN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 2100 0 0 {name=l283 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2020 2070 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2130 0 0 {name=l285 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 2020 2100 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2100 0 0 {name=MHN2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 2100 0 0 {name=l287 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2220 2070 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 2130 0 0 {name=l289 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 2220 2100 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MCN3
l=0.4u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 2100 0 0 {name=l291 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2420 2070 0 0 {name=l292 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2420 2130 0 0 {name=l293 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2420 2100 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2100 0 0 {name=MSN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 2100 0 0 {name=l295 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2620 2070 0 0 {name=l296 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2620 2130 0 0 {name=l297 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 2620 2100 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=MUN3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 2100 0 0 {name=l299 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2820 2070 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2130 0 0 {name=l301 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2820 2100 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2100 0 0 {name=MHN3
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2980 2100 0 0 {name=l303 sig_type=std_logic lab=T7}
C {lab_pin.sym} 3020 2070 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 2130 0 0 {name=l305 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 3020 2100 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2100 0 0 {name=MCN4
l=0.4u
w=0.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3180 2100 0 0 {name=l307 sig_type=std_logic lab=DN}
C {lab_pin.sym} 3220 2070 0 0 {name=l308 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 3220 2130 0 0 {name=l309 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 3220 2100 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2100 0 0 {name=MSN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 2100 0 0 {name=l311 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3420 2070 0 0 {name=l312 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 3420 2130 0 0 {name=l313 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 3420 2100 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2100 0 0 {name=MUN4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 2100 0 0 {name=l315 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3620 2070 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 2130 0 0 {name=l317 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 3620 2100 0 0 {name=l318 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 2100 0 0 {name=MHN4
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3780 2100 0 0 {name=l319 sig_type=std_logic lab=T7}
C {lab_pin.sym} 3820 2070 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 2130 0 0 {name=l321 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 3820 2100 0 0 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2100 0 0 {name=MCN5
l=0.4u
w=1.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3980 2100 0 0 {name=l323 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4020 2070 0 0 {name=l324 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 4020 2130 0 0 {name=l325 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 4020 2100 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2100 0 0 {name=MSN5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4180 2100 0 0 {name=l327 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4220 2070 0 0 {name=l328 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 4220 2130 0 0 {name=l329 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 4220 2100 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2100 0 0 {name=MUN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4380 2100 0 0 {name=l331 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4420 2070 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 2130 0 0 {name=l333 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 4420 2100 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 2100 0 0 {name=MHN5
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4580 2100 0 0 {name=l335 sig_type=std_logic lab=T7}
C {lab_pin.sym} 4620 2070 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 2130 0 0 {name=l337 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 4620 2100 0 0 {name=l338 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2100 0 0 {name=MCN6
l=0.4u
w=2.25u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4780 2100 0 0 {name=l339 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4820 2070 0 0 {name=l340 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 4820 2130 0 0 {name=l341 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 4820 2100 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 2100 0 0 {name=MCN6X
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4980 2100 0 0 {name=l343 sig_type=std_logic lab=DN}
C {lab_pin.sym} 5020 2070 0 0 {name=l344 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 5020 2130 0 0 {name=l345 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 5020 2100 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2100 0 0 {name=MSN6
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5180 2100 0 0 {name=l347 sig_type=std_logic lab=T6}
C {lab_pin.sym} 5220 2070 0 0 {name=l348 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 5220 2130 0 0 {name=l349 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 5220 2100 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 2100 0 0 {name=MUN6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5380 2100 0 0 {name=l351 sig_type=std_logic lab=T6}
C {lab_pin.sym} 5420 2070 0 0 {name=l352 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5420 2130 0 0 {name=l353 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 5420 2100 0 0 {name=l354 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=MHN6
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2260 0 0 {name=l355 sig_type=std_logic lab=T7}
C {lab_pin.sym} 20 2230 0 0 {name=l356 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2290 0 0 {name=l357 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 20 2260 0 0 {name=l358 sig_type=std_logic lab=VDD}
T {sign switches: one per side, shared by its seven select switches. Inactive select line tied to VDD, so a selected bit on the inactive side is held by its NMOS switch as soon as integration pulls its channel node down (2.97 um, 0.6 of the seven select switches together)} 0 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=MGP
l=0.13u
w=2.97u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2900 0 0 {name=l359 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 20 2870 0 0 {name=l360 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 20 2930 0 0 {name=l361 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2900 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2900 0 0 {name=MGN
l=0.13u
w=2.97u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2900 0 0 {name=l363 sig_type=std_logic lab=T7}
C {lab_pin.sym} 220 2870 0 0 {name=l364 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 220 2930 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2900 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2900 0 0 {name=MKP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2900 0 0 {name=l367 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 420 2870 0 0 {name=l368 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2930 0 0 {name=l369 sig_type=std_logic lab=PSEL}
C {lab_pin.sym} 420 2900 0 0 {name=l370 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2900 0 0 {name=MKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2900 0 0 {name=l371 sig_type=std_logic lab=T7}
C {lab_pin.sym} 620 2870 0 0 {name=l372 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2930 0 0 {name=l373 sig_type=std_logic lab=NSEL}
C {lab_pin.sym} 620 2900 0 0 {name=l374 sig_type=std_logic lab=VDD}
