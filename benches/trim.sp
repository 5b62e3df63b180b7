comparator threshold against trim code

.param vd=0 sign=0 mag=0
.param b0='floor(mag/1)-2*floor(mag/2)' b1='floor(mag/2)-2*floor(mag/4)' b2='floor(mag/4)-2*floor(mag/8)'
.param b3='floor(mag/8)-2*floor(mag/16)' b4='floor(mag/16)-2*floor(mag/32)' b5='floor(mag/32)-2*floor(mag/64)'

* supply, clock and inputs through their source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vclock clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 10n)
rclock clk_source clk 50
vinp inp_source 0 {vcm+vd/2}
vinn inn_source 0 {vcm-vd/2}
rinp inp_source inp 50
rinn inn_source inn 50

* trim code
vt6 t6 0 {sign*vdd}
vt5 t5 0 {b5*vdd}
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}

x1 vdd 0 clk inp inn outp outn outpb outnb valid t6 t5 t4 t3 t2 t1 t0 comparator

* The buffers keep the latch apart from its load, so kit inverters of the drivers' input size
* (sg13g2_inv_2) and of the latch and delay cell inputs (sg13g2_inv_1) stand in to keep 127 searches short.
xload_p outp_load outp vdd 0 sg13g2_inv_2
xload_n outn_load outn vdd 0 sg13g2_inv_2
xload_pb outpb_load outpb vdd 0 sg13g2_inv_2
xload_nb outnb_load outnb vdd 0 sg13g2_inv_2
xlatch_p outp_latch outp vdd 0 sg13g2_inv_1
xlatch_n outn_latch outn vdd 0 sg13g2_inv_1
xload_valid valid_load valid vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

* Codes run from -63 up. Each threshold is bisected to 0.06 mV inside a window of +/-4 mV
* around the previous code's, after both ends of the window are checked, and over the whole
* +/-150 mV where a check fails, so a step of either sign is still found.
* Every loop vector is created before the first analysis, so it lives in the const plot
* and keeps its value across the plots that each tran opens.
.control
let thresholds = vector(127)
let code = -63
let previous = 0
let first = 1
let magnitude = 0
let negative = 0
let window_ok = 0
let edge = 0
let mid = 0
let step = 0
let index = 0
while code < 64
  let magnitude = abs(code)
  let negative = 0
  if code < 0
    let negative = 1
  end
  alterparam mag = $&magnitude
  alterparam sign = $&negative
  let lo = -0.15
  let hi = 0.15
  let steps = 13
  if first eq 0
    let window_ok = 1

    let edge = previous - 4m
    alterparam vd = $&edge
    reset
    tran 20p 2.6n
    meas tran trial_p find v(outp) at=2.5n
    meas tran trial_n find v(outn) at=2.5n
    if trial_p > trial_n
      let window_ok = 0
    end

    let edge = previous + 4m
    alterparam vd = $&edge
    reset
    tran 20p 2.6n
    meas tran trial_p find v(outp) at=2.5n
    meas tran trial_n find v(outn) at=2.5n
    if trial_p < trial_n
      let window_ok = 0
    end

    if window_ok eq 1
      let lo = previous - 4m
      let hi = previous + 4m
      let steps = 7
    end
  end
  let step = 0
  while step < steps
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    reset
    tran 20p 2.6n
    meas tran trial_p find v(outp) at=2.5n
    meas tran trial_n find v(outn) at=2.5n
    if trial_p > trial_n
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let previous = (lo + hi) / 2
  let first = 0
  let index = code + 63
  let thresholds[index] = previous * 1000
  let code = code + 1
end

* range, largest step and steps of the wrong sign
let steps_mv = thresholds[1,126] - thresholds[0,125]
let threshold_negative_mv = thresholds[0]
let threshold_zero_mv = thresholds[63]
let threshold_positive_mv = thresholds[126]
let reach_up = thresholds[126] - thresholds[63]
let reach_down = thresholds[63] - thresholds[0]
if reach_up < reach_down
  let range_mv = reach_up
else
  let range_mv = reach_down
end
let step_mv = vecmax(abs(steps_mv))
let nonmonotonic_steps = 0
let i = 0
while i < 126
  if steps_mv[i] < 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let i = i + 1
end
print threshold_negative_mv threshold_zero_mv threshold_positive_mv
print range_mv step_mv nonmonotonic_steps
.endc
.end
