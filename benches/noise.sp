comparator input-referred noise, an estimate from .noise at the start of integration

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is the .noise of the integration-node difference with CLK high, integrated up to
* 1/(2 t_int) and referred to the input by the gain to those nodes at each frequency.
* The latch nodes are tied to VDD for that operating point only, as at the start of
* integration. Left free, the DC solution is the metastable point with the input pair in
* triode, whose gain of 0.03 to 0.2 says nothing about integration.

.param vd=0 clock_level=0 hold=1e12

* supply, clock and inputs through their source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vclock clk_source 0 dc {clock_level} pulse(0 {vdd} 0.5n 100p 100p 2.4n 10n)
rclock clk_source clk 50
vinp inp_source 0 dc {vcm+vd/2} ac 1
vinn inn_source 0 {vcm-vd/2}
rinp inp_source inp 50
rinn inn_source inn 50

* trim code 0
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

x1 vdd 0 clk inp inn outp outn outpb outnb valid t7 t6 t5 t4 t3 t2 t1 t0 comparator

* latch hold, open in the transient
rhold_p x1.xp vdd {hold}
rhold_n x1.xn vdd {hold}

* loads as in the decision bench, inverters of similar input
xload_p outp_load outp vdd 0 sg13g2_inv_2
xload_n outn_load outn vdd 0 sg13g2_inv_2
xload_pb outpb_load outpb vdd 0 sg13g2_inv_2
xload_nb outnb_load outnb vdd 0 sg13g2_inv_2
xload_valid valid_load valid vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
* integration time: clock edge to the latch nodes leaving VDD by 10 %, at 1 mV
alterparam vd = 1m
reset
tran 5p 3n
let half = v(vdd)[0] / 2
let engaged = v(vdd)[0] * 0.9
meas tran clock_edge when v(clk)=$&half rise=1
meas tran latch_start when v(x1.xp)=$&engaged fall=1
let integration_ps = (latch_start - clock_edge) * 1e12
let bandwidth = 1 / (2 * (latch_start - clock_edge))
set bandwidth = "$&bandwidth"
print integration_ps

* CLK high, latch nodes held at VDD: input capacitance and noise
alterparam vd = 0
let clock_high = 2 * half
alterparam clock_level = $&clock_high
alterparam hold = 1m
reset
ac lin 1 100meg 100meg
let input_cgg_ff = abs(imag(i(vinp))) / (2 * pi * 100e6) * 1e15
let gain = abs(v(x1.dp) - v(x1.dn))
print input_cgg_ff gain
noise v(x1.dp, x1.dn) vinp dec 50 1meg $bandwidth
setplot noise2
let output_noise_mv = onoise_total * 1000
let input_noise_mv = inoise_total * 1000
print output_noise_mv input_noise_mv

* CLK low, in reset: input capacitance of the idle comparator
alterparam clock_level = 0
alterparam hold = 1e12
reset
ac lin 1 100meg 100meg
let input_cgg_reset_ff = abs(imag(i(vinp))) / (2 * pi * 100e6) * 1e15
print input_cgg_reset_ff
.endc
.end
