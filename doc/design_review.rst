Design review
=============

The plan was reviewed twice by reading it against the specification, before any circuit existed. Each finding below names the case that fails, its severity, what was changed, and the run that shows the change works. Findings whose parts are not built yet are marked open and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 6-bit trim of about +/-45 mV leaves a comparator 48 mV from the reference pinned, and with about 17 mV rms of bit-to-reference spread roughly half of the 5-sample model runs hold one such comparator.
     - serious
     - 7-bit sign-and-magnitude trim, counters saturating at +/-63, at least +/-70 mV at the least sensitive corner, coarse steps of 4 codes until the first reversal.
     - ``trim`` bench at every corner (rows trim_range, trim_step, trim_monotonic); ``offsets`` bench, 30 samples. The trim still falls short at slow_cold and slow_hot, and its step and monotonicity miss, which signoff/pending lists. Model rows open.
   * - 2
     - mV per trim code follows I_D/g_m, which moves by about 1.5x between the cold and hot corners, so one range and one step cannot both hold at every corner.
     - serious
     - Range set at the least sensitive corner, step at the most sensitive one.
     - ``trim`` bench at slow_cold and slow_hot, with the others.
   * - 3
     - The static budget of the 64 levels added up to 0.6 LSB, and the end levels would read 255 and 1 with nothing fitted.
     - serious
     - Budget of 0.4 LSB at codes 2 and 254, dummy plus parasitic within +/-0.1 Cu of one unit, 2 ohm VREF source, at least 200 pF of decoupling, reference loaded like a bit comparator. The measured parasitic alone is about one unit, so the dummy was dropped.
     - ``levels`` at every corner with every level's error printed; ``dac`` prints gain, termination and VREF dip with the real switches and comparators on the plates (rows dac_termination, dac_vref_dip, vref_decoupling). Termination misses by 0.006 Cu at the slow corners, listed in signoff/pending.
   * - 4
     - The reference's own offset (about 13 mV rms) becomes the converter's offset, so a full-scale sine clips and the end codes are lost.
     - serious
     - The reference has its own counter, zeroed after reset with the top plates shorted by the zero switch. The model's sine is at -1 dBFS.
     - ``zeroing`` run at typ (rows zeroing_single_crossing, zeroing_reference_decides). ``model`` prints the converter offset before and after calibration in every sample, and at typ before and after a -20 to 110 C step and after the requested burst (doc/model.md). The burst ends anywhere in a four-code cycle of the reference's counter (doc/failures.md), listed in signoff/pending.
   * - 5
     - A power-of-two selection schedule locks onto a coherent test sine, and one comparator stays 4.5 mV off for 30,000 conversions.
     - serious
     - LFSR-scrambled schedule with the same shares, convergence judged by a band of +/-2 steps.
     - Open: model convergence rows and the logic bench's schedule case.
   * - 6
     - A core of 1,000 to 1,500 PSP devices costs 26 to 40 CPU-minutes for 70 conversions, at or past the 30-minute limit of one run.
     - serious
     - 64 levels run as four parallel runs of 16 after two warm-ups. The core came to 1,371 PSP devices, mostly the nine 75-device comparators, but a run of 19 conversions still costs only 224 s of CPU (0.47 s per ns).
     - Time of one levels run and of the whole CI run, recorded in the README.
   * - 7
     - A 120 ohm switch and 50 ohm source into 6.4 pF leave 0.2 to 0.8 LSB of a full-scale step after 6.25 ns of track at the slow corners.
     - moderate
     - Switch at most 65 ohm at slow_cold over 0.2 to 1.0 V, its junction counted in the top-plate parasitic.
     - ``switch`` bench at every corner (rows switch_ron, switch_settling).
   * - 8
     - 72 or more flip-flops clocked at 40 MHz cost 75 to 104 uW against 30 uW in the power table.
     - moderate
     - Only the selected counter is clocked, logic budget 60 uW from the routed netlist.
     - Open: the routed logic draws 216 uW at 40 MHz (``flow``, activity of the core model in normal operation).
   * - 9
     - A gate at VIN + VDD sits 2.2 V above the grounded bulk, so no LV device staying within 1.45 V on every terminal pair is impossible.
     - moderate
     - Budget restated as Vgs, Vgd and Vds within +/-1.45 V at every instant, gate-discharge device cascoded.
     - ``switch`` bench, largest terminal voltage with 1.05 V input at every corner (row switch_stress).
   * - 10
     - In a zeroing conversion comparator 7 still fires and steps the DAC by 0.4 V, and the few kilohms of the zero switch leave about 27 mV on the plates, which trims the reference about 4 LSB away from zero.
     - serious
     - While ZERO is high the MSB trigger is held low, so no bit comparator fires and the DAC stays in reset, and the reference is clocked from the convert phase through its own select gate.
     - ``zeroing`` run at typ (row zeroing_bit_chain_idle).
   * - 11
     - Nothing checks the reference's inputs or the trim buses of the core, and an LFSR schedule fires the reference beside comparator 0 only once in 128 conversions.
     - serious
     - The levels runs rotate REFSEL through all eight bits and count every conversion where the reference did not decide or read otherwise than its bit.
     - ``levels`` (row levels_reference_agrees). A short run with unequal offsets and their trim codes is open.
   * - 12
     - All 64 levels end in binary 10, so a dead or late LSB comparator reads 0 where 0 is expected and passes.
     - serious
     - DONE is read in every conversion, and each levels run adds one level at code 3, 97, 128 or 191, so both values of D0 and D1 are expected and their errors count.
     - ``levels`` (rows levels_all_decided, levels_lsb_both_values, and the code error).
   * - 13
     - The reference trimmed after a cold reset is off by about 10 mV at 110 C, because mV per code grows with temperature, and every bit comparator follows it.
     - serious
     - Short zeroing bursts repeated at long intervals, bit trims kept.
     - ``model`` at typ: -20 C parameters until converged, 110 C parameters without reset, then ZERO_REQ, with the converter offset and each comparator's offset against the reference printed at each stage. Repeated bursts are open.
   * - 14
     - A decision bench at trim code 0 passes while a comparator trimmed near code 63 carries about 70 % more capacitance on one integration node and decides late.
     - moderate
     - The decision bench runs codes -63, 0 and +63, each 1 mV above and below that code's threshold, and the slowest counts.
     - ``decision`` at every corner (row decision_time).
   * - 15
     - With CAL_EN low at reset the 512 zeroing conversions do not move the reference's counter, which then holds its reset value.
     - moderate
     - Zeroing steps run whatever CAL_EN is, and CAL_EN gates the background steps only.
     - Open: logic bench case with CAL_EN low at reset.
   * - 16
     - With REFSEL7 high while ZERO is high (a reset value would do it), trig7 was held low while the select gates of bit 7 and of zeroing both drove the reference's trigger. The low side won, clkr never rose, every zeroing conversion was skipped and the reference kept its raw offset. The zeroing bench forced REFSEL low whenever ZERO was high, so it never saw this.
     - serious
     - Every REFSEL line is gated by ZERO low inside the core. The reference's slot 7 is clocked by its own copy of the MSB trigger, which fires in every conversion, and is selected by REFSEL7 or ZERO, so a zeroing conversion clocks the reference whatever REFSEL holds.
     - ``zeroing`` at typ and slow_cold with REFSEL7 held high through ZERO (rows zeroing_reference_decides, zeroing_bit_chain_idle).
   * - 17
     - Zeroing from power-up with ZERO high from the first conversion never closes the sampling switches, so the plates sit near 0.40 V. The trim's mV per code there is less than half that at 0.6 V, so the reference is zeroed to the wrong code, and at slow_cold it does not decide in time.
     - serious
     - The logic runs ordinary conversions with VALID low before every zeroing burst, so the plates hold the input's common mode.
     - ``zeroing`` starts from the supply ramp with three ordinary conversions of a zero input and then 16 zeroing conversions, at typ and slow_cold.
   * - 18
     - Every core run gave all nine comparators one common trim code, so the upper trim lines stayed low in every transistor run. A reversed bus, two swapped buses or lines tied low passed levels, sine and zeroing at every corner.
     - serious
     - A short core run walks codes through each comparator's trim bus.
     - ``trimwalk`` at typ (row trimwalk_wrong_moves). Each comparator in turn sees a residue placed between the thresholds of two codes from the comparator's own search, and the reference beside it reads the other way. The residue in the core sits off the bench's ideal one by up to about 2 mV on the long-swing paths, so the bench reads that shift on the paths of comparators 4 and 6 first and moves every input by it. Every line tied low, a reversed magnitude or whole bus, an inverted sign and a bus swapped with another comparator's change at least one reading. A line tied high is caught only where the plan happens to cover it.
   * - 19
     - The zeroing rows counted crossings only, so an inverted TRIMR sign line or a reversed TRIMR bus would still cross once and the loop would run to the end of the code.
     - serious
     - The reference must read OUTP below the crossing and OUTN from it on, and the crossing must lie within one code of the first code above zero in the comparator's own search at that corner. Both runs put the crossing between the same two codes unless one of them sits within a fraction of a step of zero, where the plates' source impedance and the kickback onto them can tip it, so one code is allowed. Two would let a wrong weight on the lowest trim line pass.
     - ``zeroing`` at typ and slow_cold (rows zeroing_wrong_side, zeroing_crossing_code).
   * - 20
     - The reference's clock lagged its bit's clock by 104 to 211 ps at slow_cold against +/-30 ps, because the reference's trigger carried nine pass-gate junctions, a bleeder and an and2 while each bit's trigger carried one pass gate.
     - moderate
     - Every comparator clock, the reference's included, passes one a22oi and one nand4 input into the same wire. A bit's trigger drives the same pins as in the reference's gates, and the unused pins of a bit's gates sit where the reference's unselected slots sit.
     - ``levels`` at every corner measures clkr against the selected clk<k> in every judged conversion (row reference_skew). The first conversion from the supply ramp does not finish at slow_cold, so it is left out with the other warm-up conversion, as its code is.
   * - 21
     - No leaf schematic carried wire loads. With 2 fF on each integration node, 1 fF on each latch node and 5 fF on each output, the first comparator decided in 1.36 ns at slow_cold against the locked 1.3 ns and its trim reached only +/-49 mV.
     - serious
     - The comparator was rebalanced with the loads in its schematic (9.6 um tail, seven-bit trim of long varactor fingers, new output stage), then drawn. Its pair went from 2.4/0.3 um to 1.8/0.3 um once the DAC's gain showed its capacitance (case 32). The extracted layout replaces the estimates.
     - ``decision`` and ``noise`` at every corner on the extracted comparator, in signoff/divsar.toml and signoff/comparator.toml (row decision_time).
   * - 22
     - In a near-tie the losing output rose to 0.8 to 0.9 V because the first output inverters switched high, so its driver swung the wrong DAC half.
     - moderate
     - Each latch node drives an inverter with a low switching point, and a cross-coupled NMOS on each output pulls the other one down once the winner rises. VALID is the OR of the two outputs, so it waits for the winner.
     - ``decision`` at every corner: 10 uV and 0.1 uV either side of the code-0 threshold, against the switching point of the driver's first stage measured at the same corner (row near_tie_loser).
   * - 23
     - The DAC bench held all nine comparators in reset, so the capacitance and kickback that move while they fire never reached the termination figure.
     - moderate
     - The comparators fire in turn as in a conversion, and the plates start half an LSB below full scale so that each fired comparator sees the residue of that conversion.
     - ``dac`` at every corner (rows dac_termination, delay_margin). Termination is listed open in signoff/pending.
   * - 24
     - The switch settling figure divided one side's error by the differential LSB, so it read about half the differential error.
     - moderate
     - The rising edge's error less the falling edge's, against the differential LSB.
     - ``switch`` at every corner (row switch_settling).
   * - 25
     - A 127-code trim that reaches 70 mV at slow_cold steps about 0.55 mV there, and with a coarse start of 4 codes and a band of +/-2 steps the MSB comparator needs about 15,600 conversions on average.
     - serious
     - The coarse step (about 4.6 mV) and the band (+/-2.3 mV) are fixed in millivolts. A Python replay of the loop (python/divsar/replay.py) at the slow_cold step gave a median of 14,916 conversions against 16,076 at the old width, so seven magnitude bits were chosen.
     - Open: model_convergence at every corner with the model. See also case 28.
   * - 26
     - The power row measured the analog core alone, and the logic's 60 uW would leave 13 uW of reserve.
     - serious
     - The analog core is held at 430 uW at typ. The sine bench adds the routed logic's power in normal operation, clock tree included.
     - ``sine`` at typ (row power): 439.18 uW core and 216.00 uW logic, 655.18 uW, missed (signoff/pending).
   * - 27
     - The CI run took 94 minutes and 483 CPU-minutes under load, and the sine bench ran past its limit.
     - serious
     - Trim checked at the carries only, threshold searches with four decisions a run and a 100 ps step, on-resistances in a short deck that the planted fault reruns, command benches running one ngspice process at a time with signoff on every core, shorter decision and zeroing runs.
     - CI prints the CPU time of each configuration and a table of simulation time per bench and corner (README). The total still goes over the budget in some runs, listed in signoff/pending (ci_cpu) with its figures.

The plan as changed by the cases above (seven-bit trim, new output stage, gated REFSEL and matched clock paths, zeroing from reset, and the changed benches) was reviewed once more by reading it against the specification, with short Python replays and estimates and no simulation. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - At fast_cold the trim steps up to 1.83 mV per code near code 0, close to the +/-2.3 mV convergence band. In a replay of the loop with 0.47 mV of comparator noise, the median convergence was 23,700 conversions and 54 % of samples passed 20,000; with 1.0 mV per code the median was 8,800. The replay's own definition (window of the final mean, record length, noise) was not pinned down, since two replays at slow_cold differed by 1.8x.
     - serious
     - Open. Keep one code at or below about 1 mV at the most sensitive corner, with a unit that tracks I_D/g_m or a finer code, and pin the replay's definition before the width is fixed again.
     - Open: model_convergence at every corner with five mismatch samples, and a replay test at the fast corner's step.
   * - 29
     - The largest trim step was quoted at fast_cold, though mV per code grows with temperature. An estimate from the trim's dependence on overdrive puts the step at fast and hot near 2.4 to 2.7 mV, over the 2 mV budget.
     - serious
     - Open. The trim bench at ff_hot_low (fast, 1.08 V, 110 C) read ordinary steps up to 2.34 mV and the -64/-63 carry at -2.54 mV (doc/corners.md). A finer code is needed at the hot corners.
     - ``trim`` at ff_hot_low (make crossed).
   * - 30
     - Adding the reference counter's net change to every bit counter after a requested burst is right only for a drift common to all comparators. A change of mV per code moves each comparator by an amount proportional to its own code, whose sign is random, so in a Monte Carlo of 2,000 samples the add made the worst bit-to-reference error larger in 72 % of them.
     - serious
     - Open with the logic. Drop the add and re-arm each bit counter's coarse step after a requested burst, or use a trim whose mV per code does not drift with temperature.
     - Open: model and logic bench with the trim scale changed by 1.45x between the zeroing at reset and a requested burst.
   * - 31
     - With the logic's schedule bit 0 and bit 1 are each chosen in 1/128 of the conversions, so the levels runs would cover every bit's clock skew in only 17 % of cases.
     - moderate
     - The transistor runs set REFSEL round-robin from bit 7 to bit 0, independent of the logic's schedule, so each bit is paired nine times a corner.
     - ``levels`` at every corner (row reference_skew), REFSEL = conversion index modulo 8.
   * - 32
     - The top-plate parasitic counted fired comparators, which with the new 8 to 9 fF input would call for a negative dummy. Only the capacitance present at the sampling instant sets the span, and then the comparators are in reset (about 3 fF each).
     - moderate
     - With the 2.4/0.3 um pair the DAC bench read +0.25 Cu at typ with the schematic comparators in reset and +0.52 Cu fired, against +/-0.1 Cu, and a typ levels run read code 254 as 255. The pair is now 1.8/0.3 um. The levels decide whether the gain and kickback fit the static budget.
     - ``dac`` (row dac_termination, open) and ``levels`` at every corner (rows levels_typical, levels_corners).
   * - 33
     - Each comparator clock now passes an a22oi and a nand4, about 0.36 to 0.40 ns a bit at the slow corners with the kit's tables, which with a 1.0 ns delay cell leaves no spare before CLK rises again.
     - moderate
     - The extracted comparator decides in 1.10 ns at slow_cold, and the levels runs count every conversion whose LSB had not decided when CLK rose.
     - ``levels`` at slow_cold and slow_hot (row levels_all_decided).

The calibration logic as built (doc/blocks.md, divsar_cal) was reviewed by reading it and the plan's calibration section against the specification, with the measured trim steps, noise, convergence and power, and with a Python replay of the loop (ideal SAR, 14 mV rms raw offsets, 0.78 mV of noise, the measured steps and the compressive trim curve, the two-edge step latency, the LFSR from seed 1 and the -1 dBFS sine). The replay's median convergence at typ was 27,900 conversions against the model's 29,300. Found sound: the LFSR's period of 32,767 is coprime with the 4,096-sample record, the step directions of the bits and the reference agree, the two-edge latency matters only when one comparator is chosen twice in a row, the 63/64 wrong-way step cannot trap the loop, and saturation, a reset during a burst, CAL_EN low while the reference zeroes and a request during a burst behave as the table says. Comparators 1 and 0 are each chosen in 1/128 of the background conversions, not 1/256, which is harmless.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - The convergence figure follows the record length. The +/-2.3 mV band is under 1.5 codes at typ (1.0 to 1.6 mV a code) and at fast_cold, so the normal one- or two-code dither leaves it late in any record: the replay's median at typ was 11,800, 26,400 and 66,200 conversions for records of 20,500, 40,500 and 80,500. With a 4.0 mV band the median stayed at 6,800 to 7,000 whatever the record.
     - serious
     - Open. A band tied to the corner's largest step per code (about 2.5 codes), or convergence defined by the linearity rows holding from then on, and a figure that does not move when the record is doubled.
     - Open: the model bench with records of N and 2N conversions at every corner. Row model_convergence misses at typ, slow_hot and fast_cold (signoff/pending).
   * - 35
     - COARSE = 8 codes was sized for 0.55 mV a code, but the trim steps 1.0 to 1.8 mV a code at typ and fast_cold, so the coarse step is 8 to 14 mV against the plan's 4.6 mV. The replay's median at typ with a 4.0 mV band was 4,810 with 8 codes and 3,550 with 4.
     - moderate
     - COARSE = 3 codes (3.5 mV at typ, 2.2 mV at slow_cold, 4.2 mV at fast_cold). A replay at the three corners' steps near code 0 with 3, 4 and 8 codes gave the lowest median with 3 at every corner (doc/blocks.md, divsar_cal).
     - ``python3 -m divsar.replay`` with ``--coarse 3 4 8`` at 1.18, 0.73 and 1.40 mV, then the logic bench at 3 codes (check coarse_then_fine, a listed miss because counter 2 never takes a fine step in the normal case; doc/failures.md).
   * - 36
     - The analog core's 439 uW and the routed logic's 207 uW make 646 uW against the 500 uW row. The CODE register samples the same D on the same edge as the capture flip-flops.
     - serious
     - Logic part: no flip-flop duplicates CODE, which is itself the capture of D. The LFSR word advances four states every fourth conversion behind a two-bit phase counter, the bit counters' gates sit behind one shared gate, the reference's counter, its start register and burst_end share the sequencer's gate, and the LOCKED and captured-ZERO flip-flops are gone. The logic is counted in the power row by the ``sine`` bench, and the analog core's cut stays open.
     - ``flow`` (routed netlist, typical Liberty): 178 uW on the early activity window against 207 uW before and the 60 uW budget. ``sine`` at typ in the clean-clone CI run of 0b18979 read 630.18 uW, 439.18 uW analog core and 191.00 uW routed logic on the settled activity window, missed (row power in signoff/pending).
   * - 37
     - The add at the end of a requested burst moves every bit by the reference's change in codes, though the drift is in mV: bits at 1.6 mV a code against a reference at 1.0 move 32 mV for a 20 mV drift, and a reference far out on the compressive curve gives the wrong count of codes. The add removes only about a third of the spread on such dies, and the spread takes up to 250 us to recover.
     - serious
     - Open. Drop the add and zero every bit comparator in the burst on its own decision, since the shorted plates give every comparator the same zero residue.
     - Open: model with each comparator's mV per code scaled by 1.1, then a requested burst, and the largest threshold difference at the first background conversion.
   * - 38
     - With a DC input, which is the droop monitor's normal case, the background loop does not run, and the add moves every bit by the same codes. A 10 % change of mV per code leaves bits at codes +25 and -25 5.8 mV (0.93 LSB) apart, before and after the burst.
     - serious
     - Open. As case 37, and the datasheet gives the worst drift per degree of a bit comparator, not only the reference's.
     - Open: model with a DC input after a converged sine run, mV per code scaled by 1.1, one requested burst, DNL and INL from the thresholds.
   * - 39
     - The second background conversion after a burst compares the old bit trims with the new reference, and its step lands one edge after the add, so the move is counted twice in roughly 2 to 4 % of bursts (one code, or eight in coarse mode).
     - moderate
     - The two conversions after the burst form a settle state, whose steps are dropped, because both were evaluated with the bit trims from before the add.
     - Logic bench, disagreements forced in both settle conversions of three requested bursts (check stale_step_skipped).
   * - 40
     - A ZERO_REQ edge in the two clocks between the last zeroing conversion and the add sees background operation and starts a new preamble, so the add is lost or the last step is counted twice.
     - moderate
     - The settle state holds the pending add, and requests are taken in background operation only, so one in the settle state is ignored as one in the burst is.
     - Logic bench, ZERO_REQ rising 1 clock before to 3 clocks after the last zeroing conversion (checks add_pending_add_once and add_pending_no_double_step).
   * - 41
     - rst_n is released at every flip-flop without a synchronizer. A release inside the recovery window with skew between the LFSR's flip-flops can leave the state at zero, which then selects comparator 0 in every conversion for good.
     - serious
     - Reset asserted asynchronously and released through a two-flip-flop synchronizer that resets every other flip-flop, and an LFSR word that loads its seed when found at zero.
     - Logic bench, resets released at random phases and the LFSR word forced to zero (checks reset_release_synchronized, reset_clears_at_once, lfsr_zero_recovers); ``flow`` for the release's timing.
   * - 42
     - ZERO_REQ comes from the controller's own clock domain and has no synchronizer, and a pulse shorter than a CLK period can be missed.
     - moderate
     - Two-flip-flop synchronizer before the edge detector, and a minimum pulse of two CLK periods (doc/blocks.md).
     - Logic bench, 20 pulses of 60 ns and 20 of 5 ns at random phases (check zero_req_60ns_one_burst; 6 of the 5 ns pulses started a burst, with no bar on them).
   * - 43
     - VALID is low only in the preamble and zeroing, so a conversion whose LSB had not decided puts a partly resolved CODE out with VALID high.
     - moderate
     - VALID is the captured DONE of an ordinary conversion.
     - Logic bench, DONE forced low in one background conversion (check valid_low_without_done) and the undecided case (check valid_follows_done).
   * - 44
     - In a zeroing conversion every trimmed comparator sees a residue of 1 to 2 mV, so the bit chain is at its slowest, and the reference's step waits on DONE; with REFSEL held at comparator 0 the reference fires only after the whole chain.
     - moderate
     - Not a fault of the design as built. While ZERO is high the core keeps the bit chain idle and fires the reference from the MSB's slot whatever REFSEL holds (doc/blocks.md, Core clocking), and the logic gates a zeroing step on REFDONE alone (rtl/divsar_cal.sv), so DONE is low in every zeroing conversion and is not waited on.
     - ``zeroing`` at typ and slow_cold (rows zeroing_bit_chain_idle and zeroing_reference_decides); the model's zeroing burst.
   * - 45
     - At 0.4 mV a code at slow_cold, code 127 reaches only 34 to 36 mV by the reviewer's estimate, which does not cover a 70 mV comparator.
     - moderate
     - The trim bench measured 69.5 mV at code +127 and -127 at slow_cold (row trim_range), not 35 mV: the smallest steps near code 0 at slow_cold are 0.4 mV, but the average is 0.55 mV. The 0.5 mV shortfall is listed in signoff/pending.
     - ``trim`` at slow_cold (row trim_range).
   * - 46
     - The preamble and zeroing take 516 conversions (12.9 us) after every request, while the reference reaches zero in at most 16 coarse and 8 fine steps.
     - moderate
     - ZEROING is a parameter with a default of 128. A replay of the reference at seven steps and offsets up to 35 mV, with the stale step skipped as in the logic, left its threshold no further from zero after 128 conversions than after 512, and 64 were just enough at the smallest step (doc/blocks.md, divsar_cal).
     - ``python3 -m divsar.replay --zeroing 32 64 128 512``, then the logic bench at 128 (every case, and reference_no_stale_step).

The revised calibration logic, the levels' trims from the model, the power accounting and the model's planted fault were reviewed by reading the specification and the changed plan alone, with the reviewer's own Python replays of the loop, the zeroing burst and the LFSR. Found sound: the zeroing burst's skip of the stale step and its length of 128 conversions, the LFSR's period and shares and the decoding of its in-between states, the reset synchronizer, the ZERO_REQ synchronizer and its two-period minimum, the settle state and the add edge by edge, the skips on DONE and REFDONE, saturation, and the levels' trims from the model's own calibration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 47
     - With the ±2.3 mV band of the convergence definition the loop's median is 24,904 conversions at typ and 30,847 at fast_cold in the plan's own replay, and 39 and 43 of 50 dies pass 20,000 in the reviewer's. COARSE was chosen on a ±4.0 mV band.
     - serious
     - Open. A fine-phase filter that steps only after 8 net disagreements brought the reviewer's medians to 7,924 at 1.18 mV a code and 10,837 at 1.40 mV, with 2 of 50 dies past 20,000 at typ. A replay without the step latency put 12 % of samples at 1.18 mV a code and 26 % at 1.40 mV past 20,000 in a 40,500-conversion record with the same filter, and 84 % and 62 % in an 80,500-conversion record (doc/failures.md), so the figure still grows with the record, and the filter was not built.
     - Open: row model_convergence, five samples at every corner (signoff/pending).
   * - 48
     - A comparator chosen in two conversions in a row takes a second step decided at its old code, because the first lands two edges after its conversion. Comparator 7 follows its own selection in half of its conversions, and the late excursions of comparator 0 grew from 1.36 to 2.16 mV at typ in the reviewer's replay.
     - moderate
     - The second step is skipped (doc/blocks.md, Steps), from a register of the last step behind a gate that opens only on a step and on the edge after it.
     - ``logic``, check background_no_stale_step: 0 steps on the edge after a step of the same counter with the skip, 7 without it (normal case, 10,246 edges with the same selection twice).
   * - 49
     - A requested burst ends wherever the reference's dither stands, and the add copies that into every bit counter. Twenty repeated bursts with no drift shifted the converter by 1.30 mV rms and 4.72 mV (0.76 LSB) at worst at 1.18 mV a code in the reviewer's replay.
     - moderate
     - Open. The reference's code averaged over the burst's last conversions before the add, or the add dropped as cases 37 and 38 ask.
     - Open: a replay of repeated bursts with no drift at every step, and a logic bench check.
   * - 50
     - model_diff_lsb compares codes at code centres, so it reads 0 or at least 1 LSB. Transitions 0.45 LSB off on either side read 0, and transitions at +0.49 and +0.51 LSB read 1.
     - moderate
     - Open. A sub-LSB measure, such as each level at several offsets across ±0.5 LSB or transition levels found by bisection, at the cost of more transistor conversions at typ.
     - Open: row model_agreement reads the code difference (0 LSB at typ in a run of the levels bench).
   * - 51
     - With the logic at 178 uW the row of 500 uW holds only with the analog core at 322 uW, which the plan does not give.
     - serious
     - The sine bench prints the core's VDD and VREF power, the routed logic's power with the way it was obtained, and their sum. The row misses and stands in signoff/pending with the power by block (doc/failures.md).
     - ``sine`` at typ (row power).
   * - 52
     - The state table said a request in the preamble, zeroing and settle states is ignored, and the prose said it waits for background operation.
     - minor
     - It is dropped, and doc/blocks.md now says so. The logic bench's add_pending case shows requests 1 and 0 clocks before the end of zeroing ignored and those 1 to 3 clocks after it starting a burst.
     - ``logic`` (add_pending notes and checks).
   * - 53
     - The flow reports removal of rst_n at the synchronizer, where rst_n is asynchronous by design, and not the recovery and removal of the synchronized reset at its destinations, some of them behind clock gates.
     - minor
     - Open. rst_n into the synchronizer as a false path, and recovery and removal at every destination.
     - Open: ``flow`` at the slow and fast corners.
   * - 54
     - The add moves every bit counter by the reference's change in codes, which is exact only for a linear trim. A bit at code 80 with about 0.7 mV a code moves 3.5 mV where the reference moved 6 mV.
     - minor
     - Open, with cases 37 and 38.
     - Open.

The datasheet was read against the sources and loads of the converter benches, and one finding follows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 55
     - The datasheet named no VREF source impedance; through 10 ohm, levels near both ends read one code off at typ.
     - moderate
     - Datasheet and README name at most 2 ohm.
     - ``levels`` at typ through 10 ohm, once outside CI.
