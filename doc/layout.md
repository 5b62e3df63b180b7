# Comparator layout

The comparator is drawn by layout/comparator.tcl, a Magic script that `make layout` runs in batch. It writes build/layout/comparator.gds, which is never committed. The picture below is made by layout/render_png.py from that GDS (Metal1 blue, Metal2 orange, Metal3 olive, wells grey).

![comparator layout](comparator_layout.png)

## Floorplan

The block is 25.2 um wide and 55.6 um tall. The P side of the comparator sits above the centre line and the N side is its mirror image below, so DP and DN, XP and XN, and the two trim arrays see the same geometry. Rows are listed from the centre outwards. The N side repeats them with every device replaced by its partner (M1 by M2, MCP3 by MCN3, and so on).

| Row | Contents | Gate channel |
|---|---|---|
| core_p | substrate ties, tail M0, input pair M1 and latch NMOS M3, then in one well the reset and latch PMOS MR1 MR3 M5 with MBP1P MBP2P and a well tie, then MBP1N MBP2N and the VALID gate MV1 ... MV4 | towards the centre |
| trim_p | the varactors MCP5 ... MCP0 | towards core_p |
| switch_p | inverter MSN for T6B, select pull-down MGP, switches MSP0 ... MSP5 | outwards |
| pull_p | inverter MSP, select pull-up MKP, pull-ups MUP0 ... MUP5, holds MHP0 ... MHP5 (one well over the row) | towards switch_p |

The VALID gate and the T6 inverter have no partner, so the N side leaves their places empty. OUTNB therefore crosses the centre to reach MV2 and MV4.

DP stays inside the core row and the varactor row next to it. Its track above core_p joins the drains of M1, the sources of M3 and the drain of MR1, and a short Metal3 spine takes it to the varactor gates in the next channel. XP and XN cannot stay on one side, because every latch device takes its gate from the other side's node. Each joins three channels around the centre with one spine.

## How the script works

The top of the script holds the device table, which follows xschem/comparator.sch with the width of one finger. Each finger is drawn once per size by the kit's generator (sg13g2::sg13_lv_nmos_draw and sg13g2::sg13_lv_pmos_draw, one finger, no ring, no vias) and reused. The row table below it lists the fingers of each P-side row from left to right, and the N side is generated from it. A change of size, finger count or trim width is made in these two tables, and LVS catches a table that has fallen behind the schematic, since the fingers of a device must add up to its schematic width.

Neighbouring fingers of equal width abut on their common net and share its diffusion, so a run such as `M1 M1 M1 M1 M3 M3` becomes one strip, DP M1 TAIL M1 DP M1 TAIL M1 DP M3 XP M3 DP. A bar breaks the diffusion and a double bar leaves a wider gap between groups. The first finger of a run puts its source on the left unless the run only fits the other way round. PTAP and NTAP are substrate and well ties painted into the rows. In a row of NMOS, each group of PMOS fingers and well ties gets its own well. A row of PMOS lies in one well with its channels.

Each row owns two channels, one for the gates and one for the sources and drains. Every pin runs straight up or down on Metal1 to its net's Metal2 track and drops a Via1 there. Tracks span only their own pins. DP, DN, XP and XN are placed first in each channel and keep the tracks beside them free of other nets. A net in more than one channel gets one vertical Metal3 spine at the x that adds the least track length. The spines of DP, DN, XP and XN keep three spine pitches from each other, and XP and XN, which both cross the centre, stand equally far to either side of the middle of their best places. Below the centre, each net first takes the track and spine x of its mirror image above, and each channel is as tall as its image, so the two sides come out equal. Ports are labelled on their first Metal2 track.

## Matching

Every device of the P side has its partner on the N side at the same x, mirrored about the centre line, and the mirror is exact. The extracted wiring on DP and DN agrees within 0.01 fF. XP and XN differ by 0.3 fF, since both cross the centre and their spines cannot be mirror images of each other. The input pair is not common-centroid. M1 lies above the centre line and M2 below it, 6.1 um apart, so a gradient across the centre line gives an offset, which the background trim removes. We gave up the common-centroid pair of the first cut because its DP and DN could not be routed alike. Dummy fingers are not drawn. The tail fingers and the ties stand at the ends of the core strips instead.

## Extracted wiring

`signoff run signoff/comparator.toml --only drc,lvs,pex` passes DRC and LVS (77 devices and 17 ports). `signoff extract signoff/comparator.toml comparator` writes build/extracted/comparator.spice with capacitance only. The totals per net, coupling included, are:

| Net | This layout | First placement | Target |
|---|---|---|---|
| DP, DN | 4.49, 4.48 fF | 29.1, 27.5 fF | 3 fF, matched within 0.1 fF |
| XP, XN | 5.27, 5.58 fF | 44.6, 43.0 fF | 2 fF, matched |
| OUTP, OUTN, OUTPB, OUTNB | 5.74, 5.75, 3.40, 3.58 fF | 5.9, 6.7, 7.4, 7.9 fF | 5 fF |
| VALID | 1.66 fF | 6.2 fF | 3 fF |
| TAIL | 7.08 fF | 11.5 fF | as small as possible |
| CLK | 5.38 fF | 10.3 fF | |

DP carries 1.9 fF to ground, 0.57 fF to TAIL and 0.4 fF each to VDD and XP. XP carries 1.3 fF each to VDD and ground, 0.75 fF to OUTP and 0.59 fF to XN.

The decision and noise benches were run on this extracted netlist and on the schematic, whose estimated wire loads are 2 fF on DP and DN and 1 fF on XP and XN:

| Figure | Extracted layout | Schematic | Bench, corner |
|---|---|---|---|
| decision time, worst of codes -63, 0, +63 | 0.98 ns | 0.69 ns | decision, typ |
| decision time, worst of codes -63, 0, +63 | 1.94 ns | 1.17 ns | decision, slow_cold |
| threshold over the trim codes | -50.7 ... +48.3 mV | -95.3 ... +95.4 mV | decision, typ |
| threshold over the trim codes | -29.1 ... +27.9 mV | -58.3 ... +58.4 mV | decision, slow_cold |
| input-referred noise (estimate from .noise) | 0.59 mV | 0.73 mV | noise, typ |
| input capacitance, fired | 5.18 fF | 3.77 fF | noise, typ |

The first placement took 2.26 ns at typ. The locked 1.3 ns is met at typ but missed at slow_cold. On the previous iteration of this layout (4.6 fF on DP and DN, 6.0 and 6.3 fF on XP and XN, 2.03 ns at slow_cold), deleting the wiring capacitance of XP and XN from the extracted netlist brought the slow_cold decision to 1.34 ns, and deleting that of DP and DN brought it to 1.80 ns. The latch nodes are where the time goes. The threshold stays centred on zero, so the two sides match, but the trim reaches only half the schematic's range, because the wiring on DP and DN dilutes the varactors. The noise is lower, since the heavier DP and DN lengthen the integration.

Only DP, DN, VALID and the outputs come near their targets. The rest of the gap comes from the channel routing itself, since every pin has its own stub and every net its own track in each channel it touches, and XP and XN reach three channels across the centre. Reaching 2 fF on XP and XN needs the core drawn and wired by hand, with the cross-coupling made on Metal1 and poly inside the strips.
