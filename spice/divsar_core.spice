* divsar core: the converter's analog blocks, its clocking and its output latches

* Transmission gate in every comparator clock path, so the reference's selected
* clock and each bit's clock see the same pass device and the same and2
.subckt clock_pass A B EN ENB VDD VSS
* minimum pair; the load is one and2 input
xn A EN B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp A ENB B VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends clock_pass

* D latch, transparent while EN is high, holding while EN is low
.subckt output_latch D Q EN ENB VDD VSS
* input gate, small so the comparator output barely sees it
xni D EN m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpi D ENB m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* storage and output
xn1 mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp1 mb m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn2 Q mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp2 Q mb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* clocked feedback, long devices keep it weak against the input gate
xpf1 f1 mb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
xpf2 m EN f1 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
xnf2 m ENB f2 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
xnf1 f2 mb VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
.ends output_latch

.subckt divsar_core VDD VSS VREF VINP VINN CLK ZERO
+ REFSEL7 REFSEL6 REFSEL5 REFSEL4 REFSEL3 REFSEL2 REFSEL1 REFSEL0
+ TRIM7_7 TRIM7_6 TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0
+ TRIM6_7 TRIM6_6 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0
+ TRIM5_7 TRIM5_6 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM4_7 TRIM4_6 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ TRIM3_7 TRIM3_6 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM2_7 TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM1_7 TRIM1_6 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM0_7 TRIM0_6 TRIM0_5 TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ TRIMR_7 TRIMR_6 TRIMR_5 TRIMR_4 TRIMR_3 TRIMR_2 TRIMR_1 TRIMR_0
+ D7 D6 D5 D4 D3 D2 D1 D0 DREF DONE REFDONE

* reference decoupling
xdecap VREF VSS vref_decap

* supply decoupling, about 12 pF of thin-oxide gate under the clock and latch rows, so the
* comparator and driver edges do not ring on the bench's 1 ohm feed
xdecap_vdd VSS VDD VSS VSS sg13_lv_nmos w=20u l=10u ng=1 m=4

* sampling switches and zeroing short
xsample_p VDD VSS trk trkb VINP TOP_P bootstrap_switch
xsample_n VDD VSS trk trkb VINN TOP_N bootstrap_switch
xzero VDD VSS ZERO zerob TOP_P TOP_N zero_switch

* DAC, one array a side
xdac_p TOP_P BP7A BP7B BP6A BP6B BP5A BP5B BP4A BP4B BP3A BP3B BP2A BP2B BP1A BP1B VSS cdac
xdac_n TOP_N BN7A BN7B BN6A BN6B BN5A BN5B BN4A BN4B BN3A BN3B BN2A BN2B BN1A BN1B VSS cdac

* top-plate bus, about 400 um of Metal5 over the array and nine comparator inputs
cwire_top_p TOP_P VSS 10f
cwire_top_n TOP_N VSS 10f

* bit 7
xcmp7 VDD VSS clk7 TOP_P TOP_N outp7 outn7 outpb7 outnb7 valid7 TRIM7_7 TRIM7_6 TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 comparator
xdrv_p7a VDD VREF VSS outpb7 BP7A dac_driver units=64
xdrv_p7b VDD VREF VSS outn7 BP7B dac_driver units=64
xdrv_n7a VDD VREF VSS outnb7 BN7A dac_driver units=64
xdrv_n7b VDD VREF VSS outp7 BN7B dac_driver units=64
cwire_bp7a BP7A VSS 32f
cwire_bp7b BP7B VSS 32f
cwire_bn7a BN7A VSS 32f
cwire_bn7b BN7B VSS 32f
xdelay7 VDD VREF VSS valid7 trig6 delay_cell units=64

* bit 6
xcmp6 VDD VSS clk6 TOP_P TOP_N outp6 outn6 outpb6 outnb6 valid6 TRIM6_7 TRIM6_6 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 comparator
xdrv_p6a VDD VREF VSS outpb6 BP6A dac_driver units=32
xdrv_p6b VDD VREF VSS outn6 BP6B dac_driver units=32
xdrv_n6a VDD VREF VSS outnb6 BN6A dac_driver units=32
xdrv_n6b VDD VREF VSS outp6 BN6B dac_driver units=32
cwire_bp6a BP6A VSS 16f
cwire_bp6b BP6B VSS 16f
cwire_bn6a BN6A VSS 16f
cwire_bn6b BN6B VSS 16f
xdelay6 VDD VREF VSS valid6 trig5 delay_cell units=32

* bit 5
xcmp5 VDD VSS clk5 TOP_P TOP_N outp5 outn5 outpb5 outnb5 valid5 TRIM5_7 TRIM5_6 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 comparator
xdrv_p5a VDD VREF VSS outpb5 BP5A dac_driver units=16
xdrv_p5b VDD VREF VSS outn5 BP5B dac_driver units=16
xdrv_n5a VDD VREF VSS outnb5 BN5A dac_driver units=16
xdrv_n5b VDD VREF VSS outp5 BN5B dac_driver units=16
cwire_bp5a BP5A VSS 8f
cwire_bp5b BP5B VSS 8f
cwire_bn5a BN5A VSS 8f
cwire_bn5b BN5B VSS 8f
xdelay5 VDD VREF VSS valid5 trig4 delay_cell units=16

* bit 4
xcmp4 VDD VSS clk4 TOP_P TOP_N outp4 outn4 outpb4 outnb4 valid4 TRIM4_7 TRIM4_6 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 comparator
xdrv_p4a VDD VREF VSS outpb4 BP4A dac_driver units=8
xdrv_p4b VDD VREF VSS outn4 BP4B dac_driver units=8
xdrv_n4a VDD VREF VSS outnb4 BN4A dac_driver units=8
xdrv_n4b VDD VREF VSS outp4 BN4B dac_driver units=8
cwire_bp4a BP4A VSS 4f
cwire_bp4b BP4B VSS 4f
cwire_bn4a BN4A VSS 4f
cwire_bn4b BN4B VSS 4f
xdelay4 VDD VREF VSS valid4 trig3 delay_cell units=8

* bit 3
xcmp3 VDD VSS clk3 TOP_P TOP_N outp3 outn3 outpb3 outnb3 valid3 TRIM3_7 TRIM3_6 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 comparator
xdrv_p3a VDD VREF VSS outpb3 BP3A dac_driver units=4
xdrv_p3b VDD VREF VSS outn3 BP3B dac_driver units=4
xdrv_n3a VDD VREF VSS outnb3 BN3A dac_driver units=4
xdrv_n3b VDD VREF VSS outp3 BN3B dac_driver units=4
cwire_bp3a BP3A VSS 2f
cwire_bp3b BP3B VSS 2f
cwire_bn3a BN3A VSS 2f
cwire_bn3b BN3B VSS 2f
xdelay3 VDD VREF VSS valid3 trig2 delay_cell units=4

* bit 2
xcmp2 VDD VSS clk2 TOP_P TOP_N outp2 outn2 outpb2 outnb2 valid2 TRIM2_7 TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 comparator
xdrv_p2a VDD VREF VSS outpb2 BP2A dac_driver units=2
xdrv_p2b VDD VREF VSS outn2 BP2B dac_driver units=2
xdrv_n2a VDD VREF VSS outnb2 BN2A dac_driver units=2
xdrv_n2b VDD VREF VSS outp2 BN2B dac_driver units=2
cwire_bp2a BP2A VSS 2f
cwire_bp2b BP2B VSS 2f
cwire_bn2a BN2A VSS 2f
cwire_bn2b BN2B VSS 2f
xdelay2 VDD VREF VSS valid2 trig1 delay_cell units=2

* bit 1
xcmp1 VDD VSS clk1 TOP_P TOP_N outp1 outn1 outpb1 outnb1 valid1 TRIM1_7 TRIM1_6 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 comparator
xdrv_p1a VDD VREF VSS outpb1 BP1A dac_driver units=1
xdrv_p1b VDD VREF VSS outn1 BP1B dac_driver units=1
xdrv_n1a VDD VREF VSS outnb1 BN1A dac_driver units=1
xdrv_n1b VDD VREF VSS outp1 BN1B dac_driver units=1
cwire_bp1a BP1A VSS 2f
cwire_bp1b BP1B VSS 2f
cwire_bn1a BN1A VSS 2f
cwire_bn1b BN1B VSS 2f
xdelay1 VDD VREF VSS valid1 trig0 delay_cell units=1

* bit 0, which switches no DAC; its dummy drivers give it a bit comparator's load
xcmp0 VDD VSS clk0 TOP_P TOP_N outp0 outn0 outpb0 outnb0 valid0 TRIM0_7 TRIM0_6 TRIM0_5 TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 comparator
xdummy_outp0 VDD VREF VSS outp0 dummy_outp0 dac_driver units=1
xdummy_outn0 VDD VREF VSS outn0 dummy_outn0 dac_driver units=1
xdummy_outpb0 VDD VREF VSS outpb0 dummy_outpb0 dac_driver units=1
xdummy_outnb0 VDD VREF VSS outnb0 dummy_outnb0 dac_driver units=1

* reference; its dummy drivers give it a bit comparator's load
xcmpr VDD VSS clkr TOP_P TOP_N outpr outnr outpbr outnbr validr TRIMR_7 TRIMR_6 TRIMR_5 TRIMR_4 TRIMR_3 TRIMR_2 TRIMR_1 TRIMR_0 comparator
xdummy_outpr VDD VREF VSS outpr dummy_outpr dac_driver units=1
xdummy_outnr VDD VREF VSS outnr dummy_outnr dac_driver units=1
xdummy_outpbr VDD VREF VSS outpbr dummy_outpbr dac_driver units=1
xdummy_outnbr VDD VREF VSS outnbr dummy_outnbr dac_driver units=1

* clock phases
xclk_in convraw CLK VDD VSS sg13g2_inv_2
xclk_track trkraw convraw VDD VSS sg13g2_inv_4
xclk_conv conv trkraw VDD VSS sg13g2_inv_8
xclk_convb convb conv VDD VSS sg13g2_inv_4
xzero_inv zerob ZERO VDD VSS sg13g2_inv_1
xtrack trk convraw ZERO VDD VSS sg13g2_nor2_2
xtrackb trkb trk VDD VSS sg13g2_inv_4
cwire_conv conv VSS 20f

* MSB trigger, and the reference's own trigger for zeroing conversions
xtrig7 trig7 trkraw ZERO VDD VSS sg13g2_nor2_1
xtrigz trigz trkraw zerob VDD VSS sg13g2_nor2_1

* comparator clocks; every clock passes one transmission gate and one and2
xpass7 trig7 trigq7 VDD VSS VDD VSS clock_pass
xgate7 clk7 trigq7 conv VDD VSS sg13g2_and2_1
xpass6 trig6 trigq6 VDD VSS VDD VSS clock_pass
xgate6 clk6 trigq6 conv VDD VSS sg13g2_and2_1
xpass5 trig5 trigq5 VDD VSS VDD VSS clock_pass
xgate5 clk5 trigq5 conv VDD VSS sg13g2_and2_1
xpass4 trig4 trigq4 VDD VSS VDD VSS clock_pass
xgate4 clk4 trigq4 conv VDD VSS sg13g2_and2_1
xpass3 trig3 trigq3 VDD VSS VDD VSS clock_pass
xgate3 clk3 trigq3 conv VDD VSS sg13g2_and2_1
xpass2 trig2 trigq2 VDD VSS VDD VSS clock_pass
xgate2 clk2 trigq2 conv VDD VSS sg13g2_and2_1
xpass1 trig1 trigq1 VDD VSS VDD VSS clock_pass
xgate1 clk1 trigq1 conv VDD VSS sg13g2_and2_1
xpass0 trig0 trigq0 VDD VSS VDD VSS clock_pass
xgate0 clk0 trigq0 conv VDD VSS sg13g2_and2_1

* reference clock, one-hot select of a bit trigger, or the zeroing trigger
xsel_inv7 selb7 REFSEL7 VDD VSS sg13g2_inv_1
xsel7 trig7 trigr REFSEL7 selb7 VDD VSS clock_pass
xsel_inv6 selb6 REFSEL6 VDD VSS sg13g2_inv_1
xsel6 trig6 trigr REFSEL6 selb6 VDD VSS clock_pass
xsel_inv5 selb5 REFSEL5 VDD VSS sg13g2_inv_1
xsel5 trig5 trigr REFSEL5 selb5 VDD VSS clock_pass
xsel_inv4 selb4 REFSEL4 VDD VSS sg13g2_inv_1
xsel4 trig4 trigr REFSEL4 selb4 VDD VSS clock_pass
xsel_inv3 selb3 REFSEL3 VDD VSS sg13g2_inv_1
xsel3 trig3 trigr REFSEL3 selb3 VDD VSS clock_pass
xsel_inv2 selb2 REFSEL2 VDD VSS sg13g2_inv_1
xsel2 trig2 trigr REFSEL2 selb2 VDD VSS clock_pass
xsel_inv1 selb1 REFSEL1 VDD VSS sg13g2_inv_1
xsel1 trig1 trigr REFSEL1 selb1 VDD VSS clock_pass
xsel_inv0 selb0 REFSEL0 VDD VSS sg13g2_inv_1
xsel0 trig0 trigr REFSEL0 selb0 VDD VSS clock_pass
xselz trigz trigr ZERO zerob VDD VSS clock_pass
xbleed trigr VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
xgater clkr trigr conv VDD VSS sg13g2_and2_1

* output latches, transparent while CLK is low
xlatch7 outp7 D7 conv convb VDD VSS output_latch
xlatch6 outp6 D6 conv convb VDD VSS output_latch
xlatch5 outp5 D5 conv convb VDD VSS output_latch
xlatch4 outp4 D4 conv convb VDD VSS output_latch
xlatch3 outp3 D3 conv convb VDD VSS output_latch
xlatch2 outp2 D2 conv convb VDD VSS output_latch
xlatch1 outp1 D1 conv convb VDD VSS output_latch
xlatch0 outp0 D0 conv convb VDD VSS output_latch
xlatchr outpr DREF conv convb VDD VSS output_latch
xlatch_done valid0 DONE conv convb VDD VSS output_latch
xlatch_refdone validr REFDONE conv convb VDD VSS output_latch
.ends divsar_core
