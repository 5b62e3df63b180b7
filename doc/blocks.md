# Blocks and their ports

Every leaf cell is an xschem schematic in xschem/, netlisted by `make netlist` into build/xschem/CELL.spice. Pins are listed in subcircuit order. The core, spice/divsar_core.spice, instantiates them by these names.

## Conversion scheme

Each bit k = 7 ... 1 owns 2^(k-1) Cu per side, split into two equal halves. Half A starts at VREF and half B at ground, so the bottom plates average VREF/2 and the common mode stays put while the DAC switches. When comparator k decides 1 (TOP_P above TOP_N), the A half of the P side falls to ground and the B half of the N side rises to VREF. A decision of 0 does the mirror image. The differential step of bit k is therefore VREF · 2^(k-1) / 128, which gives 0.4 V for the MSB and one LSB (6.25 mV) for bit 1. Bit 0 drives no DAC.

| Driver | Input | Output in reset | Output after a 1 | Output after a 0 |
|---|---|---|---|---|
| P side, half A | OUTPB | VREF | 0 | VREF |
| P side, half B | OUTN | 0 | 0 | VREF |
| N side, half A | OUTNB | VREF | VREF | 0 |
| N side, half B | OUTP | 0 | VREF | 0 |

## Core clocking

Every comparator clock, the reference's included, passes exactly one sg13g2_a22oi_1 and one input of an sg13g2_nand4_1 into the same 4 fF of wire. The reference's four a22oi gates each take two bit triggers with their select lines, and its nand4 ORs the four pairs. A bit's own a22oi and nand4 see its trigger on the same pins as the reference's gates, and their unused pins are tied to the levels that the unselected slots hold, so the two paths switch alike and the reference fires within a few picoseconds of its bit.

| Select | Drives | Gated by |
|---|---|---|
| slot 7 | the reference from trig7r, a copy of the MSB trigger that fires in every conversion | REFSEL7 or ZERO |
| slots 6 ... 0 | the reference from trig6 ... trig0 | REFSEL low while ZERO is high, and conv |
| bit 7 | comparator 7 from trig7, held low while ZERO is high | |
| bits 6 ... 0 | comparators 6 ... 0 from their delay cells | conv |

While ZERO is high the bit chain stays idle and the reference fires from slot 7 whatever REFSEL holds, so the logic can leave REFSEL as it is through a zeroing burst.

## comparator

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | low resets, rising edge decides, outputs held while high |
| INP, INN | in | top plates |
| OUTP, OUTN | out | 0 in reset; OUTP rises when INP - INN is above the threshold, OUTN otherwise |
| OUTPB, OUTNB | out | complements of OUTP and OUTN (VDD in reset) |
| VALID | out | OUTP or OUTN |
| T7 | in | trim sign, 1 for a negative code |
| T6 ... T0 | in | trim magnitude, binary, MSB first |

A larger trim code raises the threshold, which is the differential input at which OUTP and OUTN change over. Codes run from -127 to +127, and python/divsar/trimcode.py is the one encoder of the bus.

The comparator is an NMOS-input StrongARM. The input pair (1.8/0.3 um) carries about 38 uA per um² of gate at slow_cold for any length between 0.2 and 0.3 um, so its area is set by the current that the decision time needs, and its input capacitance (6.7 fF fired at slow_hot, extracted) is above the 3 fF budget. Its size is a compromise: a 2.4 um pair decided faster but loaded the top plates enough to tip code 254 at typ. The tail is 9.6 um, because twice that was only 10 ps faster at slow_cold. The latch PMOS are as wide as the latch NMOS (1 um), which lifts the metastable level of XP and XN above the switching point of the output stage.

The output stage lets only the winner through. Each latch node drives an inverter with a low switching point (NMOS 1 um, PMOS 0.8 um), so its output rises only once the node falls below the metastable level, and a cross-coupled NMOS on each output pulls the other one down as soon as it rises. In a near-tie, while both latch nodes hang at the metastable level, both outputs stay low and VALID, the OR of the two outputs, waits for the winner. The decision bench checks this at code 0 with inputs 10 uV and 0.1 uV either side of the threshold. It prints the loser's highest level, the lowest level of the loser's complement and the switching point of the DAC driver's first stage, which is measured at the corner by a DC sweep of a driver of its own, and the row near_tie_loser asks that both stay clear of it.

The trim is capacitive. Each bit has a varactor per side whose gate sits on the integration node (DP or DN) and whose channel node is pulled low only while its bit is high and its side is selected, so a code adds inversion charge to one side only. Bits 2 to 5 are 1, 2, 4 and 8 fingers of 0.15/0.4 um, so their weights are multiples of one finger. Bit 6 is 15 such fingers and one of 0.15/0.2 um, because with 16 it came out heavier than bits 0 to 5 together by more than one step. Bit 1 is one 0.15/0.25 um finger and bit 0 one 0.15/0.16 um finger, because a finger's weight grows with its length less about 0.09 um. The long fingers matter because the overlap capacitance, present whether a bit is on or off, loads both integration nodes and slows every decision without adding range. In exploratory decision runs at slow_cold, 0.15/0.5 um fingers reached 98 mV where 0.15/0.25 um fingers of the same gate area reached 79 mV, at about the same decision time.

We went from six to seven magnitude bits because mV per code follows I_D/g_m of the input pair, which is about twice as large at fast_cold as at slow_cold near code 0. A 63-step trim that reaches 70 mV at slow_cold therefore steps more than 2 mV at fast_cold, while 127 steps leave room for the step row. Because the coarse step (about 4.6 mV) and the convergence band (2.3 mV) stay in millivolts, the finer code does not slow calibration: a replay of the loop at slow_cold (python/divsar/replay.py, 50 seeded samples of nine comparators, offsets of 10 mV rms up to 70 mV, 0.8 mV of comparator noise, the -1 dBFS near-Nyquist sine) converged in a median of 14,916 conversions at the new 0.60 mV step against 16,076 at the old 0.93 mV step, and some sample of a five-sample set passed 20,000 conversions in 5 of 10 sets against 8 of 10. At the fast corners one code near code 0 is close to the 2.3 mV band, which may slow convergence there (design review case 28); the model will show it.

The comparator's figures at every corner, from its extracted netlist, are in the README, and the attempts that led here, with their schematic figures, are in doc/failures.md.

## dac_driver

Pins VDD VREF VSS IN OUT, parameter `units` (half-units of 25 fF that OUT drives, 1 to 64). Non-inverting, first stage from VDD with a fixed input size, last stage from VREF.

## delay_cell

Pins VDD VREF VSS IN OUT, parameter `units` (the half-units of the bit whose settling it covers). Non-inverting. A rising IN reaches OUT after at least 1.3 times that bit's DAC settling to 0.1 LSB and at most 1.0 ns. A falling IN resets OUT within 0.5 ns.

## cdac

Pins TOP B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B VSS. One side of the array: every half-unit of 25 fF is its own cap_cmim, bit k has 2^(k-1) half-units in each of its halves A and B (64 for the MSB, one for bit 1), and the dummy, whose bottom plate is VSS, makes up one Cu together with the top-plate parasitic.

## bootstrap_switch

Pins VDD VSS TRK TRKB VIN VOUT. TRK high is track, TRKB its complement.

## zero_switch

Pins VDD VSS ZERO ZEROB A B. Transmission gate between the two top plates, on while ZERO is high.

## vref_decap

Pins VREF VSS. At least 200 pF.

## divsar_cal

The calibration logic is synthesizable SystemVerilog in rtl/divsar_cal.sv, with one trim counter a comparator (rtl/divsar_trim_counter.sv) and a latch-based clock gate (rtl/divsar_clock_gate.sv, mapped onto sg13g2_lgcp_1 in the flow).

| Parameter | Default | Function |
|---|---|---|
| BITS, TRIM_BITS | 8, 7 | converter bits and trim magnitude bits |
| COARSE | 3 codes | step of a counter until it first reverses direction |
| PREAMBLE | 4 | ordinary conversions with VALID low before every zeroing burst |
| ZEROING | 128 | zeroing conversions in a burst |
| SEED | 1 | LFSR state after reset, and the state it reloads if it is ever found at zero |

| Port | Direction | Function |
|---|---|---|
| clk | in | the converter's CLK; D, DREF, DONE and REFDONE are sampled on its rising edge |
| rst_n | in | reset, active low, asserted asynchronously and released through a two-flip-flop synchronizer |
| cal_en | in | enables the background steps of the bit counters |
| zero_req | in | a rising edge in background operation starts a zeroing burst; synchronized, high for at least two CLK periods |
| d[7:0], dref, done, refdone | in | the core's latched decisions |
| refsel[7:0] | out | one-hot, the bit comparator that the reference fires beside |
| zero | out | registered, high for a zeroing conversion |
| trim[71:0] | out | comparator k at [8k +: 8], the reference at k = 8, sign then magnitude, codes −127 ... +127 |
| code[7:0] | out | registered, D of the conversion whose track phase started one clock before |
| valid | out | registered, high for an ordinary conversion whose LSB decided; low in the preamble, in zeroing and when DONE was low |
| locked | out | high once every counter, the reference's included, has reversed direction twice since reset; decoded from the counters' own flip-flops |

The ports are those of the interface. VALID now also follows DONE, and LOCKED is decoded from the counters' reversal flip-flops instead of a register of its own, so it rises one edge earlier.

### Reset and ZERO_REQ

rst_n clears a two-flip-flop synchronizer at once, and the synchronizer's output is the asynchronous reset of every other flip-flop. So every output is known as soon as rst_n falls, and the logic leaves reset on the second CLK edge after rst_n rises, with all its flip-flops on the same edge. The flow times that release as recovery and removal against CLK.

ZERO_REQ comes from the controller's clock domain. It passes a two-flip-flop synchronizer and then the edge detector, so a request takes effect on the third CLK edge after the rising edge of ZERO_REQ. A pulse must be high for at least two CLK periods (50 ns at 40 MS/s). A shorter pulse is taken only if a CLK edge happens to sample it.

### States

| State | Conversions | ZERO | VALID | Steps | ZERO_REQ rising edge | Reset |
|---|---|---|---|---|---|---|
| preamble | PREAMBLE | low | low | none | ignored | back to the preamble, counters cleared |
| zeroing | ZEROING | high | low | reference's counter | ignored | back to the preamble, counters cleared, no add |
| settle | 2 | low | DONE | none; the add lands on the edge that ends this state | ignored | back to the preamble, counters cleared |
| background | until a request | low | DONE | the selected bit counter | preamble and burst, bit trims kept | back to the preamble, counters cleared |

Requests are ignored from the preamble to the end of the settle state because the burst in progress zeroes the reference anyway. The settle state holds the pending add: its two conversions run as ordinary conversions and advance the schedule, but they were evaluated with the bit trims from before the add, so their steps are dropped. A request that comes in these states is dropped, not held, so ZERO_REQ must still be high, or rise again, once background operation has begun. Nothing is lost by that, because the burst in progress has just zeroed the reference, and a request can then neither start a preamble before the add nor let a step be counted on top of it.

### Schedule

A 15-bit LFSR (x^15 + x^14 + 1, seed 1) advances once after every ordinary conversion and holds through the preamble and the zeroing burst. REFSEL selects comparator k = 7 − min(ctz(s), 7), so comparator 7 is chosen in half the background conversions and comparator k in about 2^(k−8) of them. The sequence is the one python/divsar/replay.py replays, and the logic bench checks that the two agree.

To save power the 15-bit word advances four states at once after every fourth ordinary conversion, and a two-bit phase counter (00, 01, 11, 10) decodes the three states in between from the word's feedback bits. Only the phase counter is clocked in every conversion. A word found at zero, which a reset release that reached its flip-flops on different edges could leave behind, loads the seed again on the next word clock.

### Steps

The decisions of a conversion are captured on the rising edge that ends it, and the step is taken on the next edge, so a trim changes two edges after the conversion that asked for it. This keeps the core's late inputs away from the clock gates. CODE is itself the capture of D, and no other flip-flop samples D. When the selected comparator and the reference disagree, the selected counter moves toward the reference: a comparator that decided 1 where the reference decided 0 sits too low, so its code rises. A counter moves by COARSE codes until it first reverses direction, and by one code from then on. Counters saturate at ±127. A background step is skipped when DONE or REFDONE was low, a zeroing step when REFDONE was low (DONE stays low in zeroing), and no bit counter steps while CAL_EN is low. When the schedule chooses the same comparator in two conversions in a row, the second was decided before the first step landed, so its step is skipped, as the zeroing burst skips the reference's (Zeroing, below). A register of the last step, behind a gate that opens only on a step and on the edge after it, holds this.

The coarse step is 3 codes, which is 3.5 mV at the 1.18 mV a code that the model's trim curve gives near code 0 at typ, 2.2 mV at slow_cold (0.73 mV a code) and 4.2 mV at fast_cold (1.40 mV a code). We replayed the loop (python/divsar/replay.py, 50 seeded samples of eight bit comparators, offsets of 10 mV rms clipped at 70 mV, 0.8 mV of comparator noise, the -1 dBFS near-Nyquist sine, 40,000 conversions, a linear trim at the step near code 0, steps landing at once, which leaves out the two-edge latency and its skips) with coarse steps of 3, 4 and 8 codes. The table gives the median convergence in conversions with a ±4.0 mV band (seed 1).

| Coarse step | typ, 1.18 mV | slow_cold, 0.73 mV | fast_cold, 1.40 mV |
|---|---|---|---|
| 3 codes | 2,179 | 2,184 | 3,908 |
| 4 codes | 3,306 | 2,178 | 10,569 |
| 8 codes | 8,036 | 8,406 | 8,300 |

With seed 2 the typ medians were 2,179, 3,908 and 7,836. With the ±2.3 mV band of the convergence row the typ and fast_cold medians (24,904 and 30,847) do not depend on the coarse step, because the one-code dither near code 0 leaves the band late in any record (design review case 34), and at slow_cold they were 6,470, 10,764 and 14,470 for 3, 4 and 8 codes. Three codes is the best at typ and fast_cold on either band and at slow_cold on the ±2.3 mV band, and within 0.3 % of four codes at slow_cold on the ±4.0 mV band, so COARSE is 3. The command was `python3 -m divsar.replay --steps-mv 1.18 0.73 1.40 --bits 7 7 7 --coarse 3 4 8 --samples 50 --conversions 40000 --band-mv 4.0` from python/.

### Zeroing

After reset the logic runs PREAMBLE ordinary conversions with VALID low and then ZEROING zeroing conversions with ZERO high. In each zeroing conversion the reference's counter steps on DREF (DREF = 1 means its threshold is too low, so its code rises), whatever CAL_EN is. REFSEL is held through the burst. The bit counters start at zero after reset. The reference's counter and the sequencer share one clock gate, which stays shut in background operation.

A rising edge on ZERO_REQ in background operation starts the same sequence with the bit trims kept. On the edge that ends the second settle conversion, the reference counter's net change over the burst is added to every bit counter, with saturation.

A step lands two edges after the conversion that asked for it, and in a burst the reference decides in every conversion, so the conversion after a stepped one was decided at the old code. Its step is skipped. Without the skip the counter passed every crossing by two codes and cycled over about four codes (−1, −2, −3, −4 and back in a model run at typ), and the burst ended wherever the cycle stood. With it the counter dithers over the codes either side of its crossing, at the cost of a walk that takes two conversions a step.

ZEROING defaults to 128. A replay of the reference alone (`python3 -m divsar.replay --steps-mv 0.4 0.55 0.73 0.86 0.96 1.18 1.40 --bits 7 7 7 7 7 7 7 --coarse 3 --zeroing 32 64 128 512 --samples 141` from python/, with the two-edge latency and the skip as in the logic, 0.8 mV of noise and 141 raw offsets spread evenly over ±35 mV) gave the worst zeroed threshold below. The steps of 0.55, 0.86 and 0.96 mV are the trim's average steps from code −127 to +127 at slow_cold, typ and fast_cold, and 0.4 mV is its smallest step near code 0 at slow_cold.

| Step | after 32 | after 64 | after 128 | after 512 |
|---|---|---|---|---|
| 0.40 mV | 17.00 mV | 1.30 mV | 1.20 mV | 1.20 mV |
| 0.55 mV | 10.25 mV | 1.65 mV | 1.25 mV | 1.55 mV |
| 0.73 mV | 2.85 mV | 1.93 mV | 1.81 mV | 1.89 mV |
| 0.86 mV | 2.06 mV | 2.10 mV | 1.68 mV | 1.66 mV |
| 0.96 mV | 2.92 mV | 1.78 mV | 2.34 mV | 2.20 mV |
| 1.18 mV | 2.56 mV | 2.16 mV | 2.82 mV | 2.16 mV |
| 1.40 mV | 2.70 mV | 2.20 mV | 3.10 mV | 2.80 mV |

Past the walk the figure is the noise's dither and does not shrink with a longer burst. At 0.4 mV a code a 35 mV offset needs about 30 coarse steps, 60 conversions with the skip, so 64 conversions leave no room for the larger reference offsets of the mismatch run (−34.3 mV in two samples at typ), and the burst is 128. The preamble and burst take 134 conversions (3.4 us) after each request, with the two settle conversions, against 516 before.

### Verification

The logic bench (benches/logic.py, `make logic`) compiles the RTL with the real-number core model (model/divsar_core_model.sv) in Icarus at the default parameters and runs twelve cases: normal operation, two comparators past the trim's reach, undecided conversions, a reset with CAL_EN low, requested bursts with a common 10 mV threshold shift, a reset in the middle of a burst, resets released at random phases, the LFSR word forced to zero, ZERO_REQ pulses of 60 ns and 5 ns at random phases, requests from one clock before to three clocks after the last zeroing conversion, disagreements forced in the settle conversions with DONE forced low once, and the reset test. Every edge of every case is compared with a clock-by-clock model (python/divsar/cal_model.py), up to the forced edge in the LFSR case, and each case has its own checks. The bench prints `failures` and `reset_unknowns`, the count of output bits that are x or z in reset and on the three edges after it.

The model reads tests/cases/logic_core.par, or tests/cases/logic_core_saturate.par in the saturation case. Both are generated by tests/cases/logic_core_parameters.py, because the model's parameter format has no comment lines. Each comparator's threshold is its raw offset plus 0.55 mV a code, linear from code −127 to +127, and the offsets are −35, 22, 8, −17, 41, −6, 28, −50 and 13 mV for comparators 0 to 7 and the reference (−90 and +90 mV for comparators 6 and 7 in the saturation case). The core makes 0.3 mV of seeded noise a decision. Without it a coherent sine gives each comparator only 4096 residues, and a counter within a code of the reference can wait thousands of conversions for a disagreement. The DAC, the sampling switch and VREF are ideal, there is no kickback, and the whole bit chain decides within 11 ns, so every conversion finishes unless a case masks DONE or REFDONE. Threshold shifts are added to the model's threshold table through a hierarchical reference, and a forced disagreement sets the DREF that the logic sees opposite to the selected comparator's decision. The model's latches are unknown until its first conversion, which falls in reset, so the bench drops the trace's edges before it.

| Check | Case |
|---|---|
| reset_release_synchronized, reset_clears_at_once | every release at a random phase starts the preamble two edges later, and reset clears every output at once |
| lfsr_zero_recovers | with the word forced to zero, comparator 0 is chosen at most four times and the seed's schedule follows |
| zero_req_60ns_one_burst | each of 20 pulses of 60 ns starts exactly one burst; how many of 20 pulses of 5 ns did is printed, with no bar |
| add_pending_add_once, add_pending_no_double_step | every requested burst adds exactly once, by the net change alone, whatever the request's timing |
| stale_step_skipped | a disagreement forced in both settle conversions leaves the bit codes moved by the add alone |
| valid_low_without_done, valid_follows_done | VALID is low for the conversion whose DONE was forced low, and follows DONE in the undecided case |

The flow bench (benches/flow.py, `make flow`) takes the logic through the stock OpenROAD flow for sg13g2_stdcell at 40 MHz with the slow and fast Liberty corners and a 5 % derate (flow/config.mk, flow/divsar_cal.sdc). It then runs the routed netlist in Icarus with the kit's cell models around the real-number core model, with the logic bench's parameters (tests/cases/logic_core.par) and its near-Nyquist sine, and flow/report.tcl reads the VCD of conversions 20,000 to 24,000 after reset with the routed parasitics at the typical Liberty corner for the power figure. The window lies in normal operation with calibration settled: in the logic bench's normal run every trim stays within a code of its final value from about conversion 20,000 on, and the counters step 5 times in the window. The steps live in python/divsar/flow.py. The sine bench needs the same routed netlist for the logic's share of the power row, so in a signoff run the flow runs once, in the run's logic_flow folder, for whichever of the two benches asks first, and the other waits for its result. The gate-level run of 24,000 conversions takes 12 s of CPU.

| Figure | Value | Bench, run |
|---|---|---|
| failed checks | 0, with 3 listed misses (locked, coarse_then_fine, cal_en_raised_calibrates) | logic, RTL around the core model |
| output bits unknown in and after reset | 0 | logic, RTL in Icarus |
| planted fault tests/faults/logic_skip_dropped.patch | caught, 2 failures (model_agreement_undecided, skip_without_refdone) | logic, RTL with the patch, in a copy |
| routing violations | 0 | flow, routed |
| worst setup slack | 1.136 ns, the worst of the slow and fast corners | flow bench and the sine bench's flow in the CI run of 0b18979, routed, 5 % derate |
| worst hold slack | 0.096 ns, the worst of the slow and fast corners | as above |
| removal of rst_n at the synchronizer | 0.18 ns (fast), 0.48 ns (slow) | flow's routed design before the skip register, OpenSTA |
| power at 40 MHz | 191 uW against the 60 uW budget, with the core model's activity of conversions 20,000 to 24,000 (178 uW on an earlier window before the skip register, 207 uW before this revision) | sine bench's flow in the CI run of 0b18979, routed netlist, typical Liberty |

The power figure misses its budget, and three checks of the logic bench stand as listed misses. doc/failures.md gives the causes and signoff/pending lists both.
