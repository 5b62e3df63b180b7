divsar DAC, both sides, with drivers, delay cells and VREF decoupling

* supplies through their source impedance
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 2
xdecap vref 0 vref_decap

* arrays
xcdac_p top_p b7a_p b7b_p b6a_p b6b_p b5a_p b5b_p b4a_p b4b_p b3a_p b3b_p b2a_p b2b_p b1a_p b1b_p 0 cdac
xcdac_n top_n b7a_n b7b_n b6a_n b6b_n b5a_n b5b_n b4a_n b4b_n b3a_n b3b_n b2a_n b2b_n b1a_n b1b_n 0 cdac

* Everything else on the top plates, as in the core: the sampling switches held open (they load
* the plates with their junctions alone), the zero switch held open, the nine comparators fired
* in turn as in a conversion, and the core's 10 fF estimate of the top-plate bus
* The plates start half an LSB below full scale, the input that every stand-in's decision of 1
* converts, so each fired comparator sees the residue it would see in that conversion
vcm_p cm_p_source 0 {vcm+0.3984375}
vcm_n cm_n_source 0 {vcm-0.3984375}
rcm_p cm_p_source cm_p 50
rcm_n cm_n_source cm_n 50
xsample_p vdd 0 0 vdd cm_p top_p bootstrap_switch
xsample_n vdd 0 0 vdd cm_n top_n bootstrap_switch

* A minimum NMOS sets the top plates to the common mode at the operating point and lets go at
* 3 ns; it adds well under 1 fF to each plate
vtrack track_source 0 pulse({vcm+vdd} 0 3n 100p 100p 1u 2u)
rtrack track_source track 50
xprecharge_p top_p track cm_p 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xprecharge_n top_n track cm_n 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xzero vdd 0 0 vdd top_p top_n zero_switch
xcomparator0 vdd 0 clock_c0 top_p top_n outp_c0 outn_c0 outpb_c0 outnb_c0 valid_c0 0 0 0 0 0 0 0 0 comparator
xcomparator1 vdd 0 clock_c1 top_p top_n outp_c1 outn_c1 outpb_c1 outnb_c1 valid_c1 0 0 0 0 0 0 0 0 comparator
xcomparator2 vdd 0 clock_c2 top_p top_n outp_c2 outn_c2 outpb_c2 outnb_c2 valid_c2 0 0 0 0 0 0 0 0 comparator
xcomparator3 vdd 0 clock_c3 top_p top_n outp_c3 outn_c3 outpb_c3 outnb_c3 valid_c3 0 0 0 0 0 0 0 0 comparator
xcomparator4 vdd 0 clock_c4 top_p top_n outp_c4 outn_c4 outpb_c4 outnb_c4 valid_c4 0 0 0 0 0 0 0 0 comparator
xcomparator5 vdd 0 clock_c5 top_p top_n outp_c5 outn_c5 outpb_c5 outnb_c5 valid_c5 0 0 0 0 0 0 0 0 comparator
xcomparator6 vdd 0 clock_c6 top_p top_n outp_c6 outn_c6 outpb_c6 outnb_c6 valid_c6 0 0 0 0 0 0 0 0 comparator
xcomparator7 vdd 0 clock_c7 top_p top_n outp_c7 outn_c7 outpb_c7 outnb_c7 valid_c7 0 0 0 0 0 0 0 0 comparator
xcomparator8 vdd 0 clock_c8 top_p top_n outp_c8 outn_c8 outpb_c8 outnb_c8 valid_c8 0 0 0 0 0 0 0 0 comparator
* Comparator clocks, each rising just after the window in which the bit above it settles, so that
* its kickback lands where its own bit's DAC step begins, as in a conversion. Comparator 0 fires
* as the LSB does and comparator 8 as the reference beside the MSB.
vfire0 fire0_source 0 pulse(0 {vdd} 17.95n 100p 100p 3.05n 1u)
rfire0 fire0_source clock_c0 50
vfire1 fire1_source 0 pulse(0 {vdd} 15.95n 100p 100p 5.05n 1u)
rfire1 fire1_source clock_c1 50
vfire2 fire2_source 0 pulse(0 {vdd} 13.95n 100p 100p 7.05n 1u)
rfire2 fire2_source clock_c2 50
vfire3 fire3_source 0 pulse(0 {vdd} 11.95n 100p 100p 9.05n 1u)
rfire3 fire3_source clock_c3 50
vfire4 fire4_source 0 pulse(0 {vdd} 9.95n 100p 100p 11.05n 1u)
rfire4 fire4_source clock_c4 50
vfire5 fire5_source 0 pulse(0 {vdd} 7.95n 100p 100p 13.05n 1u)
rfire5 fire5_source clock_c5 50
vfire6 fire6_source 0 pulse(0 {vdd} 5.95n 100p 100p 15.05n 1u)
rfire6 fire6_source clock_c6 50
vfire7 fire7_source 0 pulse(0 {vdd} 3.95n 100p 100p 17.05n 1u)
rfire7 fire7_source clock_c7 50
vfire8 fire8_source 0 pulse(0 {vdd} 3.95n 100p 100p 17.05n 1u)
rfire8 fire8_source clock_c8 50
cwire_top_p top_p 0 10f
cwire_top_n top_n 0 10f

* Comparator stand-ins, every bit decides 1. OUTP and OUTPB come out of equal
* gate chains from complementary sources, as a latch's outputs do.

vdecide7 decide7_source 0 pulse(0 {vdd} 4n 100p 100p 17n 1u)
rdecide7 decide7_source decide7 50
vdecideb7 decide7_bsource 0 pulse({vdd} 0 4n 100p 100p 17n 1u)
rdecideb7 decide7_bsource decide7_bar 50
xinv7 decide7_b decide7 vdd 0 sg13g2_inv_1
xinvb7 decide7_bb decide7_bar vdd 0 sg13g2_inv_1
xoutp7 outp7 decide7_b vdd 0 sg13g2_inv_2
xoutpb7 outpb7 decide7_bb vdd 0 sg13g2_inv_2
xoutn7 outn7 vdd vdd 0 sg13g2_inv_2
xoutnb7 outnb7 0 vdd 0 sg13g2_inv_2
xvalid7 valid7 decide7_b vdd 0 sg13g2_inv_2

vdecide6 decide6_source 0 pulse(0 {vdd} 6n 100p 100p 15n 1u)
rdecide6 decide6_source decide6 50
vdecideb6 decide6_bsource 0 pulse({vdd} 0 6n 100p 100p 15n 1u)
rdecideb6 decide6_bsource decide6_bar 50
xinv6 decide6_b decide6 vdd 0 sg13g2_inv_1
xinvb6 decide6_bb decide6_bar vdd 0 sg13g2_inv_1
xoutp6 outp6 decide6_b vdd 0 sg13g2_inv_2
xoutpb6 outpb6 decide6_bb vdd 0 sg13g2_inv_2
xoutn6 outn6 vdd vdd 0 sg13g2_inv_2
xoutnb6 outnb6 0 vdd 0 sg13g2_inv_2
xvalid6 valid6 decide6_b vdd 0 sg13g2_inv_2

vdecide5 decide5_source 0 pulse(0 {vdd} 8n 100p 100p 13n 1u)
rdecide5 decide5_source decide5 50
vdecideb5 decide5_bsource 0 pulse({vdd} 0 8n 100p 100p 13n 1u)
rdecideb5 decide5_bsource decide5_bar 50
xinv5 decide5_b decide5 vdd 0 sg13g2_inv_1
xinvb5 decide5_bb decide5_bar vdd 0 sg13g2_inv_1
xoutp5 outp5 decide5_b vdd 0 sg13g2_inv_2
xoutpb5 outpb5 decide5_bb vdd 0 sg13g2_inv_2
xoutn5 outn5 vdd vdd 0 sg13g2_inv_2
xoutnb5 outnb5 0 vdd 0 sg13g2_inv_2
xvalid5 valid5 decide5_b vdd 0 sg13g2_inv_2

vdecide4 decide4_source 0 pulse(0 {vdd} 10n 100p 100p 11n 1u)
rdecide4 decide4_source decide4 50
vdecideb4 decide4_bsource 0 pulse({vdd} 0 10n 100p 100p 11n 1u)
rdecideb4 decide4_bsource decide4_bar 50
xinv4 decide4_b decide4 vdd 0 sg13g2_inv_1
xinvb4 decide4_bb decide4_bar vdd 0 sg13g2_inv_1
xoutp4 outp4 decide4_b vdd 0 sg13g2_inv_2
xoutpb4 outpb4 decide4_bb vdd 0 sg13g2_inv_2
xoutn4 outn4 vdd vdd 0 sg13g2_inv_2
xoutnb4 outnb4 0 vdd 0 sg13g2_inv_2
xvalid4 valid4 decide4_b vdd 0 sg13g2_inv_2

vdecide3 decide3_source 0 pulse(0 {vdd} 12n 100p 100p 9n 1u)
rdecide3 decide3_source decide3 50
vdecideb3 decide3_bsource 0 pulse({vdd} 0 12n 100p 100p 9n 1u)
rdecideb3 decide3_bsource decide3_bar 50
xinv3 decide3_b decide3 vdd 0 sg13g2_inv_1
xinvb3 decide3_bb decide3_bar vdd 0 sg13g2_inv_1
xoutp3 outp3 decide3_b vdd 0 sg13g2_inv_2
xoutpb3 outpb3 decide3_bb vdd 0 sg13g2_inv_2
xoutn3 outn3 vdd vdd 0 sg13g2_inv_2
xoutnb3 outnb3 0 vdd 0 sg13g2_inv_2
xvalid3 valid3 decide3_b vdd 0 sg13g2_inv_2

vdecide2 decide2_source 0 pulse(0 {vdd} 14n 100p 100p 7n 1u)
rdecide2 decide2_source decide2 50
vdecideb2 decide2_bsource 0 pulse({vdd} 0 14n 100p 100p 7n 1u)
rdecideb2 decide2_bsource decide2_bar 50
xinv2 decide2_b decide2 vdd 0 sg13g2_inv_1
xinvb2 decide2_bb decide2_bar vdd 0 sg13g2_inv_1
xoutp2 outp2 decide2_b vdd 0 sg13g2_inv_2
xoutpb2 outpb2 decide2_bb vdd 0 sg13g2_inv_2
xoutn2 outn2 vdd vdd 0 sg13g2_inv_2
xoutnb2 outnb2 0 vdd 0 sg13g2_inv_2
xvalid2 valid2 decide2_b vdd 0 sg13g2_inv_2

vdecide1 decide1_source 0 pulse(0 {vdd} 16n 100p 100p 5n 1u)
rdecide1 decide1_source decide1 50
vdecideb1 decide1_bsource 0 pulse({vdd} 0 16n 100p 100p 5n 1u)
rdecideb1 decide1_bsource decide1_bar 50
xinv1 decide1_b decide1 vdd 0 sg13g2_inv_1
xinvb1 decide1_bb decide1_bar vdd 0 sg13g2_inv_1
xoutp1 outp1 decide1_b vdd 0 sg13g2_inv_2
xoutpb1 outpb1 decide1_bb vdd 0 sg13g2_inv_2
xoutn1 outn1 vdd vdd 0 sg13g2_inv_2
xoutnb1 outnb1 0 vdd 0 sg13g2_inv_2
xvalid1 valid1 decide1_b vdd 0 sg13g2_inv_2

* drivers and delay cells, each delay cell loaded by a next comparator's clock input (sg13g2_inv_4)
xdriver7a_p vdd vref 0 outpb7 b7a_p dac_driver units=64
xdriver7b_p vdd vref 0 outn7 b7b_p dac_driver units=64
xdriver7a_n vdd vref 0 outnb7 b7a_n dac_driver units=64
xdriver7b_n vdd vref 0 outp7 b7b_n dac_driver units=64
xdelay7 vdd vref 0 valid7 clock7 delay_cell units=64
xclockload7 clock7_b clock7 vdd 0 sg13g2_inv_4

xdriver6a_p vdd vref 0 outpb6 b6a_p dac_driver units=32
xdriver6b_p vdd vref 0 outn6 b6b_p dac_driver units=32
xdriver6a_n vdd vref 0 outnb6 b6a_n dac_driver units=32
xdriver6b_n vdd vref 0 outp6 b6b_n dac_driver units=32
xdelay6 vdd vref 0 valid6 clock6 delay_cell units=32
xclockload6 clock6_b clock6 vdd 0 sg13g2_inv_4

xdriver5a_p vdd vref 0 outpb5 b5a_p dac_driver units=16
xdriver5b_p vdd vref 0 outn5 b5b_p dac_driver units=16
xdriver5a_n vdd vref 0 outnb5 b5a_n dac_driver units=16
xdriver5b_n vdd vref 0 outp5 b5b_n dac_driver units=16
xdelay5 vdd vref 0 valid5 clock5 delay_cell units=16
xclockload5 clock5_b clock5 vdd 0 sg13g2_inv_4

xdriver4a_p vdd vref 0 outpb4 b4a_p dac_driver units=8
xdriver4b_p vdd vref 0 outn4 b4b_p dac_driver units=8
xdriver4a_n vdd vref 0 outnb4 b4a_n dac_driver units=8
xdriver4b_n vdd vref 0 outp4 b4b_n dac_driver units=8
xdelay4 vdd vref 0 valid4 clock4 delay_cell units=8
xclockload4 clock4_b clock4 vdd 0 sg13g2_inv_4

xdriver3a_p vdd vref 0 outpb3 b3a_p dac_driver units=4
xdriver3b_p vdd vref 0 outn3 b3b_p dac_driver units=4
xdriver3a_n vdd vref 0 outnb3 b3a_n dac_driver units=4
xdriver3b_n vdd vref 0 outp3 b3b_n dac_driver units=4
xdelay3 vdd vref 0 valid3 clock3 delay_cell units=4
xclockload3 clock3_b clock3 vdd 0 sg13g2_inv_4

xdriver2a_p vdd vref 0 outpb2 b2a_p dac_driver units=2
xdriver2b_p vdd vref 0 outn2 b2b_p dac_driver units=2
xdriver2a_n vdd vref 0 outnb2 b2a_n dac_driver units=2
xdriver2b_n vdd vref 0 outp2 b2b_n dac_driver units=2
xdelay2 vdd vref 0 valid2 clock2 delay_cell units=2
xclockload2 clock2_b clock2 vdd 0 sg13g2_inv_4

xdriver1a_p vdd vref 0 outpb1 b1a_p dac_driver units=1
xdriver1b_p vdd vref 0 outn1 b1b_p dac_driver units=1
xdriver1a_n vdd vref 0 outnb1 b1a_n dac_driver units=1
xdriver1b_n vdd vref 0 outp1 b1b_n dac_driver units=1
xdelay1 vdd vref 0 valid1 clock1 delay_cell units=1
xclockload1 clock1_b clock1 vdd 0 sg13g2_inv_4

* decoupling by charge, a second copy stepped by 10 mV
vstep step_source 0 pwl(0 {vref} 1n {vref} 1.1n {vref+0.01})
rstep step_source step 2
vcharge step step_cap 0
xdecap_charge step_cap 0 vref_decap

* Measurement probes, outside the circuit. The top-plate difference is delayed by
* 1.9 ns and compared with its value held at the end of each bit's window, so the
* settling tail is read against the settled value of that same window.
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15
ediff diff 0 top_p top_n 1
edelay delay_in 0 top_p top_n 2
rdelay_in delay_in delay_line 50
tdelay delay_line 0 delayed 0 z0=50 td=1.9n
rdelay_out delayed 0 50

vhold7 hold7_control 0 pwl(0 1 5.90n 1 5.91n 0)
shold7 diff held7 hold7_control 0 hold_switch
chold7 held7 0 1p
berror7 error7 0 v=abs(v(delayed)-v(held7))
vhold6 hold6_control 0 pwl(0 1 7.90n 1 7.91n 0)
shold6 diff held6 hold6_control 0 hold_switch
chold6 held6 0 1p
berror6 error6 0 v=abs(v(delayed)-v(held6))
vhold5 hold5_control 0 pwl(0 1 9.90n 1 9.91n 0)
shold5 diff held5 hold5_control 0 hold_switch
chold5 held5 0 1p
berror5 error5 0 v=abs(v(delayed)-v(held5))
vhold4 hold4_control 0 pwl(0 1 11.90n 1 11.91n 0)
shold4 diff held4 hold4_control 0 hold_switch
chold4 held4 0 1p
berror4 error4 0 v=abs(v(delayed)-v(held4))
vhold3 hold3_control 0 pwl(0 1 13.90n 1 13.91n 0)
shold3 diff held3 hold3_control 0 hold_switch
chold3 held3 0 1p
berror3 error3 0 v=abs(v(delayed)-v(held3))
vhold2 hold2_control 0 pwl(0 1 15.90n 1 15.91n 0)
shold2 diff held2 hold2_control 0 hold_switch
chold2 held2 0 1p
berror2 error2 0 v=abs(v(delayed)-v(held2))
vhold1 hold1_control 0 pwl(0 1 17.90n 1 17.91n 0)
shold1 diff held1 hold1_control 0 hold_switch
chold1 held1 0 1p
berror1 error1 0 v=abs(v(delayed)-v(held1))

* 1 Gohm from every node to ground lets ngspice find the operating point at every corner
.option method=gear reltol=1e-4 rshunt=1e9
.tran 5p 24n

* full-scale swing, termination and VREF dip
.meas tran start_diff find v(diff) at=3.9n
.meas tran end_diff find v(diff) at=18.6n
.meas tran end_vref find v(vref) at=18.6n
.meas tran gain_error_lsb param='((start_diff-end_diff)-vref*127/128)/6.25m'
.meas tran termination_error_cu param='127*end_vref/(start_diff-end_diff)-128'
.meas tran start_vref find v(vref) at=3.9n
.meas tran lowest_vref min v(vref) from=4n to=6n
.meas tran vref_dip_mv param='(start_vref-lowest_vref)*1e3'

* bit 7
.meas tran input7 when v(outpb7)='vdd/2' fall=1 from=4n
.meas tran input7_rise when v(outp7)='vdd/2' rise=1 from=4n
.meas tran settled7 when v(error7)=0.625m cross=last from=5.90n to=7.80n
.meas tran settle_b7_ns param='(settled7-1.9n-min(input7,input7_rise))*1e9'
.meas tran settle_ns param='settle_b7_ns'
.meas tran valid_rise7 when v(valid7)='vdd/2' rise=1 from=4n
.meas tran clock_rise7 when v(clock7)='vdd/2' rise=1 from=4n
.meas tran cell_delay_b7_ns param='(clock_rise7-valid_rise7)*1e9'
.meas tran cell_delay_ns param='cell_delay_b7_ns'
.meas tran delay_margin param='cell_delay_b7_ns/settle_b7_ns'
.meas tran valid_fall7 when v(valid7)='vdd/2' fall=1 from=20n
.meas tran clock_fall7 when v(clock7)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall7-valid_fall7)*1e9'

* bit 6
.meas tran input6 when v(outpb6)='vdd/2' fall=1 from=6n
.meas tran input6_rise when v(outp6)='vdd/2' rise=1 from=6n
.meas tran settled6 when v(error6)=0.625m cross=last from=7.90n to=9.80n
.meas tran settle_b6_ns param='(settled6-1.9n-min(input6,input6_rise))*1e9'
.meas tran settle_ns param='settle_b6_ns'
.meas tran valid_rise6 when v(valid6)='vdd/2' rise=1 from=6n
.meas tran clock_rise6 when v(clock6)='vdd/2' rise=1 from=6n
.meas tran cell_delay_b6_ns param='(clock_rise6-valid_rise6)*1e9'
.meas tran cell_delay_ns param='cell_delay_b6_ns'
.meas tran delay_margin param='cell_delay_b6_ns/settle_b6_ns'
.meas tran valid_fall6 when v(valid6)='vdd/2' fall=1 from=20n
.meas tran clock_fall6 when v(clock6)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall6-valid_fall6)*1e9'

* bit 5
.meas tran input5 when v(outpb5)='vdd/2' fall=1 from=8n
.meas tran input5_rise when v(outp5)='vdd/2' rise=1 from=8n
.meas tran settled5 when v(error5)=0.625m cross=last from=9.90n to=11.80n
.meas tran settle_b5_ns param='(settled5-1.9n-min(input5,input5_rise))*1e9'
.meas tran settle_ns param='settle_b5_ns'
.meas tran valid_rise5 when v(valid5)='vdd/2' rise=1 from=8n
.meas tran clock_rise5 when v(clock5)='vdd/2' rise=1 from=8n
.meas tran cell_delay_b5_ns param='(clock_rise5-valid_rise5)*1e9'
.meas tran cell_delay_ns param='cell_delay_b5_ns'
.meas tran delay_margin param='cell_delay_b5_ns/settle_b5_ns'
.meas tran valid_fall5 when v(valid5)='vdd/2' fall=1 from=20n
.meas tran clock_fall5 when v(clock5)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall5-valid_fall5)*1e9'

* bit 4
.meas tran input4 when v(outpb4)='vdd/2' fall=1 from=10n
.meas tran input4_rise when v(outp4)='vdd/2' rise=1 from=10n
.meas tran settled4 when v(error4)=0.625m cross=last from=11.90n to=13.80n
.meas tran settle_b4_ns param='(settled4-1.9n-min(input4,input4_rise))*1e9'
.meas tran settle_ns param='settle_b4_ns'
.meas tran valid_rise4 when v(valid4)='vdd/2' rise=1 from=10n
.meas tran clock_rise4 when v(clock4)='vdd/2' rise=1 from=10n
.meas tran cell_delay_b4_ns param='(clock_rise4-valid_rise4)*1e9'
.meas tran cell_delay_ns param='cell_delay_b4_ns'
.meas tran delay_margin param='cell_delay_b4_ns/settle_b4_ns'
.meas tran valid_fall4 when v(valid4)='vdd/2' fall=1 from=20n
.meas tran clock_fall4 when v(clock4)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall4-valid_fall4)*1e9'

* bit 3
.meas tran input3 when v(outpb3)='vdd/2' fall=1 from=12n
.meas tran input3_rise when v(outp3)='vdd/2' rise=1 from=12n
.meas tran settled3 when v(error3)=0.625m cross=last from=13.90n to=15.80n
.meas tran settle_b3_ns param='(settled3-1.9n-min(input3,input3_rise))*1e9'
.meas tran settle_ns param='settle_b3_ns'
.meas tran valid_rise3 when v(valid3)='vdd/2' rise=1 from=12n
.meas tran clock_rise3 when v(clock3)='vdd/2' rise=1 from=12n
.meas tran cell_delay_b3_ns param='(clock_rise3-valid_rise3)*1e9'
.meas tran cell_delay_ns param='cell_delay_b3_ns'
.meas tran delay_margin param='cell_delay_b3_ns/settle_b3_ns'
.meas tran valid_fall3 when v(valid3)='vdd/2' fall=1 from=20n
.meas tran clock_fall3 when v(clock3)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall3-valid_fall3)*1e9'

* bit 2
.meas tran input2 when v(outpb2)='vdd/2' fall=1 from=14n
.meas tran input2_rise when v(outp2)='vdd/2' rise=1 from=14n
.meas tran settled2 when v(error2)=0.625m cross=last from=15.90n to=17.80n
.meas tran settle_b2_ns param='(settled2-1.9n-min(input2,input2_rise))*1e9'
.meas tran settle_ns param='settle_b2_ns'
.meas tran valid_rise2 when v(valid2)='vdd/2' rise=1 from=14n
.meas tran clock_rise2 when v(clock2)='vdd/2' rise=1 from=14n
.meas tran cell_delay_b2_ns param='(clock_rise2-valid_rise2)*1e9'
.meas tran cell_delay_ns param='cell_delay_b2_ns'
.meas tran delay_margin param='cell_delay_b2_ns/settle_b2_ns'
.meas tran valid_fall2 when v(valid2)='vdd/2' fall=1 from=20n
.meas tran clock_fall2 when v(clock2)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall2-valid_fall2)*1e9'

* bit 1
.meas tran input1 when v(outpb1)='vdd/2' fall=1 from=16n
.meas tran input1_rise when v(outp1)='vdd/2' rise=1 from=16n
.meas tran settled1 when v(error1)=0.625m cross=last from=17.90n to=19.80n
.meas tran settle_b1_ns param='(settled1-1.9n-min(input1,input1_rise))*1e9'
.meas tran settle_ns param='settle_b1_ns'
.meas tran valid_rise1 when v(valid1)='vdd/2' rise=1 from=16n
.meas tran clock_rise1 when v(clock1)='vdd/2' rise=1 from=16n
.meas tran cell_delay_b1_ns param='(clock_rise1-valid_rise1)*1e9'
.meas tran cell_delay_ns param='cell_delay_b1_ns'
.meas tran delay_margin param='cell_delay_b1_ns/settle_b1_ns'
.meas tran valid_fall1 when v(valid1)='vdd/2' fall=1 from=20n
.meas tran clock_fall1 when v(clock1)='vdd/2' fall=1 from=20n
.meas tran cell_reset_ns param='(clock_fall1-valid_fall1)*1e9'

* decoupling
.meas tran decap_charge integ i(vcharge) from=1n to=8n
.meas tran decap_pf param='decap_charge/0.01*1e12'

.end
