# divsar comparator layout, drawn finger by finger with the kit's MOS generator

# Devices as in xschem/comparator.sch, with the width of one finger. A device drawn with
# several fingers is one schematic device, which LVS merges back, so the fingers placed
# below must add up to the schematic's width.
# Columns: name type finger_w l drain gate source
set devices {
    M1    n 0.9   0.30  DP    INP   TAIL   # two fingers, 1.8 um
    M2    n 0.9   0.30  DN    INN   TAIL   # two fingers, 1.8 um
    M3    n 1     0.30  XP    XN    DP
    M4    n 1     0.30  XN    XP    DN
    M0    n 1.2   0.13  TAIL  CLK   VSS    # eight fingers, four per side
    M5    p 1     0.20  XP    XN    VDD
    M6    p 1     0.20  XN    XP    VDD
    MR1   p 0.50  0.13  DP    CLK   VDD
    MR2   p 0.50  0.13  DN    CLK   VDD
    MR3   p 0.30  0.13  XP    CLK   VDD
    MR4   p 0.30  0.13  XN    CLK   VDD

    MBP1P p 0.80  0.13  OUTP  XP    VDD
    MBP1N n 1     0.13  OUTP  XP    VSS
    MBP1C n 1     0.13  OUTP  OUTN  VSS
    MBN1P p 0.80  0.13  OUTN  XN    VDD
    MBN1N n 1     0.13  OUTN  XN    VSS
    MBN1C n 1     0.13  OUTN  OUTP  VSS
    MBP2P p 1     0.13  OUTPB OUTP  VDD
    MBP2N n 0.50  0.13  OUTPB OUTP  VSS
    MBN2P p 1     0.13  OUTNB OUTN  VDD
    MBN2N n 0.50  0.13  OUTNB OUTN  VSS
    MV1   n 0.60  0.13  VALID OUTPB VM
    MV2   n 0.60  0.13  VM    OUTNB VSS
    MV3   p 0.60  0.13  VALID OUTPB VDD
    MV4   p 0.60  0.13  VALID OUTNB VDD
    MSN   n 0.15  0.13  T7B   T7    VSS
    MSP   p 0.30  0.13  T7B   T7    VDD

    MCP0  n 0.15  0.16  SP0   DP    SP0
    MCP1  n 0.15  0.25  SP1   DP    SP1
    MCP2  n 0.15  0.40  SP2   DP    SP2
    MCP3  n 0.15  0.40  SP3   DP    SP3    # two fingers
    MCP4  n 0.15  0.40  SP4   DP    SP4    # four fingers
    MCP5  n 0.15  0.40  SP5   DP    SP5    # eight fingers
    MCP6  n 0.15  0.40  SP6   DP    SP6    # fifteen fingers
    MCP6X n 0.15  0.20  SP6   DP    SP6
    MCN0  n 0.15  0.16  SN0   DN    SN0
    MCN1  n 0.15  0.25  SN1   DN    SN1
    MCN2  n 0.15  0.40  SN2   DN    SN2
    MCN3  n 0.15  0.40  SN3   DN    SN3    # two fingers
    MCN4  n 0.15  0.40  SN4   DN    SN4    # four fingers
    MCN5  n 0.15  0.40  SN5   DN    SN5    # eight fingers
    MCN6  n 0.15  0.40  SN6   DN    SN6    # fifteen fingers
    MCN6X n 0.15  0.20  SN6   DN    SN6

    MSP0  n 0.15  0.13  SP0   T0    PSEL
    MSP1  n 0.15  0.13  SP1   T1    PSEL
    MSP2  n 0.15  0.13  SP2   T2    PSEL
    MSP3  n 0.30  0.13  SP3   T3    PSEL
    MSP4  n 0.60  0.13  SP4   T4    PSEL
    MSP5  n 1.20  0.13  SP5   T5    PSEL
    MSP6  n 1.20  0.13  SP6   T6    PSEL   # two fingers, 2.4 um
    MSN0  n 0.15  0.13  SN0   T0    NSEL
    MSN1  n 0.15  0.13  SN1   T1    NSEL
    MSN2  n 0.15  0.13  SN2   T2    NSEL
    MSN3  n 0.30  0.13  SN3   T3    NSEL
    MSN4  n 0.60  0.13  SN4   T4    NSEL
    MSN5  n 1.20  0.13  SN5   T5    NSEL
    MSN6  n 1.20  0.13  SN6   T6    NSEL   # two fingers, 2.4 um
    MGP   n 0.99  0.13  PSEL  T7B   VSS    # three fingers, 2.97 um
    MGN   n 0.99  0.13  NSEL  T7    VSS    # three fingers, 2.97 um

    MUP0  p 0.15  0.13  SP0   T0    VDD
    MUP1  p 0.15  0.13  SP1   T1    VDD
    MUP2  p 0.15  0.13  SP2   T2    VDD
    MUP3  p 0.15  0.13  SP3   T3    VDD
    MUP4  p 0.15  0.13  SP4   T4    VDD
    MUP5  p 0.15  0.13  SP5   T5    VDD
    MUP6  p 0.15  0.13  SP6   T6    VDD
    MUN0  p 0.15  0.13  SN0   T0    VDD
    MUN1  p 0.15  0.13  SN1   T1    VDD
    MUN2  p 0.15  0.13  SN2   T2    VDD
    MUN3  p 0.15  0.13  SN3   T3    VDD
    MUN4  p 0.15  0.13  SN4   T4    VDD
    MUN5  p 0.15  0.13  SN5   T5    VDD
    MUN6  p 0.15  0.13  SN6   T6    VDD
    MKP   p 0.50  0.13  PSEL  T7B   VDD
    MKN   p 0.50  0.13  NSEL  T7    VDD
    MHP0  p 0.15  1     SP0   T7B   VDD
    MHP1  p 0.15  1     SP1   T7B   VDD
    MHP2  p 0.15  1     SP2   T7B   VDD
    MHP3  p 0.15  1     SP3   T7B   VDD
    MHP4  p 0.15  1     SP4   T7B   VDD
    MHP5  p 0.15  1     SP5   T7B   VDD
    MHP6  p 0.15  1     SP6   T7B   VDD
    MHN0  p 0.15  1     SN0   T7    VDD
    MHN1  p 0.15  1     SN1   T7    VDD
    MHN2  p 0.15  1     SN2   T7    VDD
    MHN3  p 0.15  1     SN3   T7    VDD
    MHN4  p 0.15  1     SN4   T7    VDD
    MHN5  p 0.15  1     SN5   T7    VDD
    MHN6  p 0.15  1     SN6   T7    VDD
}

# Devices and nets of the N side that mirror those of the P side
set partners {
    M1 M2  M3 M4  M5 M6  MR1 MR2  MR3 MR4
    MBP1P MBN1P  MBP1N MBN1N  MBP1C MBN1C  MBP2P MBN2P  MBP2N MBN2N
    MCP0 MCN0  MCP1 MCN1  MCP2 MCN2  MCP3 MCN3  MCP4 MCN4  MCP5 MCN5  MCP6 MCN6  MCP6X MCN6X
    MSP0 MSN0  MSP1 MSN1  MSP2 MSN2  MSP3 MSN3  MSP4 MSN4  MSP5 MSN5  MSP6 MSN6
    MUP0 MUN0  MUP1 MUN1  MUP2 MUN2  MUP3 MUN3  MUP4 MUN4  MUP5 MUN5  MUP6 MUN6
    MHP0 MHN0  MHP1 MHN1  MHP2 MHN2  MHP3 MHN3  MHP4 MHN4  MHP5 MHN5  MHP6 MHN6
    MKP MKN  MGP MGN  M0 M0  PTAP PTAP  NTAP NTAP
    DP DN  XP XN  INP INN  OUTP OUTN  OUTPB OUTNB  PSEL NSEL  T7B T7
    SP0 SN0  SP1 SN1  SP2 SN2  SP3 SN3  SP4 SN4  SP5 SN5  SP6 SN6
}

# Rows of the trim switches and pull-ups on the P side, from the core outwards: name, kind
# (n or p), the side that faces the gate channel, and the fingers from left to right. The
# N side is the mirror image below the core, with each device replaced by its partner; a
# device without a partner leaves its place empty there. Neighbouring fingers of equal
# width share the diffusion of their common net, a bar breaks the diffusion and a double
# bar leaves a wider gap. A finger marked with a quote starts its diffusion with the drain;
# PTAP and NTAP are substrate and well ties. A row of kind n may hold PMOS groups, each of
# which gets its own well.
set half_rows {
    switch_p n n {PTAP || MGP MGP MGP | MSP0 | MSP1 | MSP2 || MV1 MV2 || NTAP | MV3 MV4 || MSP3 | MSP4 |
                  MSP5 | MSP6 MSP6 || MSN || PTAP}
    pull_p   p s {NTAP || MSP || MKP | MUP0 MUP1 | MUP2 MUP3 | MUP4 MUP5 | MUP6 || MHP0 MHP1 |
                  MHP2 MHP3 | MHP4 MHP5 | MHP6 || NTAP}
}

# Ports in the schematic's order
set ports {VDD VSS CLK INP INN OUTP OUTN OUTPB OUTNB VALID T7 T6 T5 T4 T3 T2 T1 T0}

# Spacing in um
set break_gap 0.40
set group_gap 0.80
set track_pitch 0.42
set channel_margin 0.30
set spine_pitch 0.50
set well_margin 0.45

# Helpers
proc snap {x} { return [expr {round($x / 0.005) * 0.005}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc paint_via {layer x y} {
    paint_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Rectangles {x1 y1 x2 y2} in um of some layers of a saved .mag
proc mag_rects {file layers} {
    set rects {}
    set inside 0
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[string match "<< *" $line]} {
            set inside [expr {[lsearch $layers [lindex $line 1]] >= 0}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * 0.005}}]
        }
    }
    close $handle
    return $rects
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# One cell per finger size and gate side, drawn by the kit's generator without a ring.
# Its shape is {left_contact right_contact contact_y gate_x gate_y x1 y1 x2 y2}, where
# x1 and x2 bound the diffusion and y1 and y2 everything but the well.
proc finger_cell {type w l gate_side} {
    global cell_shape
    set name [string map {. p} "${type}_w${w}_l${l}_$gate_side"]
    if {[info exists cell_shape($name)]} { return $name }

    if {$type eq "n"} {
        set generator sg13_lv_nmos
        set layers {ndiff ndiffc nmos}
    } else {
        set generator sg13_lv_pmos
        set layers {pdiff pdiffc pmos}
    }
    if {$gate_side eq "s"} { set contacts {topc 0 botc 1} } else { set contacts {topc 1 botc 0} }
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${generator}_defaults] $contacts \
        [list w $w l $l nf 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    sg13g2::${generator}_draw $parameters
    save $name

    set diffusion [mag_rects $name.mag $layers]
    set contact_rects [lsort -real -index 0 [mag_rects $name.mag [lindex $layers 1]]]
    set gate [centre [lindex [mag_rects $name.mag polycont] 0]]
    set all [concat $diffusion [mag_rects $name.mag {poly polycont metal1}]]
    set x1 [tcl::mathfunc::min {*}[lmap rect $diffusion {lindex $rect 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $diffusion {lindex $rect 2}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $all {lindex $rect 1}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $all {lindex $rect 3}]]
    lassign [centre [lindex $contact_rects 0]] left contact_y
    set right [lindex [centre [lindex $contact_rects end]] 0]
    set cell_shape($name) [list $left $right $contact_y {*}$gate $x1 $y1 $x2 $y2]
    return $name
}

# A tie is a tap square painted into the row, with its pin on the source and drain side
set tap_size 0.52

# Start from empty cells, since load would read back the last run's
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

# The table's notes start with a hash
foreach {name type w l drain gate source} [regsub -all -line {#.*$} $devices ""] {
    set device($name) [dict create type $type w $w l $l D $drain G $gate S $source]
}
foreach {first second} $partners {
    set partner($first) $second
    set partner($second) $first
}
proc partner_of {name} {
    global partner
    return [expr {[info exists partner($name)] ? $partner($name) : ""}]
}

# A finger without gate contacts, centred on its gate and diffusion, for the hand-drawn core.
# A finger that abuts a wider neighbour drops its contact on that side ("left" or "right")
# and shares the neighbour's, since two contacts 0.1 um apart would make a contact bar.
proc bare_cell {type w l {drop ""}} {
    set name [string map {. p} "${type}_w${w}_l${l}_bare$drop"]
    if {[file exists $name.mag]} { return $name }
    if {$type eq "n"} {
        set generator sg13_lv_nmos
        set layers {ndiff ndiffc}
    } else {
        set generator sg13_lv_pmos
        set layers {pdiff pdiffc}
    }
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] \
        [list w $w l $l nf 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0]]
    save $name
    if {$drop ne ""} {
        foreach rect [mag_rects $name.mag [lindex $layers 1]] {
            lassign $rect x1 y1 x2 y2
            if {($drop eq "left") != ($x1 < 0)} { continue }
            box values ${x1}um ${y1}um ${x2}um ${y2}um
            erase [lindex $layers 1]
            paint [lindex $layers 0]
            box values [expr {$x1 - 0.06}]um ${y1}um [expr {$x2 + 0.06}]um ${y2}um
            erase m1
        }
        save $name
    }
    return $name
}

# Core band: the StrongARM core in the middle with the trim varactors on either side. It is
# drawn by hand in its own coordinates (x = 0 on the axis, y = 0 at its bottom edge). The
# P side is drawn for x < 0 and mirrored to the N side; the crossovers and the trim pins
# are the only shapes that are not mirrored.
set core_cells {}
set core_shapes {}
set core_pins {}

proc core_finger {name x y {drop ""}} {
    global core_cells device
    set this $device($name)
    set mirror [dict get {"" "" left right right left} $drop]
    lappend core_cells [list [bare_cell [dict get $this type] [dict get $this w] [dict get $this l] $drop] $x $y]
    lappend core_cells [list [bare_cell [dict get $this type] [dict get $this w] [dict get $this l] $mirror] [expr {-$x}] $y]
}

# A rectangle on the P side and its mirror image
proc core_rect {layer x1 y1 x2 y2} {
    global core_shapes
    lappend core_shapes [list $layer $x1 $y1 $x2 $y2]
    lappend core_shapes [list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# A rectangle drawn once
proc core_once {layer x1 y1 x2 y2} {
    global core_shapes
    lappend core_shapes [list $layer $x1 $y1 $x2 $y2]
}

proc core_box {mirror layer x y half_w half_h} {
    set command [expr {$mirror ? "core_rect" : "core_once"}]
    $command $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Poly pad with its contact and a Metal1 pad
proc core_polycont {x y {mirror 1}} {
    core_box $mirror poly $x $y 0.15 0.15
    core_box $mirror polycont $x $y 0.08 0.08
    core_box $mirror m1 $x $y 0.15 0.15
}

# Via1 with Metal1 and Metal2 pads
proc core_via1 {x y {mirror 1}} {
    core_box $mirror via1 $x $y 0.10 0.10
    core_box $mirror m1 $x $y 0.15 0.15
    core_box $mirror m2 $x $y 0.10 0.26
}

proc core_pin {net x edge} {
    global core_pins
    lappend core_pins [list $net $x $edge]
}

# Rows of the core, by the centre y of their diffusion
set y_tail 1.30
set y_pair 3.06
set y_latch_n 4.72
set y_latch_p 6.75
set y_out_p 8.80
set y_out_n 10.46
set core_top 12.40

# Tail: eight fingers between VSS contacts at 0, 1.02 and 2.04 um, TAIL at 0.51 and 1.53 um
foreach x {-0.255 -0.765 -1.275 -1.785} { core_finger M0 $x $y_tail }

# Input pair: TAIL at 0.51 and 1.87 um, DP at 1.19 um under the latch NMOS's DP
core_finger M1 -0.85 $y_pair
core_finger M1 -1.53 $y_pair

# Latch NMOS: XP inside at 0.51 um, DP outside at 1.19 um
core_finger M3 -0.85 $y_latch_n

# Latch and reset PMOS in one diffusion: VDD on the axis, MR3, XP, M5, VDD, MR1, DP. MR3 and
# MR1 stand 0.1 um off their wider neighbour's contact, since a gate must keep its distance
# from a step in the diffusion.
core_finger MR3 -0.255 $y_latch_p left
core_finger M5 -0.90 $y_latch_p
core_finger MR1 -1.545 $y_latch_p right

# Output stage: MBP1P and MBP1N share a gate column, as do MBP2P and MBP2N
core_finger MBP1P -0.255 $y_out_p
core_finger MBP2P -1.375 $y_out_p
core_finger MBP1N -0.255 $y_out_n
core_finger MBP1C -0.765 $y_out_n
core_finger MBP2N -1.375 $y_out_n right

# Magic cannot stack a via on a contact or on another via, so every via stands beside the
# contact it serves, and the core needs no Metal3.

# Clock: a poly bar under the tail and one over the reset PMOS, each with its own pin
core_rect poly -3.20 0.45 0 0.58
core_polycont -3.05 0.515
core_rect m1 -3.20 0 -2.90 0.665
core_pin CLK -3.05 bottom
core_pin CLK 3.05 bottom
foreach x {-0.255 -1.545} {
    core_rect poly [expr {$x - 0.065}] [expr {$y_latch_p + 0.1}] [expr {$x + 0.065}] 7.74
}
core_rect poly -2.2 7.61 0 7.74
core_polycont -2.05 7.675
core_rect m1 -3.20 7.60 -2.05 7.76
core_rect m1 -3.20 7.60 -2.90 $core_top
core_pin CLK -3.05 top
core_pin CLK 3.05 top

# Tail node: Metal1 bar between the tail and the pair
core_rect m1 -2.0 2.10 0 2.26
foreach x {-0.51 -1.53} { core_rect m1 [expr {$x - 0.13}] 1.80 [expr {$x + 0.13}] 2.26 }
foreach x {-0.51 -1.87} { core_rect m1 [expr {$x - 0.13}] 2.10 [expr {$x + 0.13}] 2.71 }

# VSS of the tail: pins straight down, and a substrate tie beside the row
foreach x {0 -1.02 -2.04} {
    core_rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.80
    core_pin VSS $x bottom
    if {$x != 0} { core_pin VSS [expr {-$x}] bottom }
}
core_rect psd -3.01 [expr {$y_tail - 0.26}] -2.49 [expr {$y_tail + 0.26}]
core_rect psc -2.83 [expr {$y_tail - 0.08}] -2.67 [expr {$y_tail + 0.08}]
core_rect m1 -2.88 [expr {$y_tail - 0.13}] -2.04 [expr {$y_tail + 0.13}]

# Inputs: a poly bar over the pair and a Metal2 line down to the pin
core_rect poly -2.60 3.58 -0.70 3.71
core_polycont -2.45 3.645
core_rect m1 -2.60 3.25 -2.30 3.795
core_via1 -2.45 3.40
core_rect m2 -2.55 0.40 -2.35 3.66
core_rect m2 -3.70 0.40 -2.35 0.60
core_via1 -3.6 0.30
core_rect m1 -3.75 0 -3.45 0.45
core_pin INP -3.6 bottom
core_pin INN 3.6 bottom

# DP: from the pair up through the latch NMOS to MR1, and out to the varactors
core_rect m1 -1.32 2.53 -1.06 5.95
core_rect m1 -1.93 5.75 -1.06 5.95
core_rect m1 -1.93 5.75 -1.67 6.95

# Latch gates: M3 and M5 share a poly column; each side's column reaches the other side's
# drain strap under the strap of its own drain, so the crossover costs two short poly links
core_rect poly -1.0 5.22 -0.70 6.07
core_once poly -0.70 5.405 0.21 5.535
core_polycont 0.36 5.47 0
core_once poly -0.21 5.805 0.70 5.935
core_polycont -0.36 5.87 0
core_rect m1 -0.64 4.29 -0.38 8.15
core_rect m1 -0.74 6.32 -0.38 7.18

# XP to the output stage's gate column over the clock bar
core_rect poly -0.45 7.92 -0.15 8.25
core_rect polycont -0.38 7.99 -0.22 8.15
core_rect m1 -0.64 7.99 -0.17 8.15

# VDD: Metal2 rails beside the PMOS rows, a well tie, a Metal2 line to the pin at the top
core_rect m1 -0.13 6.67 0.13 7.545
core_rect m1 -1.34 7.0 -1.04 7.545
core_rect m2 -2.6 7.30 0 7.50
foreach x {0 -1.19} { core_via1 $x 7.40 }
core_rect nsd -2.76 [expr {$y_latch_p - 0.26}] -2.24 [expr {$y_latch_p + 0.26}]
core_rect nsc -2.58 [expr {$y_latch_p - 0.08}] -2.42 [expr {$y_latch_p + 0.08}]
core_rect m1 -2.65 [expr {$y_latch_p - 0.15}] -2.35 7.245
core_via1 -2.5 7.10
core_rect m1 -0.15 9.13 0.15 9.645
core_rect m1 -1.30 9.0 -1.0 9.645
core_rect m2 -2.6 9.40 0 9.60
foreach x {0 -1.15} { core_via1 $x 9.50 }
core_rect m2 -2.6 6.84 -2.4 12.15
core_via1 -2.5 12.05
core_rect m1 -2.65 11.90 -2.35 $core_top
core_pin VDD -2.5 top
core_pin VDD 2.5 top
core_rect nwell -3.0 5.85 0 9.61

# Outputs: OUTP rises from MBP1P through MBP1N, gates MBP2 with a poly link under MBP1C
core_rect m1 -0.64 8.47 -0.38 $core_top
core_rect poly -1.31 9.385 -0.80 9.515
core_polycont -0.65 9.45
core_rect poly -1.44 9.30 -1.31 10.21
core_rect poly -0.32 9.30 -0.19 9.85
core_rect m1 -1.76 8.37 -1.50 $core_top
core_pin OUTPB -1.63 top
core_pin OUTNB 1.63 top
core_pin OUTP -0.51 top
core_pin OUTN 0.51 top

# VSS of the output stage: pins straight up, the contact on the axis over a Metal2 link
core_rect m1 -1.25 10.03 -0.89 $core_top
core_pin VSS -1.07 top
core_pin VSS 1.07 top
core_rect m1 -0.13 10.60 0.13 11.195
core_rect m2 -1.07 10.95 0 11.15
foreach x {0 -1.07} { core_via1 $x 11.05 }

# Cross-coupled output pull-downs, crossed over above the stage like the latch
core_rect poly -0.83 10.96 -0.70 11.635
core_once poly -0.70 11.505 0.21 11.635
core_polycont 0.36 11.57 0
core_once poly 0.70 10.96 0.83 12.035
core_once poly -0.21 11.905 0.70 12.035
core_polycont -0.36 11.97 0

# Trim varactors: four DP poly columns at 0.84 um through strips of one bit each, with a
# poly bar across the columns on the line of the DP strap. The strips hug the bar on both
# sides, and above it they keep clear of the PMOS well. Strips: bit, y offset from the
# bar, first and last column counted from the core. The short finger of bit 6 sits at the
# end of a long strip, 0.1 um off its column so that it shares the last contact, and the
# column narrows to it there.
set bar_y $y_latch_n
set column_x0 -3.37
set column_pitch 0.84
set columns 4
set strips {
    MCP6  0.29 1 4   MCP6 -0.29 1 4   MCP6 -0.80 1 4   MCP6 -1.31 1 3
    MCP5  0.80 2 4   MCP5  1.31 2 4   MCP5 -2.33 3 4   MCP4 -1.82 1 4
    MCP3  1.82 3 4   MCP2 -2.84 4 4   MCP1 -3.45 4 4   MCP0 -3.96 4 4
}
set short_fingers {MCP6X -1.31 4}
set last_x [expr {$column_x0 - ($columns - 1) * $column_pitch}]
core_rect poly [expr {$last_x - 0.2}] [expr {$bar_y - 0.065}] -2.30 [expr {$bar_y + 0.065}]
core_polycont -2.45 $bar_y
core_rect m1 -2.45 [expr {$bar_y - 0.08}] -1.06 [expr {$bar_y + 0.08}]
foreach {name offset first last} $strips {
    set y [expr {$bar_y + $offset}]
    for {set column $first} {$column <= $last} {incr column} {
        core_finger $name [expr {$column_x0 - ($column - 1) * $column_pitch}] $y
    }
}
foreach {name offset column} $short_fingers {
    core_finger $name [expr {$column_x0 - ($column - 1) * $column_pitch + 0.1}] [expr {$bar_y + $offset}]
}

# Columns: 0.4 um wide through the bar and their long strips, narrower to bits 1 and 0
for {set column 1} {$column <= $columns} {incr column} {
    set low $bar_y
    set high $bar_y
    foreach {name offset first last} $strips {
        if {$column < $first || $column > $last || [dict get $device($name) l] != 0.4} { continue }
        set low [expr {min($low, $bar_y + $offset)}]
        set high [expr {max($high, $bar_y + $offset)}]
    }
    set x [expr {$column_x0 - ($column - 1) * $column_pitch}]
    set top [expr {$high + 0.255}]
    foreach {name offset short_column} $short_fingers {
        set y [expr {$bar_y + $offset}]
        if {$short_column != $column || $y < $low || $y > $high} { continue }
        core_rect poly [expr {$x - 0.2}] [expr {$y + 0.22}] [expr {$x + 0.2}] $top
        set top [expr {$y - 0.22}]
    }
    core_rect poly [expr {$x - 0.2}] [expr {$low - 0.255}] [expr {$x + 0.2}] $top
}
core_rect poly [expr {$last_x - 0.125}] [expr {$bar_y - 3.45 + 0.2}] [expr {$last_x + 0.125}] [expr {$bar_y - 2.84 - 0.2}]
core_rect poly [expr {$last_x - 0.08}] [expr {$bar_y - 3.96 + 0.2}] [expr {$last_x + 0.08}] [expr {$bar_y - 3.45 - 0.2}]

# Each strip's contacts on one Metal1 line out to its net's Metal2 line, which takes the
# P side's nets up to the top edge and the N side's down to the bottom edge
set line_x0 -6.95
set line_pitch 0.50
set index 0
foreach name {MCP6 MCP5 MCP4 MCP3 MCP2 MCP1 MCP0} {
    set line_x($name) [expr {$line_x0 - $index * $line_pitch}]
    incr index
}
foreach {name offset first last} $strips {
    set y [expr {$bar_y + $offset}]
    set right [expr {$column_x0 - ($first - 1) * $column_pitch + 0.55}]
    core_rect m1 [expr {$line_x($name) - 0.15}] [expr {$y - 0.08}] $right [expr {$y + 0.08}]
    core_via1 $line_x($name) $y
}
foreach name {MCP6 MCP5 MCP4 MCP3 MCP2 MCP1 MCP0} {
    set x $line_x($name)
    set low [tcl::mathfunc::min {*}[lmap {other offset first last} $strips {
        expr {$other eq $name ? $bar_y + $offset : 99}}]]
    set net [dict get $device($name) S]
    core_once m2 [expr {$x - 0.1}] [expr {$low - 0.1}] [expr {$x + 0.1}] [expr {$core_top - 0.25}]
    core_box 0 via1 $x [expr {$core_top - 0.4}] 0.10 0.10
    core_once m1 [expr {$x - 0.15}] [expr {$core_top - 0.55}] [expr {$x + 0.15}] $core_top
    core_pin $net $x top

    set other [partner_of $name]
    set high [tcl::mathfunc::max {*}[lmap {strip offset first last} $strips {
        expr {$strip eq $name ? $bar_y + $offset : -99}}]]
    set net [dict get $device($other) S]
    core_once m2 [expr {-$x - 0.1}] 0.10 [expr {-$x + 0.1}] [expr {$high + 0.1}]
    core_box 0 via1 [expr {-$x}] 0.25 0.10 0.10
    core_once m1 [expr {-$x - 0.15}] 0 [expr {-$x + 0.15}] 0.40
    core_pin $net [expr {-$x}] bottom
}
set core_half_width [expr {-$line_x0 + 6 * $line_pitch + 0.4}]

# Whole stack from the bottom: the N side's rows mirrored, then the P side's
set rows {}
set count [expr {[llength $half_rows] / 4}]
for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
    lassign [lrange $half_rows [expr {4 * $index}] [expr {4 * $index + 3}]] row kind side tokens
    set image {}
    foreach token $tokens {
        set bare [string trimright $token ']
        if {$token in {| ||}} {
            lappend image $token
        } elseif {[partner_of $bare] ne ""} {
            lappend image [string map [list $bare [partner_of $bare]] $token]
        } else {
            lappend image "~$bare"
        }
    }
    lappend rows [string map {_p _n} $row] $kind [expr {$side eq "s" ? "n" : "s"}] $image
}
lappend rows core hand x {}
lappend rows {*}$half_rows

# Whether a run of fingers, up to the next break, abuts when its first has left_net on the left
proc run_fits {tokens left_net} {
    global device
    set width [dict get $device([string trim [lindex $tokens 0] ~']) w]
    foreach token $tokens {
        if {$token in {| ||}} { break }
        set token [string trim $token ~']
        set nets [list [dict get $device($token) D] [dict get $device($token) S]]
        if {[dict get $device($token) w] != $width || $left_net ni $nets} { return 0 }
        set left_net [expr {$left_net eq [lindex $nets 0] ? [lindex $nets 1] : [lindex $nets 0]}]
    }
    return 1
}

# Place the fingers of each row from x = 0. A finger is {cell origin left right gate};
# a tie is {PTAP x} or {NTAP x}, and an empty place is left out.
foreach {row kind side tokens} $rows {
    set row_fingers($row) {}
    if {$kind eq "hand"} {
        set row_width($row) [expr {2 * $core_half_width}]
        set row_extent($row) [list 0.0 $core_top]
        continue
    }
    set gap 0.0
    set previous {}
    set x_right 0.0
    set bottom 0.0
    set top 0.0
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        if {$token eq "|"} { set gap $break_gap; continue }
        if {$token eq "||"} { set gap $group_gap; continue }
        if {$token in {PTAP NTAP}} {
            set origin [expr {$previous eq "" && $x_right == 0.0 ? 0.0 : $x_right + $gap}]
            lappend row_fingers($row) [list $token [expr {$origin + $tap_size / 2.0}]]
            set x_right [expr {$origin + $tap_size}]
            set previous {}
            set gap 0.0
            continue
        }
        set name [string trim $token ~']
        set this $device($name)
        if {$kind eq "p" && [dict get $this type] ne "p"} { error "$name is not a PMOS in row $row" }
        set cell [finger_cell [dict get $this type] [dict get $this w] [dict get $this l] $side]
        lassign $cell_shape($cell) left right contact_y gate_x gate_y x1 y1 x2 y2
        set drain [dict get $this D]
        set source [dict get $this S]

        # Abut on the left neighbour's right net; after a break, put the source on the left
        # unless the run that follows only fits the other way round or the finger is marked
        if {$previous ne "" && $gap == 0.0} {
            lassign $previous previous_net previous_contact previous_w
            if {$previous_w != [dict get $this w] || $previous_net ni [list $drain $source]} {
                error "$name in row $row shares no diffusion with its left neighbour"
            }
            set left_net $previous_net
            set origin [expr {$previous_contact - $left}]
        } else {
            set first [expr {[string index $token end] eq "'" ? $drain : $source}]
            set other [expr {$first eq $drain ? $source : $drain}]
            set left_net [expr {[run_fits [lrange $tokens $index end] $first] ? $first : $other}]
            set origin [expr {$previous eq "" && $x_right == 0.0 ? -$x1 : $x_right + $gap - $x1}]
        }
        set right_net [expr {$left_net eq $drain ? $source : $drain}]
        if {[string index $token 0] ne "~"} {
            lappend row_fingers($row) [list $cell $origin $left_net $right_net [dict get $this G]]
        }
        set previous [list $right_net [expr {$origin + $right}] [dict get $this w]]
        set x_right [expr {$origin + $x2}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        set gap 0.0
    }
    set row_width($row) $x_right
    set row_extent($row) [list [expr {min($bottom, -$tap_size / 2.0)}] [expr {max($top, $tap_size / 2.0)}]]
}

# Centre the rows on x = 0
foreach {row kind side tokens} $rows {
    set shift [expr {-$row_width($row) / 2.0}]
    set row_fingers($row) [lmap finger $row_fingers($row) {
        lset finger 1 [snap [expr {[lindex $finger 1] + $shift}]]
        set finger
    }]
}
set width [tcl::mathfunc::max {*}[lmap {row kind side tokens} $rows {set row_width($row)}]]

# Pins: net -> {x y row channel}
set nets {}
foreach {row kind side tokens} $rows {
    if {$kind eq "hand"} {
        set channel_parts($row) [list $row.lo row $row.hi]
    } else {
        set channel_parts($row) [expr {$side eq "s" ? [list $row.g row $row.sd] : [list $row.sd row $row.g]}]
    }
    foreach part $channel_parts($row) {
        if {$part ne "row"} { set channel_nets($part) {} }
    }
}
proc add_pin {net x y row channel} {
    global nets net_pins channel_nets
    lappend net_pins($net) [list [snap $x] $y $row $channel]
    if {[lsearch $nets $net] < 0} { lappend nets $net }
    if {[lsearch $channel_nets($channel) $net] < 0} { lappend channel_nets($channel) $net }
}
foreach {row kind side tokens} $rows {
    foreach finger $row_fingers($row) {
        if {[lindex $finger 0] in {PTAP NTAP}} {
            add_pin [expr {[lindex $finger 0] eq "PTAP" ? "VSS" : "VDD"}] [lindex $finger 1] 0.0 $row $row.sd
            continue
        }
        lassign $finger cell origin left_net right_net gate_net
        lassign $cell_shape($cell) left right contact_y gate_x gate_y
        add_pin $left_net [expr {$origin + $left}] $contact_y $row $row.sd
        add_pin $right_net [expr {$origin + $right}] $contact_y $row $row.sd
        add_pin $gate_net [expr {$origin + $gate_x}] $gate_y $row $row.g
    }
}

foreach pin $core_pins {
    lassign $pin net x edge
    if {$edge eq "top"} {
        add_pin $net $x $core_top core core.hi
    } else {
        add_pin $net $x 0.0 core core.lo
    }
}

# Abutted fingers give their shared contact twice; keep one pin per place
foreach net $nets {
    set net_pins($net) [lsort -unique $net_pins($net)]
}

# Channels in vertical order; a row owns its gate channel and its source and drain channel
set channels {}
foreach {row kind side tokens} $rows {
    foreach part $channel_parts($row) {
        if {$part ne "row"} {
            lappend channels $part
            # below its row, tracks are counted downwards from the row
            set channel_below($part) [expr {[lsearch $channel_parts($row) $part] == 0}]
        }
    }
}
set index 0
foreach channel $channels {
    set channel_index($channel) $index
    incr index
}
set last_channel [expr {[llength $channels] - 1}]

# The name shared by a net and its mirror image, so that both sides sort alike
proc canonical {net} {
    set other [partner_of $net]
    return [expr {$other ne "" && [string compare $other $net] < 0 ? $other : $net}]
}

# The x that adds the least track length to the net's channels, the nearest to the pins'
# mean x among equals
proc spine_centre {pins} {
    set xs [lmap pin $pins {lindex $pin 0}]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    foreach pin $pins {
        lassign $pin x y row channel
        if {![info exists low($channel)] || $x < $low($channel)} { set low($channel) $x }
        if {![info exists high($channel)] || $x > $high($channel)} { set high($channel) $x }
    }
    set best ""
    foreach x [lsort -real -unique $xs] {
        set cost 0.0
        foreach channel [array names low] {
            set cost [expr {$cost + max(0, $low($channel) - $x) + max(0, $x - $high($channel))}]
        }
        set cost [expr {$cost + 0.001 * abs($x - $mean)}]
        if {$best eq "" || $cost < $best_cost - 1e-9} {
            set best $x
            set best_cost $cost
        }
    }
    return $best
}

# Vertical Metal3 spines for nets in more than one channel. A net and its mirror image share
# one x, and a spine is kept clear of the others and of their mirror images. A spine that
# crosses the core band runs outside it.
proc spine_free {net x first last} {
    global spines spine_pitch last_channel critical channel_index core_half_width
    if {$first <= $channel_index(core.lo) && $last >= $channel_index(core.hi) &&
        abs($x) < $core_half_width + 0.3} {
        return 0
    }
    foreach spine $spines {
        lassign $spine other_x other_first other_last other_net
        set pitch $spine_pitch
        if {$net in $critical && $other_net in $critical} { set pitch [expr {3 * $spine_pitch}] }
        foreach {low high} [list $first $last [expr {$last_channel - $last}] [expr {$last_channel - $first}]] {
            if {abs($other_x - $x) < $pitch - 0.001 && $other_first <= $high && $low <= $other_last} {
                return 0
            }
        }
    }
    return 1
}

# The second-stage outputs and VALID are routed first, and their spines keep three pitches
# apart
set critical {OUTPB OUTNB VALID}
set spines {}
foreach net [concat $critical [lsort -command {apply {{a b} {string compare [canonical $a] [canonical $b]}}} $nets]] {
    if {![info exists net_pins($net)]} { continue }
    if {[info exists net_spine($net)]} { continue }
    set used [lsort -integer -unique [lmap pin $net_pins($net) {set channel_index([lindex $pin 3])}]]
    if {[llength $used] < 2} { continue }
    set first [lindex $used 0]
    set last [lindex $used end]
    set centre [spine_centre $net_pins($net)]

    # OUTPB and OUTNB share their channels, so they cannot share an x; they stand equally
    # far to either side of the middle of their best places
    set other [partner_of $net]
    if {[info exists reserved($net)]} {
        set centre $reserved($net)
    } elseif {$net in $critical && $other ni [list "" $net] && [info exists net_pins($other)]} {
        set other_used [lmap pin $net_pins($other) {set channel_index([lindex $pin 3])}]
        if {[tcl::mathfunc::min {*}$other_used] <= $last && $first <= [tcl::mathfunc::max {*}$other_used]} {
            set middle [expr {($centre + [spine_centre $net_pins($other)]) / 2.0}]
            set centre [expr {$middle - 1.5 * $spine_pitch}]
            set reserved($other) [expr {$middle + 1.5 * $spine_pitch}]
        }
    }
    for {set step 0} {$step < 200} {incr step} {
        set x [snap [expr {$centre + (($step + 1) / 2) * ($step % 2 ? 1 : -1) * $spine_pitch}]]
        if {[spine_free $net $x $first $last]} { break }
    }
    lappend spines [list $x $first $last $net]
    set net_spine($net) [list $x $first $last]
    if {$other ne "" && $other ne $net && [info exists net_pins($other)] &&
        [lsort -integer -unique [lmap pin $net_pins($other) {set channel_index([lindex $pin 3])}]] eq
        [lsort -integer [lmap index $used {expr {$last_channel - $index}}]] &&
        ($last < $last_channel - $last || $first > $last_channel - $first)} {
        set mirror [list $x [expr {$last_channel - $last}] [expr {$last_channel - $first}]]
        lappend spines [concat $mirror $other]
        set net_spine($other) $mirror
    }
}

# Whether a segment fits on a track; a second-stage output also keeps the tracks beside
# it free of other nets
proc track_clear {tracks track net left right} {
    global critical
    foreach neighbour [list [expr {$track - 1}] $track [expr {$track + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $tracks]} { continue }
        foreach segment [lindex $tracks $neighbour] {
            lassign $segment segment_left segment_right segment_net
            if {$neighbour != $track && $segment_net ni $critical && $net ni $critical} { continue }
            if {$segment_left < $right + 0.3 && $left < $segment_right + 0.3} { return 0 }
        }
    }
    return 1
}

# Metal2 tracks, one net per track segment, track 0 nearest its row. The second-stage
# outputs are taken first, then the longest segments, each into the first track where
# it fits, which the mirror image repeats.
foreach channel [lreverse $channels] {
    set intervals {}
    foreach net $channel_nets($channel) {
        set xs {}
        foreach pin $net_pins($net) {
            if {[lindex $pin 3] eq $channel} { lappend xs [lindex $pin 0] }
        }
        if {[info exists net_spine($net)]} { lappend xs [lindex $net_spine($net) 0] }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$right - $left < 0.8} {
            set middle [expr {($left + $right) / 2.0}]
            set left [expr {$middle - 0.4}]
            set right [expr {$middle + 0.4}]
        }
        lappend intervals [list $net $left $right [expr {$right - $left}] [canonical $net] \
            [expr {$net in $critical ? 0 : 1}]]
    }
    set ordered [lsort -command {apply {{a b} {
        foreach index {5 3 1} sign {1 -1 1} {
            set difference [expr {$sign * ([lindex $a $index] - [lindex $b $index])}]
            if {abs($difference) > 1e-6} { return [expr {$difference > 0 ? 1 : -1}] }
        }
        return [string compare [lindex $a 4] [lindex $b 4]]
    }}} $intervals]
    # Below the centre, a net first tries the track that its mirror image took above
    set tracks {}
    set image [lindex $channels [expr {$last_channel - $channel_index($channel)}]]
    set first_pass {}
    set second_pass {}
    foreach interval $ordered {
        set mirror [partner_of [lindex $interval 0]]
        if {$mirror eq ""} { set mirror [lindex $interval 0] }
        if {$channel_index($channel) < $last_channel / 2.0 && [info exists track_of($image,$mirror)]} {
            lappend first_pass [concat $interval [lindex $track_of($image,$mirror) 0]]
        } else {
            lappend second_pass [concat $interval 0]
        }
    }
    foreach interval [concat $first_pass $second_pass] {
        lassign $interval net left right
        set track [lindex $interval end]
        while {![track_clear $tracks $track $net $left $right]} { incr track }
        while {[llength $tracks] <= $track} { lappend tracks {} }
        lset tracks $track [concat [lindex $tracks $track] [list [list $left $right $net]]]
        set track_of($channel,$net) [list $track $left $right]
    }
    set channel_tracks($channel) [llength $tracks]
}

# A channel and its mirror image take the height of the fuller one, so that both sides
# of the block stay alike
foreach channel $channels {
    set image [lindex $channels [expr {$last_channel - $channel_index($channel)}]]
    set height_tracks($channel) [expr {max($channel_tracks($channel), $channel_tracks($image))}]
}

# Stack rows and channels from the bottom
set y 0.0
foreach {row kind side tokens} $rows {
    lassign $row_extent($row) bottom top
    foreach part $channel_parts($row) {
        if {$part eq "row"} {
            set row_y($row) [snap [expr {$y - $bottom}]]
            set row_span($row) [list $y [expr {$y + $top - $bottom}]]
            set y [expr {$y + $top - $bottom}]
        } else {
            set height [expr {2 * $channel_margin + max(0, $height_tracks($part) - 1) * $track_pitch}]
            set channel_span($part) [list $y [expr {$y + $height}]]
            set y [expr {$y + $height}]
        }
    }
}

proc track_y {channel net} {
    global channel_span channel_below track_of track_pitch channel_margin
    set track [lindex $track_of($channel,$net) 0]
    lassign $channel_span($channel) bottom top
    if {$channel_below($channel)} {
        return [snap [expr {$top - $channel_margin - $track * $track_pitch}]]
    }
    return [snap [expr {$bottom + $channel_margin + $track * $track_pitch}]]
}

# Draw the fingers and the ties
load comparator
box values 0 0 0 0
foreach {row kind side tokens} $rows {
    foreach finger $row_fingers($row) {
        lassign $finger cell origin
        set y $row_y($row)
        if {$cell in {PTAP NTAP}} {
            set size [expr {$tap_size / 2.0}]
            if {$cell eq "PTAP"} { set layers {psd psc} } else { set layers {nsd nsc} }
            paint_rect [lindex $layers 0] [expr {$origin - $size}] [expr {$y - $size}] [expr {$origin + $size}] [expr {$y + $size}]
            paint_rect [lindex $layers 1] [expr {$origin - 0.08}] [expr {$y - 0.08}] [expr {$origin + 0.08}] [expr {$y + 0.08}]
            paint_rect m1 [expr {$origin - 0.13}] [expr {$y - 0.13}] [expr {$origin + 0.13}] [expr {$y + 0.13}]
            continue
        }
        getcell $cell child 0 0 parent ${origin}um ${y}um
    }
}

# The core band
foreach cell $core_cells {
    lassign $cell name x y
    getcell $name child 0 0 parent ${x}um [snap [expr {$row_y(core) + $y}]]um
}
# contacts go last, since painting a layer over a contact replaces the contact
set contact_layers {polycont psc nsc via1}
foreach pass {0 1} {
    foreach shape $core_shapes {
        lassign $shape layer x1 y1 x2 y2
        if {($layer in $contact_layers) != $pass} { continue }
        paint_rect $layer $x1 [expr {$row_y(core) + $y1}] $x2 [expr {$row_y(core) + $y2}]
    }
}

# In a row of kind n, one well over each group of PMOS fingers and well ties
foreach {row kind side tokens} $rows {
    if {$kind ne "n"} { continue }
    set groups {}
    set open 0
    foreach finger $row_fingers($row) {
        lassign $finger cell origin
        if {$cell eq "NTAP"} {
            set extent [list [expr {$origin - $tap_size / 2.0}] [expr {$origin + $tap_size / 2.0}] \
                [expr {-$tap_size / 2.0}] [expr {$tap_size / 2.0}]]
        } elseif {[string index $cell 0] eq "p"} {
            lassign $cell_shape($cell) left right contact_y gate_x gate_y x1 y1 x2 y2
            set extent [list [expr {$origin + $x1}] [expr {$origin + $x2}] $y1 $y2]
        } else {
            set open 0
            continue
        }
        # wells closer than the minimum substrate width between them are joined
        if {$open && [lindex $extent 0] - [lindex $groups end 1] < 2.0} {
            lassign [lindex $groups end] gx1 gx2 gy1 gy2
            lset groups end [list $gx1 [lindex $extent 1] [expr {min($gy1, [lindex $extent 2])}] \
                [expr {max($gy2, [lindex $extent 3])}]]
        } else {
            lappend groups $extent
            set open 1
        }
    }
    foreach group $groups {
        lassign $group gx1 gx2 gy1 gy2
        paint_rect nwell [expr {$gx1 - $well_margin}] [expr {$row_y($row) + $gy1 - $well_margin}] \
            [expr {$gx2 + $well_margin}] [expr {$row_y($row) + $gy2 + $well_margin}]
    }
}

# One well over each group of PMOS rows and their channels
set well_bottom ""
set half_width [expr {$width / 2.0}]
foreach {row kind side tokens} [concat $rows {end n n {}}] {
    if {$kind eq "p"} {
        set parts [lmap part $channel_parts($row) {expr {$part eq "row" ? $row_span($row) : $channel_span($part)}}]
        if {$well_bottom eq ""} { set well_bottom [lindex $parts 0 0] }
        set well_top [lindex $parts end 1]
        # at the ends of the block the well reaches past the outer ties
        if {$row eq [lindex $rows 0]} { set well_bottom [expr {$well_bottom - $well_margin}] }
        if {$row eq [lindex $rows end-3]} { set well_top [expr {$well_top + $well_margin}] }
    } elseif {$well_bottom ne ""} {
        paint_rect nwell [expr {-$half_width - $well_margin}] $well_bottom \
            [expr {$half_width + $well_margin}] $well_top
        set well_bottom ""
    }
}

foreach net $nets {
    # Pins: Metal1 from the contact straight to the track, Via1 onto it
    foreach pin $net_pins($net) {
        lassign $pin x py row channel
        set y [snap [expr {$row_y($row) + $py}]]
        set ty [track_y $channel $net]
        set up [expr {$ty > $y ? 1 : -1}]
        paint_rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.15 * $up}]
        paint_via via1 $x $ty
    }

    # Tracks, then the spine that joins them
    foreach channel $channels {
        if {![info exists track_of($channel,$net)]} { continue }
        lassign $track_of($channel,$net) track left right
        set ty [track_y $channel $net]
        paint_rect m2 $left [expr {$ty - 0.1}] $right [expr {$ty + 0.1}]
        if {[info exists net_spine($net)]} { paint_via via2 [lindex $net_spine($net) 0] $ty }
    }
    if {[info exists net_spine($net)]} {
        lassign $net_spine($net) x first last
        set y1 [track_y [lindex $channels $first] $net]
        set y2 [track_y [lindex $channels $last] $net]
        if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
        paint_rect m3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    }
}

# Port labels on each port's first Metal2 track
set index 1
foreach port $ports {
    foreach channel $channels {
        if {[info exists track_of($channel,$port)]} { break }
    }
    lassign $track_of($channel,$port) track left right
    set ty [track_y $channel $port]
    box values [snap $left]um [snap [expr {$ty - 0.1}]]um [snap [expr {$left + 0.4}]]um [snap [expr {$ty + 0.1}]]um
    label $port c m2
    select area label
    port make $index
    incr index
}

select top cell
puts "comparator: [llength $nets] nets, [llength $spines] spines, core at y $row_y(core), box [box size]"
save comparator
gds write comparator.gds
quit -noprompt
