# divsar datasheet

divsar is an 8-bit, 40 MS/s loop-unrolled SAR ADC on IHP SG13G2. It converts a differential input of 1.6 V p-p around a 0.6 V common mode with a 0.8 V reference, so 1 LSB is 6.25 mV, and it is meant for a supply-droop monitor that must read a droop of a few LSB the same anywhere in the span.

Each bit has its own StrongARM comparator, so no comparator is reset inside a conversion. A ninth comparator, the reference, fires beside one bit comparator in every conversion, and the calibration logic moves that comparator's capacitive offset trim toward the reference whenever the two disagree. The reference's own offset is zeroed after reset and on request with the top plates shorted. The calibration runs in the background while the converter converts, and it is the part of divsar that sets it apart.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | core and logic supply |
| VREF | reference | 0.8 V, from a source of at most 2 ohm | DAC reference, decoupled inside the IP (about 490 pF) |
| VINP, VINN | input | 0.6 V ± 0.4 V each | differential input, sampled on the falling edge of CLK |
| CLK | input | 40 MHz, 25 % high | high is track |
| RST_N | input | logic | reset of the calibration logic, active low, asserted at once and released through a two-flip-flop synchronizer |
| CAL_EN | input | logic | enables the background trim steps of the bit comparators |
| ZERO_REQ | input | logic, rising edge, high for at least two CLK periods | starts a zeroing burst with the bit trims kept, in background operation only |
| CODE[7:0], VALID | output | registered | result of the conversion whose track phase began one clock earlier; VALID is low during the preamble and zeroing and for a conversion whose LSB had not decided |
| LOCKED | output | decoded from registers | every trim counter has reversed direction twice since reset |

## Operation

CLK high is the track phase (6.25 ns). The bootstrapped NMOS switches connect the inputs to the top plates of a binary MIM DAC, whose bottom plates are split into halves that start at VREF and at ground. When CLK falls, the switches open and comparator 7 fires on the sampled input. Each decision switches its DAC halves through inverter drivers and, after a delay cell that covers the DAC's settling, clocks the next comparator. The LSB comparator needs no delay cell. The decisions are held in output latches that close when CLK rises again, and the calibration logic registers them on that edge, so CODE appears one clock after its track phase.

## Calibration

In each conversion the logic picks one bit comparator from a 15-bit LFSR, so that comparator 7 is picked in half of the conversions and comparator k in about 2^(k-8) of them, and the reference fires beside it on the same residue. When the two disagree, the picked comparator's counter moves toward the reference, by 3 codes until it first reverses direction and by one code after that. A step is skipped when the LSB or the reference had not decided, or when the same comparator stepped in the conversion before, whose step had not landed when the second decision was taken, and VALID is low for a conversion whose LSB had not decided. The trim is a sign-and-magnitude code of −127 to +127 on varactors at the comparator's integration nodes.

After reset the logic runs four ordinary conversions with VALID low, so that the plates hold the input's common mode, and then 128 zeroing conversions with ZERO high. The sampling switches stay open, the zero switch shorts the top plates, the bit chain stays idle, and the reference's counter walks its trim onto the shorted input. A ZERO_REQ pulse of at least two CLK periods repeats the burst with the bit trims kept and adds the reference counter's net change to every bit counter two conversions after its end. ZERO_REQ and the release of rst_n each pass a two-flip-flop synchronizer. The burst is never started on a timer, because the monitor must not go blind at a time it did not choose. The system picks the interval from the drift below.

## Design choices

**MIM unit.** Each half-unit is one cap_cmim of 25 fF, so a unit Cu is 50 fF and a side holds 127 Cu (6.35 pF). The top plates carry about one unit of parasitic capacitance from nine comparator inputs, two switches and the zero switch, so the array needs no dummy. A smaller unit would let that parasitic shrink the span by its excess over one unit divided by 128 Cu, and the comparators' nonlinear gate charge would grow against the array. The sampled kT/C noise of 6.35 pF is about 36 uV rms differential, far below an LSB.

**Rate.** 40 MS/s leaves 18.75 ns for eight decisions after the 6.25 ns track phase. A decision with its drivers takes at most 1.1 ns at slow_cold (extracted), and a delay cell at most 1.0 ns, so the LSB decides with time to spare before CLK rises, and a conversion that has not finished keeps its undecided bits at 0 with DONE low.

**Span.** The split DAC steps the MSB by VREF/2, so the full scale is ±VREF differential, 1.6 V p-p with the 0.8 V reference, and each input swings 0.4 V either side of 0.6 V, which keeps the bootstrapped switch's devices within their voltage limits.

**Trim range.** A bit comparator differs from the reference by about 10 mV rms. The trim reaches ±70 mV at slow_cold, where a code is worth least, which is about 7 sigma. The mV per code follows I_D/g_m of the input pair and roughly doubles from slow_cold to fast_cold, so the trim has 127 codes a sign to keep its step near 2 mV at the most sensitive corner.

## Results
The figures come from one clean-clone CI run of commit 97767be (`.ci/run`, signoff/divsar.toml), and doc/datasheet/results.md lists every row of that run at every corner, written by `make datasheet` from the run's spec/values.csv. Comparator figures come from its extracted netlist, converter figures from transistor runs of the whole core with the nine comparators extracted and the other blocks as schematics, and the calibration figures from the real-number model, whose parameters come from block runs of the extracted comparator at the same corner.

| Figure | Specification | Result | Source |
|---|---|---|---|
| Static levels, typical | within 0.5 LSB | 0 LSB on all 68 levels | transistors, `levels` |
| Static levels, every corner | within 1 LSB | 0 LSB at typ, slow_cold and slow_hot, 1 LSB on five levels at fast_cold | transistors, `levels`, trim codes from the model's calibration |
| Model against transistors, typical | within 0.5 LSB | the same code on all 64 levels | model and transistors, `levels` |
| Decision at 1 mV | at most 1.3 ns | 1.096 ns at slow_cold, 0.664 at typ | extracted, `decision` |
| Comparator noise | at most 1.0 mV rms | 0.78 mV at slow_hot | extracted, `noise` (estimate from .noise) |
| Offset after trim | at most 1.5 mV sigma | 0.33 mV (8.1 mV before trim) | extracted, `offsets`, 30 samples at typ |
| SNDR near Nyquist, calibrated | at least 45 dB | 46.4 dB at worst (slow_hot) | model, five samples a corner |
| DNL, calibrated | above -0.9 LSB | -0.41 LSB at worst | model |
| INL, calibrated | within 1 LSB | 0.42 LSB at worst | model |
| Convergence | within 20,000 conversions | met at slow_cold only (8,595 at worst), about 33,000 to 35,000 at worst at the other corners | model |
| Power at typ | at most 500 uW | 627 uW: 436 uW analog core and 191 uW routed logic | transistors and routed logic, `sine` at typ |

The convergence and the power miss. At fast_cold the reference disagreed once with comparator 0 in the levels, on a residue that lay between their thresholds one trim code apart (levels_reference_agrees). All three stand in signoff/pending with their reasons and in doc/failures.md.

The static levels ran with VREF through 2 ohm, and through 10 ohm levels near both ends of the span read one code off at typical (the levels bench at typ on transistors with the model's trims, run once outside CI on a copy of commit f1a543d whose VREF resistor was 10 ohm: codes 2 to 54 one low and 210 to 254 one high, 26 of the 68 levels), so a reference buffer and its wiring must stay within 2 ohm.

![Code error of the 64 levels and the 4 extra levels at each corner](datasheet/levels.png)

![Threshold against trim code at each corner](datasheet/trim.png)

![DNL and INL before and after calibration, model at typ, sample 1](datasheet/linearity.png)

![Spectrum of the calibrated -1 dBFS sine, model at typ, sample 1](datasheet/spectrum.png)

![Each comparator's threshold against the reference's from reset, model at typ, sample 1](datasheet/convergence.png)

![Comparator layout](comparator_layout.png)

## Reference drift and the ZERO_REQ interval

A zeroed comparator holds the trim code that cancelled its offset, and its mV per code grows with temperature, so its threshold drifts in proportion to that code. The trim bench at ss and 1.08 V (extracted comparator, CI run of 12bde55) read code +32 at 23.5 mV at -20 C and 36.8 mV at 110 C, code -32 at -22.6 and -34.3 mV, and code 0 at 0.3 and 1.3 mV, which is about 3 uV per degree for each code. A reference with a 10 mV offset holds about 18 codes at slow_cold and drifts about 55 uV per degree, and one with 30 mV about 150 uV per degree, so a 40 degree change moves it by one LSB. The raw offset's own drift with temperature was not measured and comes on top. The bit comparators drift the same way, and at the end of a requested burst the logic adds the reference's change in codes to every bit counter, which design review cases 37 and 38 show is right only when their mV per code match. A system that expects its temperature to move by more than about 20 degrees between bursts should pulse ZERO_REQ at that interval.
