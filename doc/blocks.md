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
