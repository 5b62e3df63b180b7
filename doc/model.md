# Real-number model

The core is modelled in SystemVerilog (model/divsar_core_model.sv) with the ports of divsar_core. At each falling CLK edge it samples the differential input through the sampling switch's measured held error, then walks the bit chain MSB first. Comparator k decides whether the residue lies above its threshold at its present trim code, with a seeded Gaussian noise term, and each decision subtracts or adds the bit's DAC step. The reference fires beside the bit that REFSEL selects, or beside the MSB slot on a shorted input while ZERO is high.

| Effect | Model | Source at the corner |
|---|---|---|
| Threshold against trim code | each comparator's own offset plus a trim curve shared by all nine, linear between codes -127, -32, 0, +32 and +127 | bisection of the sample's nine extracted comparators at code 0, and of four of them at one more code each |
| Noise | Gaussian, one draw a decision | .noise of the extracted comparator (an estimate, as for the noise row) |
| Decision time | t(1 mV) + tau ln(1 mV / overdrive), a tie never resolves | fitted to the decision times of the bisections |
| Bit timing | MSB fires 0.2 ns after CLK falls, each later comparator a decision and a delay cell after the one above | delay cells in the block run |
| DAC | steps of VREF 2^(k-1) Cu / (127 Cu + Cp) | unit capacitor by charge; Cp from nine comparators in reset, both switches off and 10 fF of wire |
| Fired comparators | residue divided by the plates' larger capacitance | fired and reset input capacitance from the .noise run |
| Kickback | residue step after a decision of 1 or 0 | a comparator fired on a DAC side's capacitance |
| VREF | drop across 2 ohm at the average current; dip left a delay cell after each step | decoupling cell with a drawn charge |

A decision that has not finished when CLK rises leaves its bit and every later bit at 0, and DONE (or REFDONE) low. The model runs in Icarus (`iverilog -g2012`), because the calibration logic's reset test runs there too and the model's delays are real numbers in nanoseconds. The three model runs of a sample (about 110,000 conversions) took 72 and 81 s of CPU at typ.

## Block runs

Every threshold is bisected inside one transient. The testbench holds each comparator's differential input on an integrator (a bench capacitor charged by a behavioural current, part of the source, not of the IP), and a gated current moves it down after a 1 and up after a 0, each step half the one before. Nine decisions take a window of +/-50 mV (five times the 9.9 mV raw offset sigma of the offsets bench) to a 0.2 mV bracket, so a threshold lies within 0.1 mV of the bracket's centre. The bracket is read back from the input and the decision at each sampling instant, so a short or undecided step costs resolution but never gives a wrong threshold. A bracket wider than 0.4 mV fails the bench, and so does a threshold at the edge of its window, except at codes -127 and +127, which then rerun once in the wide window.

Each comparator runs in a deck of its own, with a seed of its own derived from the sample's (16 x seed + comparator + 1), so the nine draw different mismatch. We tried all nine in one deck first: 20 decisions of nine comparators ran more than 5 CPU-minutes before we stopped it, against 20 s for one comparator, because nine latches regenerate at slightly different times and every instance then takes the union of their timesteps.

Comparators 0 to 3 go on to a second code after a 2.2 ns longer reset phase, in which their trim lines change. Comparators 0 and 1 take codes +32 and -32, in a window that allows 0.4 to 1.9 mV per code. Comparators 2 and 3 then take +127 and -127, in a window of 0.6 to 1.2 times the slope found at 32. The model takes from every comparator its own offset at code 0, and shares among all nine the shift of the curve against code 0 at -127, -32, +32 and +127, linear in between. It therefore misses the wrong-way steps at the 63/64 carries (trim_monotonic), which the trim bench on transistors reports.

The clock has a 3.4 ns period, 1.9 ns high, and decisions are read 1.85 ns after its rising edge. The decks keep the threshold searches' tolerances (gear, reltol 1e-4). In a trial at typ, reltol 1e-3 halved the CPU time but moved the threshold at code -127 by 0.6 mV, and a 300 ps step limit moved it by 0.6 mV as well, so a curve point at the far codes carries about that much numerical uncertainty.

The block deck runs its parts side by side in 12 ns: one sampling switch per level, each on a DAC side whose plate starts at the common mode as after a conversion, the switches off for their capacitance, the unit capacitor, the delay cells and the VREF decoupling. The kickback has a 9 ns deck of its own.

benches/model.py runs the block runs, writes the parameter file, and runs the model three times: with every trim at code 0 and no zeroing (before calibration), from reset with the calibration logic on the -1 dBFS sine of 2047 cycles in 4096 samples for 40,000 conversions, and from reset on a DC input. DNL and INL come from the histogram of an overloading sine (1.05 of full scale, about 100 hits per mid-scale code) that follows the calibration run, because a histogram of the -1 dBFS sine cannot see the end codes. The calibration logic is rtl/divsar_cal.sv where it exists, else model/divsar_cal_standin.sv, a small stand-in with the same ports.

## Results

The figures below come from the model with its block runs on the extracted comparator, `signoff sim signoff/divsar.toml model --corner CORNER --samples 2` (seeds 1 and 2), with the calibration logic of rtl/divsar_cal.sv. Convergence is counted from reset, preamble and zeroing included.

| Figure | typ, sample 1 | typ, sample 2 | slow_cold, sample 1 | slow_cold, sample 2 |
|---|---|---|---|---|
| sndr_db | 47.69 | 47.68 | 48.12 | 48.03 |
| dnl_min_lsb | -0.223 | -0.236 | -0.233 | -0.163 |
| inl_max_lsb | 0.241 | 0.244 | 0.197 | 0.150 |
| convergence_conversions | 29,410 | 29,195 | 14,404 | 6,878 |
| sndr_before_db | 39.12 | 42.44 | 39.50 | 43.06 |
| dnl_before_min_lsb | -1.00 | -1.00 | -1.00 | -1.00 |
| inl_before_max_lsb | 2.33 | 1.92 | 2.22 | 1.84 |
| dc_convergence_conversions | 9,183 | 17,008 | 2,651 | 14 |
| reference_raw_mv | -0.10 | +6.48 | +0.10 | +5.96 |
| reference_zeroed_mv | -1.29 | -0.47 | -0.64 | -0.47 |
| converter_offset_before_lsb | -0.367 | -0.230 | -0.286 | -0.159 |
| converter_offset_after_lsb | +0.057 | -0.110 | +0.015 | -0.114 |
| decision_1mv_ns | 0.780 | 0.785 | 1.262 | 1.282 |
| regeneration_ns | 0.0338 | 0.0346 | 0.0780 | 0.0772 |
| noise_mv | 0.625 | 0.628 | 0.486 | 0.497 |
| dac_gain | 1.0184 | 1.0184 | 1.0174 | 1.0174 |
| CPU of the block runs, s | 164 | 155 | 164 | 157 |
| CPU of the model runs, s | 72 | 81 | 93 | 95 |

SNDR, DNL and INL meet their rows at both corners. The convergence meets its 20,000 conversions at slow_cold and misses it at typ (doc/failures.md), where the trim curve steps 1.18 mV a code near code 0 against 0.73 mV at slow_cold. The reference after zeroing was read 516 conversions from reset in these runs, which can fall before the burst's last step lands, and the bench now reads it at the end of the calibration record, where the reference's counter holds. The two samples ran side by side, which inflates the CPU figures a little. The slow_hot and fast_cold corners and the five samples that CI draws have not been run.
