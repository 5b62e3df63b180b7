comparator decision time at 1 mV with its drivers as load, near-tie loser and energy per decision

.param vd=0 sign=0 mag=0
.param b0='floor(mag/1)-2*floor(mag/2)' b1='floor(mag/2)-2*floor(mag/4)' b2='floor(mag/4)-2*floor(mag/8)'
.param b3='floor(mag/8)-2*floor(mag/16)' b4='floor(mag/16)-2*floor(mag/32)' b5='floor(mag/32)-2*floor(mag/64)'
.param b6='floor(mag/64)-2*floor(mag/128)'

* supplies, clock and inputs through their source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vcomparator comparator_source 0 {vdd}
rcomparator comparator_source vdd_comparator 1
vreference vref_source 0 {vref}
rreference vref_source vref 2
vclock clk_source 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 10n)
rclock clk_source clk 50
vinp inp_source 0 {vcm+vd/2}
vinn inn_source 0 {vcm-vd/2}
rinp inp_source inp 50
rinn inn_source inn 50

* trim code
vt7 t7 0 {sign*vdd}
vt6 t6 0 {b6*vdd}
vt5 t5 0 {b5*vdd}
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}

x1 vdd_comparator 0 clk inp inn outp outn outpb outnb valid t7 t6 t5 t4 t3 t2 t1 t0 comparator

* loads: four drivers at their largest setting, each into the 64 half-units of 25 fF that it can drive
xdriver_p vdd vref 0 outp bottom_p dac_driver units=64
xdriver_n vdd vref 0 outn bottom_n dac_driver units=64
xdriver_pb vdd vref 0 outpb bottom_pb dac_driver units=64
xdriver_nb vdd vref 0 outnb bottom_nb dac_driver units=64
xcap_p top bottom_p cap_cmim w=32.5u l=32.5u
xcap_n top bottom_n cap_cmim w=32.5u l=32.5u
xcap_pb top bottom_pb cap_cmim w=32.5u l=32.5u
xcap_nb top bottom_nb cap_cmim w=32.5u l=32.5u
vtop top 0 {vcm}

* output latch on OUTP and OUTN (sg13g2_inv_1 stands in), delay cell on VALID
xlatch_p outp_latch outp vdd 0 sg13g2_inv_1
xlatch_n outn_latch outn vdd 0 sg13g2_inv_1
xdelay vdd vref 0 valid valid_delayed delay_cell units=64

* a driver of its own for the DC sweep of the first stage's switching point
vsweep sweep_in 0 0
xprobe vdd vref 0 sweep_in sweep_out dac_driver units=64

.option method=gear reltol=1e-4

* Each code's threshold is found by bisection on clocked decisions, then the delay is
* taken 1 mV above it (OUTP rises) and 1 mV below it (OUTN rises). Code 0 comes last,
* because its bisection then goes on to the near-tie.
.control
let codes = vector(3)
let codes[0] = -127
let codes[1] = 127
let codes[2] = 0
let ties = vector(4)
let ties[0] = 10u
let ties[1] = -10u
let ties[2] = 0.1u
let ties[3] = -0.1u
let loser_peak = 0
let loser_complement = 10
let tie = 0
let trial = 0
let k = 0
while k < 3
  let code = codes[k]
  let magnitude = abs(code)
  let negative = 0
  if code < 0
    let negative = 1
  end
  alterparam mag = $&magnitude
  alterparam sign = $&negative
  let lo = -0.15
  let hi = 0.15
  let step = 0
  while step < 12
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    reset
    tran 40p 3n
    meas tran trial_p find v(outp) at=2.9n
    meas tran trial_n find v(outn) at=2.9n
    if trial_p > trial_n
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let threshold_mv = (lo + hi) / 2 * 1000
  print code threshold_mv

  let above = (lo + hi) / 2 + 1m
  alterparam vd = $&above
  reset
  tran 20p 3n
  let half = v(vdd)[0] / 2
  meas tran edge_above when v(clk)=$&half rise=1
  meas tran out_above when v(outp)=$&half rise=1
  let delay_ns = (out_above - edge_above) * 1e9
  print delay_ns

  let below = (lo + hi) / 2 - 1m
  alterparam vd = $&below
  reset
  tran 20p 3n
  let half = v(vdd)[0] / 2
  meas tran edge_below when v(clk)=$&half rise=1
  meas tran out_below when v(outn)=$&half rise=1
  let delay_ns = (out_below - edge_below) * 1e9
  print delay_ns
  let k = k + 1
end

* energy per decision at code 0, 1 mV: the comparator's own supply over a decision and its reset
let above = (lo + hi) / 2 + 1m
alterparam vd = $&above
reset
tran 20p 6n
meas tran charge integ i(vcomparator) from=0.4n to=5.9n
let energy_fj = -charge * v(vdd)[0] * 1e15
print energy_fj

* near-tie at code 0: the bisection goes on to below 10 nV, then 10 uV and 0.1 uV either side
while step < 26
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 40p 3n
  meas tran trial_p find v(outp) at=2.9n
  meas tran trial_n find v(outn) at=2.9n
  if trial_p > trial_n
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
while tie < 4
  let trial = (lo + hi) / 2 + ties[tie]
  alterparam vd = $&trial
  reset
  tran 20p 3n
  meas tran peak_p max v(outp) from=0.5n to=2.9n
  meas tran peak_n max v(outn) from=0.5n to=2.9n
  meas tran dip_pb min v(outpb) from=0.5n to=2.9n
  meas tran dip_nb min v(outnb) from=0.5n to=2.9n
  meas tran end_p find v(outp) at=2.9n
  meas tran end_n find v(outn) at=2.9n
  if end_p > end_n
    let peak = peak_n
    let dip = dip_nb
  else
    let peak = peak_p
    let dip = dip_pb
  end
  print peak dip
  if peak > loser_peak
    let loser_peak = peak
  end
  if dip < loser_complement
    let loser_complement = dip
  end
  let tie = tie + 1
end
let loser_peak_v = loser_peak
let loser_complement_v = loser_complement
print loser_peak_v loser_complement_v

* switching point of the driver's first stage, which the loser's output and its complement must stay clear of
let sweep_top = v(vdd)[0]
dc vsweep 0 $&sweep_top 1m
meas dc driver_switch_v when v(xprobe.stage1)=v(sweep_in)
let margin_high = driver_switch_v - loser_peak
let margin_low = loser_complement - driver_switch_v
let loser_margin_v = margin_high
if margin_low < margin_high
  let loser_margin_v = margin_low
end
print driver_switch_v loser_margin_v
.endc
.end
