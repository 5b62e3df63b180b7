v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=B7A}
C {iopin.sym} -300 80 0 0 {name=p3 lab=B7B}
C {iopin.sym} -300 120 0 0 {name=p4 lab=B6A}
C {iopin.sym} -300 160 0 0 {name=p5 lab=B6B}
C {iopin.sym} -300 200 0 0 {name=p6 lab=B5A}
C {iopin.sym} -300 240 0 0 {name=p7 lab=B5B}
C {iopin.sym} -300 280 0 0 {name=p8 lab=B4A}
C {iopin.sym} -300 320 0 0 {name=p9 lab=B4B}
C {iopin.sym} -300 360 0 0 {name=p10 lab=B3A}
C {iopin.sym} -300 400 0 0 {name=p11 lab=B3B}
C {iopin.sym} -300 440 0 0 {name=p12 lab=B2A}
C {iopin.sym} -300 480 0 0 {name=p13 lab=B2B}
C {iopin.sym} -300 520 0 0 {name=p14 lab=B1A}
C {iopin.sym} -300 560 0 0 {name=p15 lab=B1B}
C {iopin.sym} -300 600 0 0 {name=p16 lab=VSS}
T {Unit half-cell 25 fF, 4.03 um square (1.5 fF/um^2 and 0.04 fF/um of edge).\nEvery half-unit is its own instance so that each gets its own mismatch draw.} -300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C7A[63:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l18 sig_type=std_logic lab=B7A}
T {bit 7 half A, 64} -30 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C7B[63:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l19 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 30 0 0 {name=l20 sig_type=std_logic lab=B7B}
T {bit 7 half B, 64} 90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C6A[31:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l21 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 240 30 0 0 {name=l22 sig_type=std_logic lab=B6A}
T {bit 6 half A, 32} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C6B[31:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l23 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 360 30 0 0 {name=l24 sig_type=std_logic lab=B6B}
T {bit 6 half B, 32} 330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C5A[15:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l25 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 480 30 0 0 {name=l26 sig_type=std_logic lab=B5A}
T {bit 5 half A, 16} 450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5B[15:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l27 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l28 sig_type=std_logic lab=B5B}
T {bit 5 half B, 16} 570 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C4A[7:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l29 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 720 30 0 0 {name=l30 sig_type=std_logic lab=B4A}
T {bit 4 half A, 8} 690 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C4B[7:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l31 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 840 30 0 0 {name=l32 sig_type=std_logic lab=B4B}
T {bit 4 half B, 8} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C3A[3:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l33 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 960 30 0 0 {name=l34 sig_type=std_logic lab=B3A}
T {bit 3 half A, 4} 930 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C3B[3:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l35 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1080 30 0 0 {name=l36 sig_type=std_logic lab=B3B}
T {bit 3 half B, 4} 1050 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2A[1:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1200 30 0 0 {name=l38 sig_type=std_logic lab=B2A}
T {bit 2 half A, 2} 1170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C2B[1:0] model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l39 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1320 30 0 0 {name=l40 sig_type=std_logic lab=B2B}
T {bit 2 half B, 2} 1290 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1A model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l41 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1440 30 0 0 {name=l42 sig_type=std_logic lab=B1A}
T {bit 1 half A, 1} 1410 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C1B model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l43 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1560 30 0 0 {name=l44 sig_type=std_logic lab=B1B}
T {bit 1 half B, 1} 1530 60 0 0 0.2 0.2 {}
T {No dummy. The top-plate parasitic alone makes about one Cu:\nthe dac bench, with the sampling switch, the zero switch,\nnine comparators in reset and 10 fF of bus on each plate,\nfinds 0.89 to 1.08 Cu over the four corners.\nVSS stays a pin for the array's substrate ring.} 1650 60 0 0 0.2 0.2 {}
