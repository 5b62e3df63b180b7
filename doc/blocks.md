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
| T6 | in | trim sign, 1 for a negative code |
| T5 ... T0 | in | trim magnitude, binary |

A larger trim code raises the threshold, which is the differential input at which OUTP and OUTN change over. Codes run from -63 to +63.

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
