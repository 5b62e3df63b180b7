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

benches/model.py runs the block runs, writes the parameter file, and runs the model three times: with every trim at code 0 and no zeroing (before calibration), from reset with the calibration logic on the -1 dBFS sine of 2047 cycles in 4096 samples for 40,000 conversions, and from reset on a DC input. DNL and INL come from the histogram of an overloading sine (1.05 of full scale, about 100 hits per mid-scale code) that follows the calibration run, because a histogram of the -1 dBFS sine cannot see the end codes. The calibration logic is rtl/divsar_cal.sv, and the bench prints the md5 of each of its files.

## Results

The figures below come from the model with its block runs on the extracted comparator, `signoff sim signoff/divsar.toml model --corner CORNER --samples 5` at each corner (the five fixed seeds that CI draws), with the calibration logic of rtl/divsar_cal.sv. The twenty samples ran with the machine loaded about three times over. Each cell gives the lowest and highest of the five samples. Convergence is counted from reset, preamble and zeroing included.

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| sndr_db | 46.93 to 48.03 | 47.97 to 48.23 | 47.30 to 47.65 | 47.44 to 47.95 |
| dnl_min_lsb | -0.376 to -0.213 | -0.265 to -0.133 | -0.311 to -0.189 | -0.266 to -0.185 |
| inl_max_lsb | 0.215 to 0.448 | 0.126 to 0.283 | 0.187 to 0.226 | 0.238 to 0.292 |
| convergence_conversions | 8,256 to 33,564 | 6,211 to 18,499 | 8,447 to 33,311 | 6,019 to 34,486 |
| sndr_before_db | 34.26 to 42.24 | 34.71 to 41.78 | 33.93 to 42.20 | 34.22 to 42.37 |
| dnl_before_min_lsb | -1.00 | -1.00 | -1.00 | -1.00 |
| inl_before_max_lsb | 1.66 to 5.16 | 1.77 to 4.86 | 1.54 to 5.47 | 1.65 to 5.15 |
| dc_convergence_conversions | 527 to 30,349 | 526 to 17,032 | 596 to 40,000 | 521 to 40,000 |
| converter_offset_before_lsb | -0.891 to +0.712 | -0.843 to +0.797 | -0.979 to +0.650 | -0.838 to +0.745 |
| converter_offset_after_lsb | -0.221 to +0.267 | -0.065 to +0.170 | -0.357 to +0.214 | -0.237 to +0.264 |
| noise_mv | 0.623 to 0.637 | 0.493 to 0.504 | 0.771 to 0.780 | 0.574 to 0.585 |
| decision_1mv_ns | 0.783 to 0.795 | 1.273 to 1.296 | 1.167 to 1.178 | 0.558 to 0.566 |
| CPU a sample, s | 198 to 206 | 195 to 201 | 171 to 175 | 179 to 184 |

SNDR, DNL and INL meet their rows at every corner, and the stretch SNDR of 47 dB misses in one typ sample (46.93 dB). The convergence meets its 20,000 conversions at slow_cold only, in 3 of 5 samples at typ, 3 at slow_hot and 3 at fast_cold, where the trim steps 1.2 to 1.4 mV a code near code 0 against 0.73 mV at slow_cold (doc/failures.md, design review cases 34 and 35). A DC convergence of 40,000 is the length of the run: some comparator was still moving at its end, which is printed and not bounded. About half of a sample's CPU is the block runs and half the three model runs. The reference's zeroed threshold was read at conversion 516 in some of these samples, before the fix that reads it where its counter holds, so it is not tabulated here. These runs used the calibration logic with a coarse step of 8 codes and a burst of 512 zeroing conversions; the model has not been rerun with the present 3 codes and 64 conversions.
