bootstrapped sampling switch and zero switch

* 1 Gohm from every node to ground lets ngspice find the operating point with the boost capacitors
* floating, at the crossed corners too
.option method=gear reltol=1e-4 rshunt=1e9

* clock buffer from kit inverters, TRKB one stage after TRK
.subckt clock_buffer VDD CLK TRK TRKB
xdrive clockb CLK VDD 0 sg13g2_inv_2
xtrack TRK clockb VDD 0 sg13g2_inv_4
xtrackb TRKB TRK VDD 0 sg13g2_inv_4
.ends

* one DAC side, 4 x 1.6 pF cap_cmim, bottom plates grounded
.subckt dac_side TOP
xc0 TOP 0 cap_cmim w=32.6e-6 l=32.6e-6 m=1
xc1 TOP 0 cap_cmim w=32.6e-6 l=32.6e-6 m=1
xc2 TOP 0 cap_cmim w=32.6e-6 l=32.6e-6 m=1
xc3 TOP 0 cap_cmim w=32.6e-6 l=32.6e-6 m=1
.ends

* clock, 40 MHz with 25 % high time
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p 6.15n 25n)
rclock clock_source clock 50

* settling, full-scale step up before track 4 and down before track 9
vsupply_settle supply_settle 0 {vdd}
rsupply_settle supply_settle vdd_settle 1
xbuffer_settle vdd_settle clock trk_settle trkb_settle clock_buffer
vstep step_source 0 pwl(0 0.2 115n 0.2 115.1n 1.0 240n 1.0 240.1n 0.2)
rstep step_source in_settle 50
xsettle vdd_settle 0 trk_settle trkb_settle in_settle out_settle bootstrap_switch
xload_settle out_settle dac_side

.meas tran rise_first find v(out_settle) at=136n
.meas tran rise_long find v(out_settle) at=236n
.meas tran fall_first find v(out_settle) at=261n
.meas tran fall_long find v(out_settle) at=361n
* A differential step moves one side up and the other down, so the differential error is the
* rising edge's error less the falling edge's, against the differential LSB
.meas tran settle_lsb param='abs((rise_first-rise_long)-(fall_first-fall_long))/6.25m'

* sine at 13/32 of the sample rate, 32 held samples after two warm-up cycles
vsupply_sine supply_sine 0 {vdd}
rsupply_sine supply_sine vdd_sine 1
xbuffer_sine vdd_sine clock trk_sine trkb_sine clock_buffer
vsine sine_source 0 sin(0.6 0.4 16.25meg)
rsine sine_source in_sine 50
xsine vdd_sine 0 trk_sine trkb_sine in_sine out_sine bootstrap_switch
xload_sine out_sine dac_side

* held samples
.meas tran held0 find v(out_sine) at=86n
.meas tran held1 find v(out_sine) at=111n
.meas tran held2 find v(out_sine) at=136n
.meas tran held3 find v(out_sine) at=161n
.meas tran held4 find v(out_sine) at=186n
.meas tran held5 find v(out_sine) at=211n
.meas tran held6 find v(out_sine) at=236n
.meas tran held7 find v(out_sine) at=261n
.meas tran held8 find v(out_sine) at=286n
.meas tran held9 find v(out_sine) at=311n
.meas tran held10 find v(out_sine) at=336n
.meas tran held11 find v(out_sine) at=361n
.meas tran held12 find v(out_sine) at=386n
.meas tran held13 find v(out_sine) at=411n
.meas tran held14 find v(out_sine) at=436n
.meas tran held15 find v(out_sine) at=461n
.meas tran held16 find v(out_sine) at=486n
.meas tran held17 find v(out_sine) at=511n
.meas tran held18 find v(out_sine) at=536n
.meas tran held19 find v(out_sine) at=561n
.meas tran held20 find v(out_sine) at=586n
.meas tran held21 find v(out_sine) at=611n
.meas tran held22 find v(out_sine) at=636n
.meas tran held23 find v(out_sine) at=661n
.meas tran held24 find v(out_sine) at=686n
.meas tran held25 find v(out_sine) at=711n
.meas tran held26 find v(out_sine) at=736n
.meas tran held27 find v(out_sine) at=761n
.meas tran held28 find v(out_sine) at=786n
.meas tran held29 find v(out_sine) at=811n
.meas tran held30 find v(out_sine) at=836n
.meas tran held31 find v(out_sine) at=861n

* DFT of the 32 samples, fundamental in bin 13, third harmonic folded into bin 7
.meas tran fund_cos param='+1.000000000*held0 -0.831469612*held1 +0.382683432*held2 +0.195090322*held3 -0.707106781*held4 +0.980785280*held5 -0.923879533*held6 +0.555570233*held7 -0.555570233*held9 +0.923879533*held10 -0.980785280*held11 +0.707106781*held12 -0.195090322*held13 -0.382683432*held14 +0.831469612*held15 -1.000000000*held16 +0.831469612*held17 -0.382683432*held18 -0.195090322*held19 +0.707106781*held20 -0.980785280*held21 +0.923879533*held22 -0.555570233*held23 +0.555570233*held25 -0.923879533*held26 +0.980785280*held27 -0.707106781*held28 +0.195090322*held29 +0.382683432*held30 -0.831469612*held31'
.meas tran fund_sin param='+0.555570233*held1 -0.923879533*held2 +0.980785280*held3 -0.707106781*held4 +0.195090322*held5 +0.382683432*held6 -0.831469612*held7 +1.000000000*held8 -0.831469612*held9 +0.382683432*held10 +0.195090322*held11 -0.707106781*held12 +0.980785280*held13 -0.923879533*held14 +0.555570233*held15 -0.555570233*held17 +0.923879533*held18 -0.980785280*held19 +0.707106781*held20 -0.195090322*held21 -0.382683432*held22 +0.831469612*held23 -1.000000000*held24 +0.831469612*held25 -0.382683432*held26 -0.195090322*held27 +0.707106781*held28 -0.980785280*held29 +0.923879533*held30 -0.555570233*held31'
.meas tran third_cos param='+1.000000000*held0 +0.195090322*held1 -0.923879533*held2 -0.555570233*held3 +0.707106781*held4 +0.831469612*held5 -0.382683432*held6 -0.980785280*held7 +0.980785280*held9 +0.382683432*held10 -0.831469612*held11 -0.707106781*held12 +0.555570233*held13 +0.923879533*held14 -0.195090322*held15 -1.000000000*held16 -0.195090322*held17 +0.923879533*held18 +0.555570233*held19 -0.707106781*held20 -0.831469612*held21 +0.382683432*held22 +0.980785280*held23 -0.980785280*held25 -0.382683432*held26 +0.831469612*held27 +0.707106781*held28 -0.555570233*held29 -0.923879533*held30 +0.195090322*held31'
.meas tran third_sin param='+0.980785280*held1 +0.382683432*held2 -0.831469612*held3 -0.707106781*held4 +0.555570233*held5 +0.923879533*held6 -0.195090322*held7 -1.000000000*held8 -0.195090322*held9 +0.923879533*held10 +0.555570233*held11 -0.707106781*held12 -0.831469612*held13 +0.382683432*held14 +0.980785280*held15 -0.980785280*held17 -0.382683432*held18 +0.831469612*held19 +0.707106781*held20 -0.555570233*held21 -0.923879533*held22 +0.195090322*held23 +1.000000000*held24 +0.195090322*held25 -0.923879533*held26 -0.555570233*held27 +0.707106781*held28 +0.831469612*held29 -0.382683432*held30 -0.980785280*held31'

.meas tran hd3_dbc param='10*log10((third_cos*third_cos+third_sin*third_sin)/(fund_cos*fund_cos+fund_sin*fund_sin))'

* terminal stress at 1.05 V input
* Watched in xstress, each for |Vgs|, |Vgd| and |Vds|: Mswitch, Minput, Mbottom,
* Mcharge, Mtop, Mrelease, Mfollow, Mstart, Mcascode, Mdischarge and Mclamp.
vsupply_stress supply_stress 0 {vdd}
rsupply_stress supply_stress vdd_stress 1
xbuffer_stress vdd_stress clock trk_stress trkb_stress clock_buffer
vhigh high_source 0 1.05
rhigh high_source in_stress 50
xstress vdd_stress 0 trk_stress trkb_stress in_stress out_stress bootstrap_switch
xload_stress out_stress dac_side

.meas tran stress_switch max par('max(max(abs(v(xstress.gate)-v(out_stress)),abs(v(xstress.gate)-v(in_stress))),abs(v(in_stress)-v(out_stress)))')
.meas tran stress_input max par('max(max(abs(v(xstress.gate)-v(in_stress)),abs(v(xstress.gate)-v(xstress.bottom))),abs(v(xstress.bottom)-v(in_stress)))')
.meas tran stress_bottom max par('max(max(abs(v(trkb_stress)),abs(v(trkb_stress)-v(xstress.bottom))),abs(v(xstress.bottom)))')
.meas tran stress_charge max par('max(max(abs(v(xstress.gate)-v(xstress.top)),abs(v(xstress.gate)-v(vdd_stress))),abs(v(vdd_stress)-v(xstress.top)))')
.meas tran stress_top max par('max(max(abs(v(xstress.topgate)-v(xstress.top)),abs(v(xstress.topgate)-v(xstress.gate))),abs(v(xstress.gate)-v(xstress.top)))')
.meas tran stress_release max par('max(max(abs(v(trk_stress)-v(vdd_stress)),abs(v(trk_stress)-v(xstress.topgate))),abs(v(xstress.topgate)-v(vdd_stress)))')
.meas tran stress_follow max par('max(max(abs(v(xstress.gate)-v(xstress.bottom)),abs(v(xstress.gate)-v(xstress.topgate))),abs(v(xstress.topgate)-v(xstress.bottom)))')
.meas tran stress_start max par('max(max(abs(v(trk_stress)-v(xstress.bottom)),abs(v(trk_stress)-v(xstress.topgate))),abs(v(xstress.topgate)-v(xstress.bottom)))')
.meas tran stress_cascode max par('max(max(abs(v(vdd_stress)-v(xstress.mid)),abs(v(vdd_stress)-v(xstress.gate))),abs(v(xstress.gate)-v(xstress.mid)))')
.meas tran stress_discharge max par('max(max(abs(v(trkb_stress)),abs(v(trkb_stress)-v(xstress.mid))),abs(v(xstress.mid)))')
.meas tran stress_clamp max par('max(max(abs(v(trkb_stress)-v(vdd_stress)),abs(v(trkb_stress)-v(xstress.mid))),abs(v(xstress.mid)-v(vdd_stress)))')
.meas tran vmax_v param='max(max(max(max(stress_switch,stress_input),max(stress_bottom,stress_charge)),max(max(stress_top,stress_release),max(stress_follow,stress_start))),max(max(stress_cascode,stress_discharge),stress_clamp))'

* gate at VSS after track ends, and gate during track
.meas tran gate_off trig v(trk_stress) val='vdd/2' fall=4 targ v(xstress.gate) val=0.1 fall=4
.meas tran off_ns param='gate_off*1e9'
.meas tran gate_boost find v(xstress.gate) at=125n

* off-state capacitance, 0.1 V ramps around the common mode
vsupply_static supply_static 0 {vdd}
rsupply_static supply_static vdd_static 1
vlow low_source 0 0
rlow low_source low 50
xbuffer_open vdd_static low trk_open trkb_open clock_buffer
vcap_in cap_in_source 0 {vcm}
rcap_in cap_in_source in_open 50
vcap_out cap_out_source 0 pwl(0 {vcm-0.05} 100n {vcm-0.05} 110n {vcm+0.05})
rcap_out cap_out_source out_open 50
xopen vdd_static 0 trk_open trkb_open in_open out_open bootstrap_switch
.meas tran switch_charge integ i(vcap_out) from=90n to=130n
.meas tran switch_cap_ff param='-switch_charge/0.1*1e15'

xzero_drive zerob_open low vdd_static 0 sg13g2_inv_1
xzerob_drive zero_open zerob_open vdd_static 0 sg13g2_inv_1
vside_a side_a_source 0 pwl(0 {vcm-0.05} 100n {vcm-0.05} 110n {vcm+0.05})
rside_a side_a_source side_a 50
vside_b side_b_source 0 pwl(0 {vcm-0.05} 150n {vcm-0.05} 160n {vcm+0.05})
rside_b side_b_source side_b 50
xzero_open vdd_static 0 zero_open zerob_open side_a side_b zero_switch
.meas tran zero_charge_a integ i(vside_a) from=90n to=130n
.meas tran zero_charge_b integ i(vside_b) from=140n to=180n
.meas tran zero_cap_ff param='-zero_charge_a/0.1*1e15'
.meas tran zero_cap_ff param='-zero_charge_b/0.1*1e15'

.tran 20p 862n
.end
