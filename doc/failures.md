# Design failures

Each entry gives what failed, its cause and the fix. Figures come from schematic runs of the named bench.

## DAC driver too slow at slow_cold

The MSB half took 1.06 ns to settle to 0.1 LSB (`dac`, slow_cold). The VREF PMOS of the last stage, 1.6 um per half-unit, slewed the half in saturation with only 0.8 V of gate drive. The fix was 3.2 um per half-unit and a taper with equal fan-out, since the small bits had been left with minimum-size middle stages.

## VREF recovery tail set the MSB settling

With 270 pF of decoupling the recharge through the 2 ohm source left about 1 mV of differential error at the end of the MSB window (`dac`). The decoupling was raised to about 490 pF, which together with the faster driver fixed it.

## DAC bench stand-in skew

A stand-in for OUTP that came one gate later than OUTPB added about 80 ps to the measured settling. The stand-ins now come out of matched complementary chains, as a latch's outputs do.

## Delay cell did not track the DAC over temperature

`delay_margin` was 1.26 at slow_hot against 1.3. The replica PMOS charges its MIM with 0.8 V of gate drive, so it is threshold-limited and gets faster when hot, while the DAC's settling tail is limited by mobility and gets slower. An NMOS replica with its gate at VDD tracks heat but trips near VDD/2, so it fired far too early at fast_cold. The cell now fires after the slower of the two: an NMOS-timed replica for hot corners and a PMOS-timed replica through a temperature-flat rppd for typical and fast ones. The worst margin is 1.358 (slow_cold, bit 3).

## Bootstrap bottom plate undershoot

At the start of track the floating bottom plate of the boost capacitor fell to -0.4 V while the top plate charged the switch gate, and the start-up device passed that onto the top switch's gate, so two devices saw 1.6 to 1.7 V at fast_cold (`switch`). A hold capacitor from the bottom plate to VSS and a wider bottom-plate switch fixed it.

## Cascode overstress at switch turn-off

The discharge device emptied the cascode node before the gate fell, so the cascode saw 1.5 to 1.7 V (`switch`, fast_cold). A coupling capacitor from the gate to the cascode node makes the two fall together. It alone lifted the cascode node to about 2 V during track, which a clamp PMOS holding that node at VDD while TRKB is low then fixed.

## Wider sampling switch slowed turn-off

Widening the switch to 36 um without scaling its discharge path slowed turn-off to 0.34 ns and brought HD3 to -63 dBc at typ. The bottom-plate, cascode and discharge devices are now scaled with the switch.

## Converter run stopped at an operating point

The first whole-converter runs began in the convert phase with both top plates floating, and ngspice found no operating point. Starting in track helped at typ, but at slow_cold two of the four levels runs still failed at the operating point, because the boost capacitors of the sampling switches float in any static state. The runs now start from rest (`uic`) with the supplies ramped over 1 ns, and the two warm-up conversions cover the ramp.

## Levels run stopped with "timestep too small"

One of the four typ levels runs stopped at 432 ns, in the conversion of code 254, with ngspice reporting trouble at the internal VDD node. It failed at the same instant on a second try, so it is not random. A short deck with the same codes ran through, so it depends on the run's history. The converter runs now retry once with gear integration, which took that run to its end with every code right, and the core got 12 pF of VDD decoupling.

## NMOS switch in front of the trim varactor

The first trim put an NMOS switch between the integration node and each trim capacitor. It passes only VDD - Vth, so the capacitor joined late in integration, and the trim was weak and not monotonic at slow_cold (`trim`). The varactor's gate now sits on the integration node and its channel node is switched instead.

## Floating trim channel nodes

With Tj low, a varactor's channel node floated and leaked to its select line, which inverted the P-side varactors and gave 11.6 mV of offset at code +0 at slow_hot. Later, with the node held only by an NMOS passing a high level, each decision pumped it and a code-32 threshold moved by more than 0.5 mV over a few cycles. Every bit now has a pull-up PMOS per side, gated by the side's sign.

## Noise at the wrong operating point

`.noise` at the free balanced operating point found the input pair in triode, with a gain of only 0.03 to 0.2 to the integration nodes, so the estimate read 2 to 11 mV. The noise bench now holds the latch nodes at VDD for that operating point, which is where integration starts.

## Comparator too slow at slow_cold

With a 2/0.13 um input pair the decision took 1.49 ns at slow_cold against the 1.3 ns row (`decision`). At 0.55 V of gate drive, ss and -20 C, the pair carried only 2.4 uA/um. The kit's NMOS at 0.3 um length has a much lower threshold and carries 11.3 uA/um there, so the pair is now 1/0.3 um with an 8 um tail, and the decision takes 1.20 ns.

## Trim deck timed out

A trim deck with one transient per decision took longer than signoff's 30 minutes at typ. The trim bench is now a command on the shared multi-cycle search, with eight identical comparators sharing the codes in one deck, in about 9 minutes a corner.

## Sign-dependent trim offset

Code 0 sat 1.7 to 4.5 mV below code -1 at every corner (`trim`), which broke monotonicity, and the zeroing run at typ saw the reference's decision change three times between trim codes -8 and +8. Removing the sign-gated pull-ups made +0 and -0 equal, so they were the cause. At code 0 the inactive side's channel nodes had two pull-ups and the active side's one, so the inactive side's varactors were held harder and looked heavier. The sign-gated pull-ups are now 1 um long, and the inactive side's select line is tied to VDD, so a selected bit there is still held by its switch. The step at the change of sign is now under 0.1 mV at slow_cold, and the zeroing run crosses once.

## Heavy upper trim bits

The 7/8, 15/16 and 31/32 carries stepped 2.0, 2.8 and 5.3 mV at slow_cold, because the minimum-width varactors give less than their share. The upper three bits are now 3.5, 5 and 7 % narrower than binary, which brought the largest step to 3.95 mV at slow_cold and 4.06 mV at fast_cold. The remaining excess is still at the carries, so the weights need another pass.

## Trim range against trim step

The first cut reached 40 mV at slow_cold, the second 44 mV and the third 59 mV, against 70 mV. The trim's mV per code at fast_cold is 1.8 times that at slow_cold, more than the 1.5 the plan assumed, so a linear 63-step trim that reaches 70 mV at slow_cold steps at least 2.02 mV at fast_cold. Widening every varactor by 20 % reached the range but took the slow_cold decision to 1.26 ns against the locked 1.3 ns, so it was not kept. The trim now has seven magnitude bits.

## Short trim varactors loaded both sides

With seven bits of 0.15/0.2 um fingers the range at code 127 was 67 mV at slow_cold, and with 0.15/0.25 um fingers 79 mV, while the decision at code 127 took 1.23 to 1.28 ns there. These were exploratory runs of the decision deck with a 1.5/0.3 um pair. A short finger carries about as much overlap capacitance as inversion charge, and the overlap loads both integration nodes whatever the code. Fingers of 0.15/0.5 um with half as many fingers per bit reached 98 mV for the same gate area at a slightly shorter decision, so the trim now uses 0.15/0.4 um fingers for about 80 mV.

## Near-tie loser through a NOR latch

Cross-coupled NOR gates on the latch nodes (series PMOS 1.2 um, NMOS 0.3 or 0.6 um) let the loser reach 0.59 V at 0.1 uV from the threshold (typ), against 0.61 V for the driver's switching point. While the latch hangs, both latch nodes sag below the NOR's switching point together and both outputs rise. The series PMOS were also slow, with 1.81 ns at slow_cold behind the 1/0.3 um pair and 1.35 ns behind a 1.5/0.3 um pair. An inverter with a low switching point, cross-coupled NMOS pull-downs and latch PMOS as wide as the latch NMOS, which lifts the metastable level, brought the loser to 0.48 V at typ in the same exploratory runs, and the decision bench now checks it at every corner.

## Output stage supplied from the other latch node

An output inverter whose PMOS source sat on the other latch node rises only once the two latch nodes are a threshold apart, so the loser cannot rise at all. It drew the output's charge through the latch PMOS, and the decision took 2.2 ns at slow_cold, so it was dropped.

## Decision and noise budgets with the 2.0 um pair

With a 2.0/0.3 um pair and a 16 um tail the decision took 1.111 ns at code -127 and slow_cold (`decision`) against the 1.1 ns budget, and the noise was 0.804 mV at slow_hot (`noise`) against 0.8 mV. A 2.2 um pair left the noise at 0.800 mV. The trim's range was more than needed, but a smaller trim lowers the capacitance of the integration nodes and raises the noise, so the pair went to 2.4/0.3 um with a 19.2 um tail instead, which met both budgets (1.003 ns at slow_cold, 0.783 mV at slow_hot). Halving the tail to 9.6 um then cost only 10 ps at slow_cold and lowered the noise, because integration takes longer. The input capacitance is the cost (see the next entry).

## Trim carries too heavy

A check of the seven-bit trim at its binary carries (the shared threshold search, codes either side of every carry, schematic) found it monotonic there at slow_cold and fast_cold, with 76.4 mV of range at slow_cold, but the carries stepped up to 2.84 mV at slow_cold and 3.97 mV at fast_cold against 2 mV. Bits 0 and 1 (0.15/0.13 and 0.15/0.2 um) gave 0.17 and 0.36 of a long finger instead of 0.25 and 0.5, because a finger's weight grows with its length less about 0.09 um. At 0.15/0.16 and 0.15/0.25 um the small carries fell to 0.77 mV at slow_cold and 1.03 mV at fast_cold, and the largest step was then the 63/64 carry, 2.29 mV at slow_cold and 3.16 mV at fast_cold, so bit 6 came out heavier than its 16 fingers. The cause was not found. One of its fingers was shortened to 0.15/0.3 um, which left 1.75 mV at slow_cold, and then to 0.15/0.2 um, which left 1.05 mV at slow_cold and 1.19 mV at fast_cold. Near code 0 the step at fast_cold is about twice that at slow_cold, not 1.8 times, and the trim is compressive, so with 77 mV of range at slow_cold the steps near code 0 at fast_cold are 1.5 to 1.8 mV, which leaves little room for the range to grow.

## Input capacitance against the 3 fF budget (open after three attempts)

The fired input capacitance was 3.6 to 3.95 fF with a 1/0.3 um pair, 6.6 to 6.9 fF with 2.0/0.3 um and 7.9 to 8.7 fF with 2.4/0.3 um (`noise`, all four corners). The kit's NMOS gives about 38 uA per um² of gate at slow_cold for any length between 0.2 and 0.3 um, and less outside, so the gate area is fixed by the current that the decision needs. A pair of 3 fF would carry about 35 % of the present current. Against the 1/0.3 um pair, each comparator adds about 1.5 fF in reset and 4.6 fF fired, so the nine add about 13 fF (0.27 Cu) in reset and up to 41 fF (0.8 Cu) fired to each top plate, which the DAC's termination must absorb.

## DAC bench operating point

With the real sampling switches tracking at the start, ngspice found no operating point at one corner or another, because the boost capacitors float. The DAC bench now holds the sampling switches open, so they load the plates with their junctions only, and a minimum NMOS sets the plates to the common mode at the operating point. With the final comparator the operating point still failed at slow_hot, and 1 Gohm from every node to ground (rshunt) let ngspice find it at all four corners.

## Top-plate parasitic larger than planned

With the real switches, comparators and zero switch on the plates, the DAC bench found dummy plus parasitic 0.12 Cu above one unit at typ and 0.23 Cu above at fast_cold. The sampling switch alone brings 23 fF. The dummy was removed. With the final comparator that leaves +0.04 Cu at typ, -0.05 Cu at the slow corners and +0.15 Cu at fast_cold. The parasitic moves by about 0.2 Cu over the corners, so no fixed dummy can hold all four inside +/-0.1 Cu.

## Reference clock lost in zeroing conversions

With REFSEL7 high while ZERO was high, trig7 was held low while the select gates of bit 7 and of zeroing both drove the reference's trigger, so the low side won, the trigger peaked at 0.27 V (typ) and clkr never rose. Every zeroing conversion was skipped, and the zeroing bench did not see it because it forced REFSEL low whenever ZERO was high. The pass-gate mux is gone. Every REFSEL line is now gated by ZERO low, and the reference's slot 7 takes its own copy of the MSB trigger, selected by REFSEL7 or ZERO. The zeroing bench holds REFSEL7 high through ZERO.

## Reference clock late against its bit

The reference's clock lagged its bit's clock by 104 to 211 ps at slow_cold against +/-30 ps, because its trigger carried nine pass-gate junctions, a bleeder and an and2 while a bit's trigger carried one pass gate. Every clock now passes one a22oi and one nand4 input into the same wire, with a bit's trigger on the same pins as in the reference's gates.

The first cut of these gates left the unused A1 pin of an even bit's a22oi low. In the reference's gate that pin carries the odd partner's trigger, which has already fired, so the reference lagged the even bits by 5 to 12.9 ps at typ (`levels`) while the odd bits matched within 0.5 ps. With that pin tied high the reference came within 0.7 ps of bits 5, 6 and 7 at typ and slow_cold (`zeroing`, ordinary conversions).

## Extracted comparator too slow

The first layout passed DRC and LVS, but its extracted netlist decided in 2.26 ns at typ against the locked 1.3 ns (`decision`, signoff/comparator.toml), where the schematic takes 0.69 ns. Its wiring put 28 to 29 fF on DP and DN and 43 to 45 fF on XP and XN, against the 2 fF and 1 fF estimates, and the difference between the sides shifted the threshold to +17 ... +55 mV. The cause was the placement: one guard ring per device, rows 30 to 45 um wide, tracks that spanned whole rows and latch nets spread over six channels. The layout now abuts the fingers of each group on shared diffusion, keeps the latch PMOS and the output stage in the core row, puts the varactors in the row beside it, and draws the N side as the mirror image of the P side. This brought DP and DN to 4.5 fF each and XP and XN to 5.3 and 5.6 fF, and the decision to 0.98 ns at typ and 1.94 ns at slow_cold, where the schematic takes 1.17 ns. The slow_cold row was still missed, because the channel routing gave every pin its own stub and every net its own track, and XP and XN crossed the centre. The core is now drawn by hand, symmetric about the vertical axis, with DP and XP as single Metal1 straps over their diffusion, the latch crossed over with two short poly links and the varactors beside it (doc/layout.md). This brought XP and XN to 1.65 fF and DP and DN to 3.19 fF, and the decision to 0.919 ns at slow_cold and 0.581 ns at typ (worst of codes -127, 0 and +127).

## DP strap between the varactor strips

A trim array whose DP strap ran in Metal1 across the poly columns, with a strip of varactors on either side, put 5.5 fF on DP and DN, 2.6 fF of it to SP6 (extracted, signoff/comparator.toml). Metal1 lines at minimum space couple about 0.2 fF per um in the kit's extraction, and the strap ran 7 um between two strips' lines. A 0.13 um poly bar across the columns now joins them, with the strips hugging it on both sides, and the array has four columns instead of eight, which shortens the bar. DP is 3.19 fF, against 3.71 fF with a 0.2 um bar over eight columns. The rest of the 3 fF target is out of reach with 33 fingers 0.15 um wide, whose poly outside the channel costs about 45 aF each.

## Switch bench without an operating point at a crossed corner

At ss_cold_high (ss, 1.32 V, -20 C) the switch bench found no operating point, and ngspice's transient fallback stopped with "timestep too small", because the boost capacitors of the switches float in any static state. The bench now sets rshunt=1e9, as the DAC bench does, and every crossed corner ran through with gmin stepping (doc/corners.md).

## DAC bench read a comparator's kickback as settling

With the comparators fired in turn 0.2 ns before their bit's stand-in decided, delay_margin read 1.30 at typ and 0.32 at fast_cold (`dac`, schematic comparator), because the next comparator's kickback landed inside the window in which the bit above it was judged settled. Each comparator now fires just after that window closes, as it does after its delay cell in a conversion, and the margin reads 1.35 to 1.52 at typ, slow_cold and fast_cold with the extracted comparator.

## Trim thresholds moved when an instance's sign changed between cycles

The first trim run on the extracted comparator at slow_cold read nine wrong-way steps and steps of up to 15.6 mV (`trim`), where the schematic read none at fast_cold. Each of its eight instances took five codes of both signs in turn, so its sign lines switched between cycles. An instance now takes codes of one sign only, as in the converter, where a trim code holds still for many conversions.

## Levels run rerun with gear read one code high

One of the four typ levels runs stopped with "timestep too small" at 35 ns ("trouble with node vdd") and was rerun with gear integration. That run read 12 of its 17 levels (codes 191 to 246) one code high, while the other three runs read every level right, so levels_typical missed (`levels`, typ, extracted comparator). Whether gear or those levels caused it was not settled in the time available. Converter runs now retry first with a trapezoidal step of 50 ps and take gear last.

## Converter runs three times slower than planned

A levels run of 19 conversions took 224 s of CPU with the first circuit. With the seven-bit comparator it took about 300 s for 8 conversions (schematic comparator, typ), and with the extracted comparator 1,100 s for 19 conversions. In a run of the same 8 conversions the first circuit's comparator took 293 s and the new one 318 s, so the comparator is not the main cause, and neither KLU (8 % faster), a 0.25 ns step (13 %), one capacitor per DAC half instead of one per half-unit (no change) nor a reltol of 3e-3 (22 %) bought much. Gear integration was 1.5 times slower than trapezoidal. The cause was not found in the time available, and the CPU total of CI is over its budget (signoff/pending).

Part of the cause was the extraction. Magic writes every finger as a transistor of its own, so the extracted comparator held 154 PSP instances against the schematic's 89 devices, 62 of them trim fingers, and a PSP instance costs the same in each Newton iteration whatever its size. The benches now simulate the extracted netlist with parallel fingers merged (doc/layout.md). A four-conversion core run at typ took 147 s of CPU against 198 s and read the same codes, and the levels bench at typ read 0 LSB on all 68 levels in 43.6 CPU-minutes and 22.7 minutes of wall time with two simulations at a time, its four converter runs taking 601 to 706 s each while the machine carried about six other simulations. The whole core still holds about 1,600 PSP instances against the 1,000 planned, so the CPU total of CI stays over its budget.

## Input pair too wide for the DAC's gain

With the 2.4/0.3 um pair the extracted comparator decided in 0.94 ns at slow_cold, but each comparator put about 3 fF on each top plate in reset and 9 fF fired. The DAC bench read the termination at +0.47 Cu at typ with the comparators fired (+0.25 Cu with the schematic comparators in reset, +0.04 Cu with the first circuit's comparator), and a typ levels run read code 254 as 255 (`levels`, trapezoidal step of 50 ps). The pair is now 1.8/0.3 um, with the layout's pair fingers narrowed to 0.9 um, which gives 6.7 fF fired at slow_hot and 1.10 ns at slow_cold (extracted). A 1.4/0.3 um pair had read 1.42 ns at slow_cold on the schematic with its estimated loads, so the pair cannot shrink much further without another way to the decision time.

## Converter benches past their run limit

With the extracted comparators the trim walk at typ did not finish within its 30-minute limit while other simulations shared the machine (`trimwalk`, typ), and a levels corner, the sine and the zeroing run come close to theirs. Their limits in signoff/divsar.toml are now 100 minutes for levels, 75 for the sine, 60 for zeroing and 90 for the trim walk. The trim walk has not been seen to finish on the present design.

## Reference skew read across two conversions

The clean-clone CI run read reference_skew at -2079 ps at slow_cold (`levels`). The first conversion starts with the supply ramp and does not finish at slow_cold (DONE low), so the measure found the bit's clock rising in the next conversion and the reference's clock in this one. A 4-conversion core run at slow_cold showed the same -1.81 ns on the first conversion and +0.5 to +0.6 ps on the other three. The skew is now measured on the conversions that the levels rows judge, after the warm-up, as the codes are.

## Converter tolerances

A 3-conversion core run at typ (extracted comparators) took 138 s of CPU with ngspice's default tolerances, 118 s with abstol=1e-9, vntol=1e-5 and KLU, and 102 s with chgtol=1e-13 as well, all three reading the same codes. The trim bench at typ with chgtol=1e-13 in the threshold searches took half the CPU, but its thresholds moved by up to 0.56 mV at small codes and 1.9 mV at code +127 against the default, where two searches with the default agree within 0.14 mV. chgtol stays at its default in both, and only the current and voltage tolerances and KLU changed. With those the trim bench at typ read the same thresholds as before at 26 of its 29 codes and 0.19 mV (one step of its search) apart at the other three, in 523 s of CPU against 738 s, but a threshold search of the trim walk then stopped with "timestep too small" at 10 ns, so the threshold searches keep their gear integration at reltol=1e-4 with ngspice's other defaults, and only the converter decks took the new tolerances. A levels run with chgtol=1e-13 as well read 0 LSB on all 68 levels at typ in 37 CPU-minutes, and one with the tolerances kept read 0 LSB on all 68 at slow_cold in 53 CPU-minutes. A maximum step of 0.2 ns instead of 0.1 ns read 5 and 6 LSB low, so the step stays at 0.1 ns.

## Delay margin at the crossed corners

The DAC bench at the crossed corners read the delay margin at 1.20 at ff_hot_low, 1.26 at fs_hot and 1.29 at fs_cold, below the 1.3 of the budget, where every locked corner held it (doc/corners.md). The delay cell's PMOS-timed path is mostly rppd and MIM, so it grows by 2 % at the fs corners where the drivers' slow PMOS stretches the settling by 17 %, and it shortens with bcs passives at ff_hot_low where the hot drivers at 1.08 V settle nearly as slowly as at typ. A 20 % larger MIM in the NMOS-timed path raised ff_hot_low only to 1.28 and cost 75 ps at slow_hot, and slow_cold already uses 0.952 of its 1 ns, so we looked for a delay path that follows the drivers.

The NMOS-timed path now has a 0.48/0.52 um NMOS in place of 0.3/0.13 um. A long channel is limited by mobility, so its current falls with heat more than a short one's, as the drivers' settling tail does. Divided by the DAC's settling, bit 7 of the old path read 17 % less at ff_hot_low than at slow_cold, and the new one reads 10 % more (scratch deck of the seven cells with the dac bench's stand-ins, loads and supplies, divided by the settling of the dac runs with the old cell, not kept). This path now sets the delay at the hot corners, and the rppd path still sets it at the cold ones. The rppd path's MIM is now 2.6 + 1.15 n + 0.6 n^2 - 0.06 n^3 fF (n = log2 of the bit's units), 12 to 24 % more than before for bits 1 to 6, where fs_cold was short, and about the same for bit 7, which already takes 0.95 ns at slow_cold. The dac bench then reads (schematic DAC and delay cells, extracted comparators, one run each):

| Corner | Delay margin, old cell | Delay margin | Delay cell time (ns) | Delay cell reset (ns) |
|---|---|---|---|---|
| typ | 1.389 | 1.449 | 0.604 | 0.255 |
| slow_cold | 1.347 | 1.399 | 0.950 | 0.418 |
| slow_hot | 1.378 | 1.479 | 0.912 | 0.413 |
| fast_cold | 1.513 | 1.572 | 0.470 | 0.165 |
| ff_hot_low | 1.201 | 1.378 | 0.526 | 0.254 |
| ss_cold_high | 1.396 | 1.437 | 0.899 | 0.244 |
| sf_cold | 1.401 | 1.376 | 0.655 | 0.319 |
| sf_hot | 1.322 | 1.431 | 0.671 | 0.315 |
| fs_cold | 1.294 | 1.348 | 0.672 | 0.338 |
| fs_hot | 1.262 | 1.428 | 0.697 | 0.334 |
| ss_bcs | 1.394 | 1.391 | 0.860 | 0.410 |
| ff_wcs | 1.481 | 1.520 | 0.542 | 0.167 |

The lowest margin is now fs_cold's bit 6, because the rppd path, divided by the settling, still reads 5 to 11 % less at fs_cold than at slow_cold (scratch deck). The seven delays at slow_cold add up to 5.16 ns against 5.01 ns before. In a 4-conversion core run at typ (scratch copy of spice/divsar_core.spice with the delay cells on their own VDD and VREF branches, extracted comparators, not kept), read over conversions 2 and 3, the delay cells drew 24.2 uW from VDD against 23.3 uW with the old cell, and 9.6 uW from VREF against 9.1 uW. Both runs read the same codes. The same core run at slow_cold read the same codes with DONE high in conversions 2 to 4, and its bit loop, from comparator 7's clock to comparator 0's VALID, took 15.31 to 15.55 ns against 15.14 to 15.51 ns with the old cell, within the 18.75 ns after track.

A replica PMOS that carries more of the charging resistance, as the drivers' output PMOS does, tracked worse in the scratch deck. With 0.8 um and half the rppd, or 0.5 um and a quarter of it, the PMOS-timed delay at fs_cold fell by another 1 to 3 % against slow_cold, because both corners have the slow PMOS while the DAC at slow_cold is slowed by its slow NMOS and wcs capacitors as well. A threshold inverter skewed low (0.3/2 um) gained about 1 % at fs_cold and took the reset at slow_cold to 0.51 ns. A 25 % larger MIM in the old NMOS-timed path read 1.29 at ff_hot_low and 1.016 ns at slow_cold. None of these was kept.

## Trim walk read three comparators on the wrong side

The clean-clone CI run counted 3 wrong decisions in the trim walk at typ (`trimwalk`). They were comparators 6, 5 and 4 at code +1, each with its residue half a step (0.56 mV) below that code's threshold and each reading 1, while comparators 7, 2 and 1 read the same test right. In the core a comparator's residue sits off the bench's ideal one by an amount that grows with the DAC's swing on its path: a core run on comparator 6's path put its change-over 1.86 mV below the bench's input, and on comparator 4's path 0.71 mV below. The bench now reads both shifts on a coarse and then a fine grid of inputs, beside its threshold searches, and moves every test's input by the shift interpolated in its path's swing. The guard below the next comparator's decision went from 2.5 to 3 mV, because the small codes step more than the average step that sets the reach, and one test had come within 0.98 mV of comparator 2's decision. The rerun at typ read all 44 tests right.

## Model convergence past 20,000 conversions at typ

`model_convergence` read 29,410 and 29,195 conversions (model, typ, two samples, block runs on the extracted comparator, calibration logic from rtl/divsar_cal.sv). Every comparator reached its final code within about 6,000 conversions, but the bit trims keep moving by one or two codes afterwards, driven by the comparators' noise near the reference's threshold. The model's trim curve steps 1.18 mV a code between codes 0 and 32 at typ, so a two-code excursion (2.4 mV) leaves the 2.3 mV band, and the last such excursion sets the figure. The fix is not chosen yet. A finer trim near code 0 or a counter that steps only after two disagreements in a row would keep the excursions inside the band.

With five samples at every corner the figure met 20,000 conversions in every sample at slow_cold (18,499 at worst) and missed in two of five at typ, slow_hot and fast_cold (33,564, 33,311 and 34,486 at worst), which follows the step near code 0: 0.73 mV at slow_cold against 1.2 to 1.4 mV at the others (doc/model.md). The design review of the logic (case 34) then showed with a replay of the loop that the figure grows with the record itself, 11,800, 26,400 and 66,200 conversions at typ for records of 20,500, 40,500 and 80,500, while a 4.0 mV band gives 6,800 to 7,000 for all three. A quick replay with a fine-phase counter that steps only after K net disagreements, at 1.18 mV a code, 40 samples and a 40,000-conversion record, put 35 % of the samples past 20,000 with K = 1, 22 % with K = 2 and 15 % with K = 4, because the rarely chosen comparators then take several times longer to walk their last codes. Neither the band, the coarse step (case 35) nor such a counter has been changed in the design or the model yet.

A replay with a fine-phase filter, in which a counter steps only after K net disagreements in one direction, was run with a coarse step of 4 codes, 40 samples and records of 20,500, 40,500 and 80,500 conversions (the loop of python/divsar/replay.py with the filter added in a scratch script, not kept). At 1.4 mV a code, the step near code 0 at typ and fast_cold, the share of samples past 20,000 conversions in the longest record was 100 % with K = 1, 100 % with K = 2 and 70 % with K = 4, and at 0.73 mV a code (slow_cold) 40 %, 15 % and 8 %. The filter narrows the dither but does not stop the figure from growing with the record, because the ±2.3 mV band is 1.6 codes at 1.4 mV a code, so no filter was put into the logic. A band of 2 or 3 codes did not stop the growth either (82 % and 5 % of samples past 20,000 in the longest record at 1.4 mV a code). The row stays pending (design review case 34).

The replay was repeated with the present coarse step of 3 codes and the filter in the fine phase only, with the reversing step still a coarse one as the logic takes it (scratch script on python/divsar/replay.py, not kept). With K = 2 at 1.4 mV a code, 25 % of 40 samples were past 20,000 conversions in a 40,000-conversion record and 55 % of 20 samples in an 80,000-conversion one. At 1.18 mV a code 15 % of 40 samples were past 20,000, and at 0.73 mV none. Without the filter (K = 1) 80 % of 20 samples were past 20,000 at 1.4 mV a code. After the first 5,000 conversions a counter still visits three or four codes, and the last visit to the code two steps from its mean sets the figure. The filter halves that but does not stop the growth with the record, so it was not put into the logic.

## Calibration logic over its power budget

The routed divsar_cal draws 207 uW at 40 MHz (`flow`, routed netlist, typical Liberty with the routed parasitics, activity from a gate-level run of conversions 1000 to 5000 after reset) against the 60 uW budget. The first route drew 363 uW, because the clock tree was built from buf_8 and buf_16 cells and every idle counter's adder followed CODE. Small clock buffers and an operand held at zero in idle counters brought it to 207 uW. What is left is mostly flip-flops that the design clocks in every conversion: the 15-bit LFSR takes 49 uW and the CODE register 37 uW, because a kit flip-flop draws about 2.1 uW at 40 MHz with its data still and up to 5 uW with its data toggling. The clock tree takes 61 uW, the capture flip-flops 17 uW and the gates 33 uW. The 60 uW cannot hold with a 15-bit LFSR and an 8-bit CODE register clocked at 40 MHz on these cells. The fix is open. It could be an LFSR that advances four states every fourth conversion and decodes the three states in between, fewer capture flip-flops, and a clock tree that the flow builds for the few sinks that are clocked in every conversion.

The activity now comes from the real-number core model in normal operation, conversions 20,000 to 24,000 with calibration settled, in place of the stand-in's conversions 1000 to 5000. The same routed netlist then draws 216 uW (`flow`): flip-flops 107, clock tree 69 and gates 39 uW. On that netlist the stand-in's window reads 207 uW and the core model's conversions 1000 to 5000 read 210 uW, so the window adds 6 uW and the core 3 uW. In the settled window the D and CODE bits change 30,759 times in 4,000 conversions against 28,081 in the early one, while the counters step 5 times against 38, so the rise is in the data path and the clock tree is unchanged.

A per-instance report_power of that routed design (flow/report.tcl with `report_power -instances`) showed no flip-flop that duplicates CODE: CODE is itself the capture of D, and the other capture flip-flops hold DREF, DONE and REFDONE. The LFSR word now advances four states every fourth ordinary conversion behind a two-bit phase counter, the eight bit counters' gates sit behind one shared gate, the reference's counter and burst_end are clocked through the sequencer's gate, and the LOCKED and captured-ZERO flip-flops are gone, while the two synchronizers added five flip-flops on the free-running clock. This brought the routed logic to 178 uW (`flow`, same window and Liberty). In the same report CODE takes 37 uW, the logic between the LFSR word and REFSEL and the steps 35 uW (the phase multiplexers now toggle where the LFSR's outputs did), the clock tree 29 uW, the 13 delay buffers (3 before) with which the flow balances the latency of the gated branches against the free-running one 19 uW, the word and phase flip-flops 19 uW and the synchronizers 11 uW. An intermediate route with the phase counter behind its own gate drew 180 uW. The budget cannot hold with an 8-bit CODE register clocked at 40 MHz on these cells together with a clock tree, so the row stays open.

## LOCKED late around the core model

With the real-number core model in place of the behavioral stand-in, the logic bench failed cal_en_raised_calibrates (`logic`, RTL around the core model, parameter files tests/cases/logic_core.par). Every code had reached its target within one code, but LOCKED was still low 25,000 conversions after CAL_EN rose. LOCKED waits for every counter to reverse twice, and the last one is usually comparator 0, which the schedule picks in one background conversion of 128. Once its threshold sits within a code of the reference's, only the 0.3 mV of noise makes the two disagree, so its second reversal comes late and at a time that depends on the noise draw. In the normal case it came 34,317 conversions after reset, where the stand-in's draw had it at 1,551. Eight other seeds of the cal_en_low case locked 12,915 to 23,457 conversions after CAL_EN rose, or not at all within 25,000, and two of them ended 4 codes from the target against the bench's 3. The fix is not chosen yet. LOCKED could count reversals in proportion to how often the schedule picks a comparator, or the lock could be judged against the model's convergence rather than a fixed count of reversals.

## Whole IP over the power row

With the calibration logic counted, the power row read 655.18 uW at typ against 500 uW (`sine`, transistor core with extracted comparators, and the routed logic in the same bench). The analog core drew 439.18 uW, 9 uW over the 430 uW it is held at, and the routed logic 216.00 uW against its 60 uW budget, so the logic's excess is nearly all of the miss. The cause is the logic's flip-flops and clock tree that run in every conversion (Calibration logic over its power budget, above). Not fixed yet, listed in signoff/pending.

## Model DAC steps 2 % large

The first levels run with the model beside the transistors read model_diff_lsb = 2 (`levels`, typ, three levels and one extra): the transistors read codes 2, 126, 254 and 3 exactly, and the model read 4, 126, 252 and 5. The model's unit capacitance came out negative (-50.06 fF), because the block deck charges the unit and the DAC side through a series source, whose current is positive into the plate, and the formula took the sign of the switches' driving sources. With the parasitic (+65.4 fF) added to a negative array, the model's DAC gain was 1.018 instead of 0.998, its VREF drop a 0.41 mV rise, and its kickback 2 % large. The unit and the DAC side now take the charge's own sign, and the parameters refuse any capacitance that is not positive. The model then read all 68 levels on their codes at typ with the model's trims. The model bench was then rerun at the four corners with five samples each (doc/model.md). SNDR, DNL and INL still meet their rows, and the convergence now misses in all five samples at fast_cold, where it missed in two before.

## Reference zeroing ends anywhere in a four-code cycle

The model's temperature step (`model`, typ, sample 1, block runs on the extracted comparator at -20 C and 110 C) left the reference 2.34 mV above zero after the requested burst, on code -1, the same code that it had held at -20 C. Its code in the burst did not settle but cycled -1, -2, -3, -4, -3, -2, -1 with a period of six conversions, and the reset bursts of the calibration runs cycled the same way, between 0 and -4. The crossing lies between codes -2 and -3. A zeroing step is taken two edges after the decision that calls for it (doc/blocks.md), so in a burst, where the reference decides in every conversion, each crossing is passed by two codes before the decisions that see it take effect. The burst then ends wherever the cycle stands, up to two codes (about 2.4 mV at typ) from the crossing, and the converter offset follows. The logic now skips the step of a zeroing conversion that followed a stepped one, since that conversion was decided at the old code, and the burst is 128 conversions long so that the slower walk still reaches a 35 mV offset at slow_cold's smallest step (doc/blocks.md). The logic bench's reference_no_stale_step check found 126 steps on the edge after a step in a burst of the logic without the skip and none with it (`logic`, RTL around the core model).

## LOCKED never rose with the finer coarse step

With COARSE at 3 codes the logic bench failed locked and coarse_then_fine in the normal case (`logic`, RTL around the core model, tests/cases/logic_core.par). Counter 2 reversed once, with a coarse step from −18 to −15, which is its target code, at conversion 10,563, and then never disagreed with the reference again in the remaining 29,000 conversions. Comparator 2 is picked in one background conversion of 64, its threshold then sits within a fraction of a code of the reference's, and the 0.3 mV of noise gave no disagreement, so the counter took no fine step and never reversed a second time, and LOCKED waits for that second reversal. With COARSE at 4 codes counter 7 walked onto its target (+92) in coarse steps without reversing at all, and request_bits_follow_reference read 4 codes against 3. At 3 codes every final code was within 3 codes of its target, the bench's tolerance (counter 7 at +88 against +91). The fix is not chosen yet, and both checks stand as listed misses. It is the same weakness as LOCKED late around the core model above, now seen in the normal case: LOCKED could be judged by a count of steps or conversions after the first reversal, in proportion to how often the schedule picks a comparator.

## A longer maximum step does not save CPU

A 4-conversion core run at typ (extracted comparators) with a maximum step of 0.3 ns instead of the 0.1 ns that `.tran 0.1n` sets accepted 840 time points against 1,329, but it needed 6,355 Newton iterations against 6,378, with 257 rejected steps against 189, so its CPU time was the same (128 s against 128 s), and it read one bit of its first conversion differently. About 90 % of a run's time is the devices' evaluation, once an iteration, so the iteration count sets the CPU, and longer steps take more iterations each. A run with a 25 ps maximum step took 235 s. The step stays at 0.1 ns (ci_cpu in signoff/pending).

## Power by block

A 4-conversion core run at typ, on a scratch copy of spice/divsar_core.spice in which each group of blocks had its own VDD branch (not kept), read over conversions 2 and 3: DAC drivers 145 uW from VDD against their 50 uW budget, clocking gates 45 uW, comparators 40 uW, delay cells 23 uW, sampling and zeroing switches 18 uW, output latches 2 uW, and 167 uW from VREF, 441 uW in all (the sine bench read 439 uW). A driver's output stage is 3.2 um of PMOS and 0.8 um of NMOS a unit, sized for the DAC settling that the delay margin row holds at 1.35 at its lowest locked corner, and two of a bit's four drivers switch and return in every conversion, so about 2 pF of driver gates is charged from VDD in each conversion. The drivers were not resized, because the delay margin leaves no room for a slower settle, so the analog core stays about 10 uW over its 430 uW.

## Flow bench past its run limit in CI

The clean-clone CI run of 0b18979 stopped the flow bench after its 30 minutes, in detailed routing, so the three flow rows gave no value and signoff/divsar.toml ended with an error. The same flow inside the sine bench of that run finished, with detailed routing taking 21 minutes of CPU and 23.5 of wall time against 12 minutes in a run of the flow bench of its own, because every core was busy in CI (one simulation a bench, eight benches at once). The flow bench may now run 90 minutes. The flow's CPU itself is not cut (flow_cpu in signoff/pending).

## CI past its 120 minutes

The CI run of the landing after 0b18979 did not finish within its 7,200 s. Its spec check took 4,838 s and passed or listed every row, and the planted faults came next, where the switch discharge fault reran the model bench's twenty samples two at a time (48 minutes in the run before). That fault now fails a row of its own, model_sndr_fast_cold, which holds model_sndr's 45 dB on the first two samples at fast_cold, the corner where it reads 37.2 dB. A detailed routing of the flow with 50 % utilization in place of 25 % took 983 s against 1,035 s, so the utilization was kept.

## Comparators sharing a threshold deck

Two comparators in one bisection deck took 9.9 s of CPU against 4.7 s for one, and three took 15.7 s against 4.4 s (model bench decks at typ sample 2, nine decisions each, extracted comparator). Every instance takes the union of the instances' timesteps, and the devices' evaluation in each Newton iteration is about 90 % of a run, so a shared deck saves only the 0.5 s of parsing. Each comparator keeps a deck of its own, and the bench runs the decks DIVSAR_PROCESSES at a time.

## Model runs spent their time outside the arithmetic

The three model runs of a typ sample (168,544 conversions) took 56 to 69 s of CPU. Under callgrind a conversion took 1.39 million instructions, about 1.0 million of them in the core model, and most of those went to Icarus reading real variables and loop indices through its VPI layer, to function calls, which fork a thread, and to $dist_normal. The core now keeps its working values in one real array, looks its thresholds up only when a trim changes and runs an unrolled bit chain, and a raw run holds the calibration logic in reset. A conversion now takes 0.75 million instructions, or 0.44 million in a raw run, and the records are the same to the bit (tests/test_model.py). The logic's REFSEL decode, a function in a continuous assignment, takes about 0.22 million of them, because it forks a thread in every conversion.

## Threshold decks at reltol 1e-4 read short decision times

At typ sample 2 the nine threshold decks read t(1 mV) = 0.783 ns and tau = 0.0377 ns with gear at reltol 1e-4, as the bench runs them, against 0.820 and 0.0530 ns with gear at 1e-5 and 0.825 and 0.0546 ns with trapezoidal integration at 1e-5. The offsets at code 0 moved by up to 0.2 mV and the curve points by up to 0.4 mV. Trapezoidal integration at 1e-4 read 0.793 and 0.0431 ns in 18 % less CPU (47 s against 57 s), and a 0.4 mV bracket instead of 0.2 mV took 13 of the 115 decisions away and moved tau by 0.8 %. Each of these moves tau by more than it varied between the two typ samples (0.03772 and 0.03773 ns), so the decks keep gear at reltol 1e-4 and the 0.2 mV bracket, and tau carries about 30 % of numerical error. Not fixed (model_cpu in signoff/pending).

## Block deck split in two

The block deck split into one deck for the sampling switches and one for the delay cells and the VREF decoupling took 31 % less time in device evaluation, but the delay cells read delays up to 7 % apart from the whole deck's (64 units: 0.625 ns against 0.589 ns, typ sample 2). In the whole deck they share the 1 ohm supply with the switches' clock buffers, so their delay depends on the other blocks beside them. The deck stays whole, and which of the two delays is right is not settled.

## Burst-end mean moved the typical levels past half an LSB

A logic in which every zeroing burst ends with the reference on the rounded mean of its last 32 codes (design review case 49), together with a lock timer for LOCKED and the answers to design review cases 55 to 66, passed its logic bench, but the clean-clone CI run of 9fa7707 then failed levels_typical, model_agreement and levels_reference_agrees at typ (`levels`, transistor core with extracted comparators, trims from the model's calibration). The nominal die's reference ended its burst on code -1 instead of code 0. Its threshold is -0.49 mV at code -1 and +0.68 mV at code 0, so the mean chose the nearer code, and the bit comparators followed it to codes -2 to 0. Eighteen levels from code 182 upwards then read one code high (1 LSB against 0.5), the model read 182 and 186 one code below the transistors (model_diff_lsb = 1), and the reference disagreed with its bit in 3 conversions. With the reference on code 0 the same levels read 0 LSB at typ, so the top of the range has less than about 0.5 mV of margin at typ, and the old logic's pass rested on where its dither stopped. That logic was taken out again (the reverts of the merges fe7d23a and 9fa7707 on main hold it). It can come back once the levels at typ hold with the reference on its nearer code, which asks for more margin at the top of the range (the static budget's gain terms at code 254) rather than for another burst end.

## Reference disagreed with comparator 0 at fast_cold

With the present delay cell the clean-clone CI run of 97767be missed levels_reference_agrees by one conversion at fast_cold (`levels`, transistor core with extracted comparators). The model's calibration at that corner now trims comparator 0 to code -1 (its mean over the last 5,000 conversions is -1.00) while the reference holds code 0, so their thresholds lie about one trim code apart, about 1.4 mV at fast_cold. At level 250 the residue that reached the LSB fell between the two. Comparator 0 read 1, the reference beside it read 0, which is the bit that the level's code has, and the level read 251. Four more levels near the top of the range read one code high in the same run (174, 238, 242 and 246), all within levels_corners. The same near-tie is what the background calibration acts on in normal operation, and the row counts it because it cannot tell a near-tie from a reference that is wired wrong. The CI run of f9efdac, with the first delay cell and the trims that the model found with it, read no disagreement, and the run of 0b18979 read three levels one code high at fast_cold (194, 218 and 242). We have not yet found which of the new trims or the new delay timing moved the top of the range at fast_cold, and the row stands in signoff/pending.

## Runs that stop at node vdd

Converter runs now and then stop with "timestep too small" at node vdd and are run again with a 50 ps step, which costs a run's failed part and about 1.4 times a whole run. In the clean-clone CI run of fa5c57c the sine stopped at 637.7 ns and three levels runs stopped (typ, and two at fast_cold), and the sine took 21.2 CPU-minutes where it had taken 8.6. We ran the four stopped decks again with the trapezoidal rule damped by xmu=0.49. Three ran through, and the two levels runs of them that could be compared, with a typ run that had not stopped, read every decision as before, while the sine's LSBs differed in four of its 34 conversions from its 50 ps rerun. The fast_cold run that still stopped did so at 407 ns instead of 101 ns. A whole CI run with the damping (cefe0d5, not on main) ran the sine through but stopped another fast_cold levels run, and took 230.0 CPU-minutes against 227.5, so the damping was not kept. The same run read no disagreement between the reference and comparator 0 at fast_cold and put the levels that read one code high there at codes 210, 230, 246 and 254, so the near-tie of the present run moves with the integration.
