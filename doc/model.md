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

A decision that has not finished when CLK rises leaves its bit and every later bit at 0, and DONE (or REFDONE) low. The model runs in Icarus (`iverilog -g2012`), because the calibration logic's reset test runs there too and the model's delays are real numbers in nanoseconds. A conversion costs about 0.5 ms of CPU, so the three runs of a sample (about 170,000 conversions) take about a minute and a half.

benches/model.py runs the block runs, writes the parameter file, and runs the model three times: with every trim at code 0 and no zeroing (before calibration), from reset with the calibration logic on the -1 dBFS sine of 2047 cycles in 4096 samples for 40,000 conversions, and from reset on a DC input. DNL and INL come from the histogram of an overloading sine (1.05 of full scale, about 100 hits per mid-scale code) that follows the calibration run, because a histogram of the -1 dBFS sine cannot see the end codes. The calibration logic is rtl/divsar_cal.sv where it exists, else model/divsar_cal_standin.sv, a small stand-in with the same ports.
