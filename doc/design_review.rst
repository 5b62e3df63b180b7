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
     - ``zeroing`` run at typ (rows zeroing_single_crossing, zeroing_reference_decides). Model printout of the converter offset open.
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
     - Open: flow power at 40 MHz.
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
     - Open: logic and the model's temperature-step case.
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
     - ``trimwalk`` at typ (row trimwalk_wrong_moves). Each comparator in turn sees a residue placed between the thresholds of two codes from the comparator's own search, and the reference beside it reads the other way. Every line tied low, a reversed magnitude or whole bus, an inverted sign and a bus swapped with another comparator's change at least one reading. A line tied high is caught only where the plan happens to cover it.
   * - 19
     - The zeroing rows counted crossings only, so an inverted TRIMR sign line or a reversed TRIMR bus would still cross once and the loop would run to the end of the code.
     - serious
     - The reference must read OUTP below the crossing and OUTN from it on, and the crossing must lie within one code of the first code above zero in the comparator's own search at that corner. Both runs put the crossing between the same two codes unless one of them sits within a fraction of a step of zero, where the plates' source impedance and the kickback onto them can tip it, so one code is allowed. Two would let a wrong weight on the lowest trim line pass.
     - ``zeroing`` at typ and slow_cold (rows zeroing_wrong_side, zeroing_crossing_code).
   * - 20
     - The reference's clock lagged its bit's clock by 104 to 211 ps at slow_cold against +/-30 ps, because the reference's trigger carried nine pass-gate junctions, a bleeder and an and2 while each bit's trigger carried one pass gate.
     - moderate
     - Every comparator clock, the reference's included, passes one a22oi and one nand4 input into the same wire. A bit's trigger drives the same pins as in the reference's gates, and the unused pins of a bit's gates sit where the reference's unselected slots sit.
     - ``levels`` at every corner measures clkr against the selected clk<k> in every conversion (row reference_skew).
