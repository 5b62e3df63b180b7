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

A decision that has not finished when CLK rises leaves its bit and every later bit at 0, and DONE (or REFDONE) low. The model runs in Icarus (`iverilog -g2012`), because the calibration logic's reset test runs there too and the model's delays are real numbers in nanoseconds.

Icarus reads a real variable or a loop index through its VPI layer but an array word directly, and every function call forks a thread. The conversion in divsar_core_model.sv therefore keeps its working values in one real array, looks its thresholds up only when a trim changes, and runs an unrolled chain of eight bits (the module stops at start-up if BITS is not 8). It does the arithmetic of the earlier, plainer model in the same order, and tests/test_model.py holds the records of a typ die (tests/cases/model_typ_die.par) to digests of that model's records. This took a conversion with the calibration logic from 1.39 to 0.75 million instructions. A raw run (every trim at code 0, no zeroing) holds the calibration logic in reset, because none of its outputs is used there, so CODE and VALID read 0 in that record.

## Block runs

Every threshold is bisected inside one transient. The testbench holds each comparator's differential input on an integrator (a bench capacitor charged by a behavioural current, part of the source, not of the IP), and a gated current moves it down after a 1 and up after a 0, each step half the one before. Nine decisions take a window of +/-50 mV (five times the 9.9 mV raw offset sigma of the offsets bench) to a 0.2 mV bracket, so a threshold lies within 0.1 mV of the bracket's centre. The bracket is read back from the input and the decision at each sampling instant, so a short or undecided step costs resolution but never gives a wrong threshold. A bracket wider than 0.4 mV fails the bench, and so does a threshold at the edge of its window, except at codes -127 and +127, which then rerun once in the wide window.

Each comparator runs in a deck of its own, with a seed of its own derived from the sample's (16 x seed + comparator + 1), so the nine draw different mismatch. We tried all nine in one deck first: 20 decisions of nine comparators ran more than 5 CPU-minutes before we stopped it, against 20 s for one comparator, because nine latches regenerate at slightly different times and every instance then takes the union of their timesteps. Two comparators in one deck later took 2.1 times the CPU of one, and three took 3.6 times (doc/failures.md). The nine decks, the .noise run and the block and kickback decks run at once instead, DIVSAR_PROCESSES at a time, and the decks at -127 and +127 start when the deck of the same sign at 32 has ended.

Comparators 0 to 3 go on to a second code after a 2.2 ns longer reset phase, in which their trim lines change. Comparators 0 and 1 take codes +32 and -32, in a window that allows 0.4 to 1.9 mV per code. Comparators 2 and 3 then take +127 and -127, in a window of 0.6 to 1.2 times the slope found at 32. The model takes from every comparator its own offset at code 0, and shares among all nine the shift of the curve against code 0 at -127, -32, +32 and +127, linear in between. It therefore misses the wrong-way steps at the 63/64 carries (trim_monotonic), which the trim bench on transistors reports.

The clock has a 3.4 ns period, 1.9 ns high, and decisions are read 1.85 ns after its rising edge. The decks keep the threshold searches' tolerances (gear, reltol 1e-4). In a trial at typ, reltol 1e-3 halved the CPU time but moved the threshold at code -127 by 0.6 mV, and a 300 ps step limit moved it by 0.6 mV as well, so a curve point at the far codes carries about that much numerical uncertainty. The decision times carry more. At typ sample 2 the same decks at reltol 1e-5 read t(1 mV) = 0.820 ns and tau = 0.053 ns, against 0.783 and 0.038 ns at 1e-4, and the offsets at code 0 moved by up to 0.2 mV (doc/failures.md).

The block deck runs its parts side by side in 12 ns: one sampling switch per level, each on a DAC side whose plate starts at the common mode as after a conversion, the switches off for their capacitance, the unit capacitor, the delay cells and the VREF decoupling. The kickback has a 9 ns deck of its own.

The block runs and the equations that turn them into the model's parameters are in python/divsar/model_blocks.py, which the model bench and the levels bench share. benches/model.py runs the block runs, writes the parameter file, and runs the model three times: with every trim at code 0 and no zeroing (before calibration), from reset with the calibration logic on the -1 dBFS sine of 2047 cycles in 4096 samples for 40,000 conversions, and from reset on a DC input. DNL and INL come from the histogram of an overloading sine (1.05 of full scale, about 100 hits per mid-scale code) that follows the calibration run, because a histogram of the -1 dBFS sine cannot see the end codes. The calibration logic is rtl/divsar_cal.sv, and the bench prints the md5 of each of its files.

## Trim codes of the levels

The levels bench (benches/levels.py) runs its transistor levels with the trim codes that the model's own calibration finds at the same corner. It first runs the model's block runs for the nominal die, without mismatch, and then the model from reset with rtl/divsar_cal.sv on the -1 dBFS sine for 40,000 conversions, as the model bench does. Each comparator's code is the rounded mean of its trim over the last 5,000 conversions. The reference's counter holds after its zeroing burst, so its mean is its held code, while a bit comparator dithers by a code or so around the reference and the mean takes the middle of its dither. The bench prints each comparator's range and mean over that tail and the nine codes it uses. This cost about 105 s of CPU at typ (87 s of block runs and 18 s in Icarus), where the transistor threshold search that it replaced took a few CPU-minutes. Its calibration run in Icarus now takes about 9 s (the bench's model part alone, on a typ sample's die).

At typ the bench then runs the core model alone (model/divsar_static_tb.sv) with those nine codes held and no calibration logic, on the same 72 conversions as the transistor runs, with the reference beside the same bit in each. The model's noise is set to zero in this run, because devices are silent in an ngspice transient. Each level's line gives the model's code beside the transistors', and model_diff_lsb is the largest difference over the 64 levels. The four extra levels are printed but not counted. A model that cannot run fails the bench, so the figure is never missing or zero by default.

At typ (`signoff sim signoff/divsar.toml levels --corner typ`, block runs on the extracted comparator) the model's calibration gave code 0 to all nine comparators, with the bit comparators dithering between -1 and +1 over the tail. The transistors read all 68 levels on their codes with those trims, and the model read the same code on every level, so model_diff_lsb = 0. Because every level sits at a code centre, half an LSB from either transition, this shows agreement within half an LSB on each level and nothing finer. The bench took 43.6 CPU-minutes, 1.7 of them for the model.

## Temperature step

At typ the model bench runs one more calibration across a temperature step without reset, in the first sample of a run (the sample whose mismatch seed ends in 1). The block runs are repeated on the same die at -20 C and 110 C, with the corner's header and its .temp changed, so the mismatch seed and the draws stay the same. Every parameter that comes from a block run moves with temperature: the thresholds and trim curve, noise, decision time, switch error, DAC capacitances, delay cells, VREF dip and kickback. VDD, VREF and the VREF source resistance are held. The model converges at -20 C for 40,000 conversions, loads the 110 C parameters (the bench calls the core model's read_parameters), runs 4,096 more conversions, and then pulses ZERO_REQ for two conversions. The bench prints the converter offset in LSB from a sine fit over 4,096 conversions before the step, right after it, and after the requested burst, and each comparator's offset against the reference at each stage. The two extra sets of block runs and the 54,000-conversion run cost 148 to 171 s of CPU in the runs of the next section, which is why the step runs at the typical corner's process and supply and in one sample only. A step in all five samples would cost about 11 CPU-minutes more at every run.

| Figure | Meaning |
|---|---|
| temperature_offset_before_lsb | converter offset over the last 4,096 conversions at -20 C |
| temperature_offset_stepped_lsb | the first 4,096 conversions at 110 C, before the burst |
| temperature_offset_burst_lsb | 4,096 conversions from 8 after the burst's last zeroing conversion |
| temperature_spread_stepped_mv | largest bit comparator offset against the reference at the step |
| temperature_spread_burst_mv | the same, 8 conversions after the burst |

These figures are printed and gate nothing.

## CPU

The bench starts its simulators from threads, DIVSAR_PROCESSES at a time (any number when it is not set, as for the converter runs). The nine threshold decks, the .noise run and the block and kickback decks run together, and then the three model runs, beside the temperature step's block runs at -20 C and 110 C in the step's sample. The bench prints each kind's CPU, taken from every simulator's own rusage, and that of its own Python.

The table compares the bench at commit 8251d44 with the present one on typ and slow_cold, two samples each (`signoff sim signoff/divsar.toml model --corner typ --samples 2`, block runs on the extracted comparator). The earlier bench ran twice at each corner and the present one twice at typ and once at slow_cold, on a machine shared with other simulations, and one run of each at each corner ran side by side with one simulator each. Every parameter and figure that the bench prints was the same to the last digit in all of them.

| CPU of a sample, s | commit 8251d44 | now |
|---|---|---|
| threshold decks, .noise run, block and kickback decks | 74 to 97 | 68 to 111 |
| three model runs in Icarus | 55 to 77 | 26 to 31 |
| the bench's own Python | not printed | 1.2 to 1.8 |
| a sample without the temperature step | 133 to 174 | 95 to 143 |
| the temperature step, typ sample 1 | 163 to 169 | 148 to 171 |

The block runs are the same decks in both, so their spread is the machine's load. A model run now takes 0.75 million instructions a conversion with the calibration logic and 0.44 million in a raw run, against 1.39 and 1.44 million before (callgrind, 3,000 conversions of the die in tests/cases/model_typ_die.par). With the block runs at their mean over the fourteen samples (84 s), a sample without the step comes to about 148 s before and 114 s now, a quarter less and not half, and the nine threshold decks are about 60 % of it. A deck of several comparators costs more than their decks apart, and trapezoidal integration or a 0.4 mV bracket would take 18 % or 11 % off the decks but move the decision-time fit by more than it varied between the two typ samples (doc/failures.md). Two typ samples with two simulators at a time took 3.2 minutes of wall time against 5.4.

## Results

The figures below come from the clean-clone CI run of commit 0b18979 (`.ci/run`, the model bench at each corner with the five fixed seeds that CI draws), with the block runs on the extracted comparator and the calibration logic of rtl/divsar_cal.sv as it stands: a coarse step of 3 codes, a burst of 128 zeroing conversions, and the skips of stale zeroing and background steps (doc/blocks.md). Each cell gives the lowest and highest of the five samples. Convergence is counted from reset, preamble and zeroing included.

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| sndr_db | 47.59 to 48.15 | 48.15 to 48.38 | 46.43 to 47.91 | 47.50 to 48.19 |
| dnl_min_lsb | -0.293 to -0.221 | -0.271 to -0.121 | -0.409 to -0.184 | -0.328 to -0.193 |
| inl_max_lsb | 0.232 to 0.341 | 0.155 to 0.250 | 0.199 to 0.421 | 0.271 to 0.387 |
| convergence_conversions | 11,913 to 32,984 | 2,114 to 8,595 | 8,595 to 33,139 | 21,293 to 34,954 |
| sndr_before_db | 34.19 to 42.38 | 34.61 to 41.89 | 33.86 to 42.34 | 34.26 to 42.54 |
| dnl_before_min_lsb | -1.00 | -1.00 | -1.00 | -1.00 |
| inl_before_max_lsb | 1.69 to 5.33 | 1.81 to 4.97 | 1.57 to 5.64 | 1.70 to 5.33 |
| dc_convergence_conversions | 232 to 40,000 | 134 to 643 | 40,000 | 5,848 to 40,000 |
| converter_offset_before_lsb | -0.940 to +0.764 | -0.886 to +0.798 | -1.020 to +0.679 | -0.904 to +0.796 |
| converter_offset_after_lsb | -0.114 to +0.209 | -0.089 to +0.083 | -0.129 to +0.019 | -0.335 to +0.107 |
| reference_zeroed_mv | -0.65 to +0.38 | -0.39 to +0.82 | -0.08 to +1.16 | -0.32 to +2.25 |
| noise_mv | 0.623 to 0.637 | 0.493 to 0.504 | 0.771 to 0.780 | 0.574 to 0.585 |
| decision_1mv_ns | 0.783 to 0.795 | 1.273 to 1.296 | 1.167 to 1.178 | 0.558 to 0.566 |
| dac_gain | 0.9976 | 0.9985 | 0.9985 | 0.9965 |
| CPU a sample, s | 378 to 407 with the temperature step | 154 to 186 | 154 to 168 | 154 to 200 |

SNDR, DNL and INL meet their rows at every corner, and the stretch SNDR of 47 dB misses in one slow_hot sample (46.43 dB). The convergence meets its 20,000 conversions in every sample at slow_cold and misses in 4 of 5 at typ, 4 at slow_hot and all 5 at fast_cold, where the trim steps 1.2 to 1.4 mV a code near code 0 against 0.73 mV at slow_cold (design review cases 34 and 47, doc/failures.md). A DC convergence of 40,000 is the length of the run: some comparator was still moving at its end, which is printed and not bounded. The reference's zeroed threshold now lies within 1.2 mV of zero in every sample but one at fast_cold (2.25 mV), where the burst used to end anywhere in a four-code cycle.

At typ the temperature step read the following over the same five samples, in the CI run, which ran it in every sample before it was cut to the first. Every sample had converged at -20 C, after 6,207 to 19,901 conversions.

| Figure | typ, five samples |
|---|---|
| temperature_offset_before_lsb | -0.322 to +0.164 |
| temperature_offset_stepped_lsb | -0.691 to +0.176 |
| temperature_offset_burst_lsb | -0.301 to +0.086 |
| temperature_spread_stepped_mv | 2.69 to 9.52 |
| temperature_spread_burst_mv | 1.15 to 3.10 |

The bit comparators moved by up to 9.5 mV against the reference across the step, because each raw offset drifts on its own and mV per code grows with temperature. ZERO_REQ came 4,096 conversions after the step, and the background loop had pulled the bits back toward the reference by then. After the requested burst the converter offset lay within -0.30 to +0.09 LSB and no bit comparator sat more than 3.1 mV from the reference. Repeated bursts are not run.
