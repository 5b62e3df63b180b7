# Comparator layout

The comparator is drawn by layout/comparator.tcl, a Magic script that `make layout` runs in batch. It writes build/layout/comparator.gds, which is never committed. The picture below is made by layout/render_png.py from that GDS.

![comparator layout](comparator_layout.png)

## How the script works

The top of the script holds the device table, which follows xschem/comparator.sch: name, type, w, l, ng, the four terminal nets, the row and whether the device is mirrored. A change of size or of the device list is made there, and LVS against the schematic catches a table that has fallen behind. Each distinct device is drawn once by the kit's generator (sg13g2::sg13_lv_nmos_draw and sg13g2::sg13_lv_pmos_draw) with its own guard ring, and the cell is reused for every device of that size.

Rows are stacked from the bottom in the order of the `rows` list, and each row owns two channels. The gate contacts face one channel and the sources, drains and ring taps face the other. Every pin is brought out on its own stack (Metal1, Via1, Metal2, Via2) and a Metal3 stub runs straight to the net's Metal4 track in that channel. Tracks are packed by the left-edge rule. A net that appears in more than one channel gets one vertical Metal5 spine, placed at the mean x of its pins and moved sideways until it is 0.5 um clear of the other spines. Ports are labelled on their first Metal4 track, in the schematic's order.

The generator draws no vias of its own (`viasrc`, `viadrn` and `viagate` are 0). Its vias on narrow devices broke V1.b against the gate contact, and a Via2 painted on top of its Via1 was split by Magic into offset cuts. The ring is therefore pushed out (`set_y_to_guard 0.65`) to leave room for each pin's stack outside the contacts.

| Row | Devices | Gate channel |
|---|---|---|
| trim_hold | MHP5 ... MHP0, MHN0 ... MHN5 | below |
| trim_up | MUP5 ... MUP0, MKP, MKN, MUN0 ... MUN5 | above |
| trim_hi | MCP5 ... MSP3, MSN3 ... MCN5 | below |
| trim_lo | MCP2 ... MSP0, MGP, MGN, MSN0 ... MCN2 | above |
| core_n | dummy, M3A, M4A, M1A, M2A, M0, M2B, M1B, M4B, M3B, dummy | below |
| core_p | dummy, M5A, M6A, MR3, MR1, MR2, MR4, M6B, M5B, dummy | above |
| out_n | MBP1N, MBP2N, MV1, MV2, MBN2N, MBN1N, MSN | below |
| out_p | MBP1P, MBP2P, MV3, MV4, MBN2P, MBN1P, MSP | above |

## Matching

Every row is centred on x = 0 and the N half of each row is the mirror image of the P half, so DP and DN, XP and XN and the two trim arrays see the same geometry. The input pair and the latch NMOS are split into halves in the order M3A M4A M1A M2A, tail, M2B M1B M4B M3B, which puts both centroids of each pair on the axis. The latch PMOS follow the same pattern in the row above. Each core row ends in a dummy whose terminals are all on its supply, which LVS drops.

## Extracted wiring

`signoff extract signoff/comparator.toml comparator` writes build/extracted/comparator.spice with capacitance only. The totals per net, coupling included, for this first placement are:

| Net | Extracted | Estimate in the schematic |
|---|---|---|
| DP, DN | 29.1, 27.5 fF | 2 fF |
| XP, XN | 44.6, 43.0 fF | 1 fF |
| OUTP, OUTN, OUTPB, OUTNB | 5.9, 6.7, 7.4, 7.9 fF | 5 fF |
| VALID | 6.2 fF | 3 fF |
| TAIL | 11.5 fF | |
| CLK | 10.3 fF | |

The integration and latch nodes are 15 to 45 times heavier than planned, and the difference between the two sides gives a systematic offset. Both come from the placement, not from the flow. One guard ring per device spreads each row over 30 to 45 um, every track runs from a net's leftmost to its rightmost pin, and XP and XN reach six channels. The next placement must share diffusion inside matched groups with one ring around each group, keep the core in one block with DP, DN, XP and XN routed locally, and bring the trim varactors next to it.
