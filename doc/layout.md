# Comparator layout

The comparator is drawn by layout/comparator.tcl, a Magic script that `make layout` runs in batch. It writes build/layout/comparator.gds, which is never committed. The pictures below are made by layout/render_png.py from that GDS (Metal1 blue, Metal2 orange, Metal3 olive, poly red, diffusion green, wells grey). The first shows the whole block, the second the core band.

![comparator layout](comparator_layout.png)

![comparator core band](comparator_core.png)

## Floorplan

The block is 30.5 um wide and 58.5 um tall. A core band of 20.7 by 12.4 um in the middle holds the StrongARM core and the two trim varactor arrays, and it is drawn by hand. The trim switches and pull-ups of the P side lie in two rows above it and those of the N side in their mirror image below, and a channel router wires those rows to the band.

| Part | Contents | Drawn by |
|---|---|---|
| core band, centre | tail, input pair, latch NMOS, latch and reset PMOS, both output stages | hand |
| core band, sides | varactors MCP0 ... MCP6 left of the core, MCN0 ... MCN6 right of it | hand |
| switch_p | select pull-down MGP, switches MSP0 ... MSP6, the VALID gate MV1 ... MV4, T7 inverter MSN | channel router |
| pull_p | T7 inverter MSP, select pull-up MKP, pull-ups MUP0 ... MUP6, holds MHP0 ... MHP6 | channel router |
| switch_n, pull_n | the mirror images of switch_p and pull_p, without the VALID gate and the T7 inverter | channel router |

## Core

The core is symmetric about the vertical axis. The P side is drawn at x < 0 and mirrored device by device to the N side, so M1 faces M2, M3 faces M4, and so on. Its rows, from the bottom, are:

| Row | Centre | Left half, from the axis outwards | Gates |
|---|---|---|---|
| tail | 1.30 um | VSS M0 TAIL M0 VSS M0 TAIL M0 VSS (1.2/0.13 um fingers) | CLK, poly bar below the row |
| input pair | 3.06 um | TAIL M1 DP M1 TAIL (0.9/0.3 um fingers) | INP, poly bar above the row |
| latch NMOS | 4.72 um | XP M3 DP | XN, poly column shared with M5 |
| latch and reset PMOS | 6.75 um | VDD MR3 XP M5 VDD MR1 DP, one diffusion | CLK over the row, XN below it |
| output PMOS | 8.80 um | VDD MBP1P OUTP, then VDD MBP2P OUTPB | XP and OUTP columns |
| output NMOS | 10.46 um | VSS MBP1N OUTP MBP1C VSS MBP2N OUTPB | XP and OUTP columns, OUTN above |

DP is one Metal1 strap at x = -1.19 um that joins the drain of M1 under it and the source of M3 over it, jogs out to MR1 and leaves sideways to the varactor array on the line of the latch NMOS. XP is one Metal1 strap at x = -0.51 um from the drain of M3 through the drains of MR3 and M5 to the poly contact of the output stage's gate column. M3 and M5 share a poly column, and so do MBP1P and MBP1N and MBP2P and MBP2N, so each inverter-like pair takes its gate in one place.

The latch is cross-coupled with two short poly links in the gap between the latch NMOS and PMOS rows. The column of M3 and M5 (gate XN) stands outside the XP strap, so its link runs under the XP strap to a poly contact on the XN strap at x = +0.36 um, and the N side's link does the same 0.4 um higher. The cross-coupled output pull-downs MBP1C and MBN1C are crossed over the same way above the output NMOS row. These links and the trim pins are the only shapes that are not mirrored.

A finger that shares a contact with a wider neighbour (MR3, MR1 and MBP2N) stands 0.1 um off it and drops its own contact, because a gate must keep its distance from the step in the diffusion and two contacts 0.1 um apart would become a contact bar. Magic cannot stack a via on a contact or on another via, so every via stands beside the contact it serves. The core uses no Metal3. VDD reaches the top edge on a Metal2 line from rails beside the PMOS rows, VSS leaves the tail row downwards and the output row upwards on Metal1, and each clock bar has its own CLK pin.

The input pair is not common-centroid. M1 lies left of the axis and M2 right of it, each as two fingers around its DP or DN contact, with TAIL on the outside and next to the axis. An ABBA pair would need a second DP contact and a strap across the axis for each side, which adds to DP and DN exactly what this layout saves, and the background trim removes the offset of a gradient across the axis. Dummy fingers are not drawn. Every group ends in a contact rather than a gate, and each side sees the mirror image of the other's surroundings.

## Trim varactors

Each array has four DP (or DN) poly columns, 0.4 um wide at a 0.84 um pitch, that run through strips of one trim bit each. The strips hug a 0.13 um poly bar across the columns on both sides, so the columns carry no more poly than the fingers' own end caps need. Bit 6 takes three strips of four long fingers and one of three, whose fourth place holds its short 0.15/0.2 um finger. That finger stands 0.1 um off its column to share the last contact, and the column narrows to it there. Bit 5 takes two strips of three and one of two, bit 4 one of four, bit 3 one of two, and bits 2, 1 and 0 one finger each on the outermost column, which narrows to 0.25 and 0.16 um for bits 1 and 0. Four strips lie above the bar, and all but the first leave out the column next to the core, since the PMOS well is near. The bar ends 1.4 um from the core's DP strap in a poly contact.

Each strip's contacts are joined by one Metal1 line that runs out to its bit's Metal2 line at the outer edge of the band. The P side's lines go up to the top edge of the band and the N side's down to the bottom edge, where the channel router takes them to the switches.

## How the script works

The top of the script holds the device table, which follows xschem/comparator.sch with the width of one finger. A change of size or finger count is made there, and LVS catches a table that has fallen behind the schematic, since the fingers of a device must add up to its schematic width. Every finger is drawn by the kit's generator (sg13g2::sg13_lv_nmos_draw and sg13g2::sg13_lv_pmos_draw, one finger, no ring, no vias). The core's fingers have no gate contacts, and the script places them, their poly and their straps at explicit coordinates. The core band then takes its place in the row stack, with its pins on its top and bottom edges.

The trim rows are placed and wired by the channel router from the row table below the device table. Neighbouring fingers of equal width abut on their common net and share its diffusion, a bar breaks the diffusion and a double bar leaves a wider gap. Each row owns a gate channel and a source and drain channel, every pin runs straight up or down on Metal1 to its net's Metal2 track, and a net in more than one channel gets a vertical Metal3 spine. Spines that cross the core band run outside it. OUTPB, OUTNB and VALID are routed first and keep the tracks beside them free. Ports are labelled on their first Metal2 track.

## Extracted wiring

`signoff run signoff/comparator.toml --only drc,lvs,pex` passes DRC and LVS (area 1781 um²). `signoff extract signoff/comparator.toml comparator` writes build/extracted/comparator.spice with capacitance only. The totals per net, coupling included, are:

| Net | Hand-drawn core | Channel-routed core | Target |
|---|---|---|---|
| DP, DN | 3.19, 3.19 fF | 4.49, 4.48 fF | 3 fF, matched within 0.1 fF |
| XP, XN | 1.65, 1.65 fF | 5.27, 5.58 fF | 2 fF, matched within 0.1 fF |
| OUTP, OUTN | 3.05, 2.95 fF | 5.74, 5.75 fF | 5 fF |
| OUTPB, OUTNB | 3.83, 3.90 fF | 3.40, 3.58 fF | 5 fF |
| VALID | 1.41 fF | 1.66 fF | 3 fF |
| TAIL | 2.69 fF | 7.08 fF | as small as possible |

The channel-routed figures are those of the previous layout, with the previous schematic. DP and DN miss their target by 0.2 fF. DP carries 1.73 fF to ground, 0.37 fF to SP6 and 0.23 fF to TAIL. Most of it is the varactors' poly outside their channels, about 45 aF per 0.15 um wide finger by the kit's extraction rules, which no arrangement of the 33 fingers avoids. XP carries 0.59 fF to VDD, 0.41 fF to XN and 0.22 fF to ground. A first array with the DP strap run in Metal1 between the strips put 2.6 fF between DP and SP6, since Metal1 lines at minimum space couple about 0.2 fF per um, so DP now crosses the array in poly.

The decision and noise benches were run on this extracted netlist, one corner at a time with `signoff sim`. Each decision run took about 6 minutes of CPU and each noise run about 10 seconds.

## Merged netlist

Magic writes every finger as a transistor of its own, so the extracted comparator holds 154 PSP instances where the schematic has 89 devices, and 62 of them are trim fingers. Every PSP instance costs the same in each Newton iteration, which made the whole core about a third slower than with the schematic comparator. `make extracted` therefore runs `signoff extract` and then python/divsar/merge.py, which writes build/extracted/comparator_merged.spice with each group of parallel, equal transistors as one instance with m. Both signoff configurations name that file as the comparator's `extracted` netlist, so signoff matches it against the schematic and simulates it, while its LVS still reads the drawn layout.

The kit's MOS subcircuit computes all four diffusion values from w when `as` is 0, and Magic writes 0 for a finger whose shared diffusion it counted on a neighbour, so merge.py adds those defaults before it sums a group and divides the totals by m. On 14 trim fingers of SP6 the merged device gave the same gate capacitance (10.716 fF with the bit on, 3.002 fF off) and the same junction current to five digits in an AC run at typ. The whole comparator's operating point and AC input currents at typ agreed within 2e-5. In the decision bench at typ the thresholds at codes -127 and +127 came out 0.22 and 0.15 mV further from zero than with Magic's netlist and the slowest decision 3 ps slower (0.664 against 0.661 ns), and the noise bench read the same 0.625 mV. A four-conversion core run at typ read the same codes with both netlists in 147 s of CPU against 198 s, among them 37 on a level that a first merge without those defaults read as 36. The trim bench of the clean-clone CI run of 12bde55 read the wrong-way step at the -64/-63 carry at -2.19 mV at typ and -2.63 mV at fast_cold, against -2.0 and -2.4 mV on Magic's netlist, so the threshold searches at large codes move by about 0.2 mV with the netlist's form, a little more than two searches of one netlist differ (0.14 mV, doc/failures.md).

| Corner | Decision at codes -127 / 0 / +127 | Threshold at codes -127 / 0 / +127 | Trim reach | Near-tie loser margin |
|---|---|---|---|---|
| typ | 0.580 / 0.493 / 0.581 ns (0.628 / 0.547 / 0.629) | -104.2 / +1.0 / +107.8 mV | 105.2 mV (118.0) | 0.178 V |
| slow_cold | 0.919 / 0.823 / 0.917 ns (1.021 / 0.907 / 1.020) | -67.5 / +0.6 / +69.9 mV | 68.1 mV (76.0) | 0.337 V |
| slow_hot | 0.850 / 0.763 / 0.851 ns (0.928 / 0.850 / 0.930) | -100.7 / +1.7 / +104.8 mV | 102.4 mV (116.3) | 0.180 V |
| fast_cold | 0.410 / 0.336 / 0.409 ns (0.443 / 0.373 / 0.443) | -115.6 / +0.8 / +119.1 mV | 116.3 mV (129.8) | 0.185 V |

These figures come from the decision bench of signoff/comparator.toml on the extracted netlist, and the schematic's figures from doc/blocks.md are given in parentheses. The trim reach is the smaller reach of codes -127 and +127 from code 0, and the near-tie loser margin is the distance of the losing output from the DAC driver's switching point. The locked 1.3 ns is met at all four corners, and every decision time is also inside the architecture's 1.1 ns budget.

| Figure | Extracted layout | Schematic | Bench, corner |
|---|---|---|---|
| input-referred noise (estimate from .noise) | 0.581 mV | 0.596 mV | noise, typ |
| input-referred noise (estimate from .noise) | 0.733 mV | 0.753 mV | noise, slow_hot |
| input capacitance, fired | 9.11 fF | 8.31 fF | noise, typ |
| input capacitance, fired | 8.86 fF | 8.03 fF | noise, slow_hot |

The noise figures come from the noise bench of signoff/divsar.toml, which also simulates the extracted comparator. The schematic figures carry its estimated loads of 2 fF on DP and DN, 1 fF on XP and XN and 5 fF on each output. The extracted comparator decides faster than that schematic, because its outputs carry 3 to 4 fF instead of 5 fF and its latch nodes little more than their estimate. The threshold at code 0 sits 0.6 to 1.7 mV above zero. The two crossover links and the P side's trim lines are the only unmatched wiring, and the background trim takes the offset out. The trim reaches about 10 % less than on the schematic, because the varactors' own poly outside their channels adds to DP and DN whatever the code.
