# divsar comparator layout, drawn finger by finger with the kit's MOS generator

# Devices as in xschem/comparator.sch, with the width of one finger. A device drawn with
# several fingers is one schematic device, which LVS merges back, so the fingers placed in
# the rows below must add up to the schematic's width. Dummies have every terminal on a rail.
# Columns: name type finger_w l drain gate source
set devices {
    M1    n 0.25  0.30  DP    INP   TAIL
    M2    n 0.25  0.30  DN    INN   TAIL
    M3    n 0.25  0.30  XP    XN    DP
    M4    n 0.25  0.30  XN    XP    DN
    M0    n 2     0.13  TAIL  CLK   VSS
    DN1   n 0.25  0.30  VSS   VSS   VSS

    M5    p 0.15  0.20  XP    XN    VDD
    M6    p 0.15  0.20  XN    XP    VDD
    MR1   p 0.15  0.13  DP    CLK   VDD
    MR2   p 0.15  0.13  DN    CLK   VDD
    MR3   p 0.15  0.13  XP    CLK   VDD
    MR4   p 0.15  0.13  XN    CLK   VDD
    DP1   p 0.15  0.20  VDD   VDD   VDD

    MBP1N n 0.15  0.13  OUTP  XP    VSS
    MBP2N n 0.50  0.13  OUTPB OUTP  VSS
    MBN1N n 0.15  0.13  OUTN  XN    VSS
    MBN2N n 0.50  0.13  OUTNB OUTN  VSS
    MV1   n 0.60  0.13  VALID OUTPB VM
    MV2   n 0.60  0.13  VM    OUTNB VSS
    MSN   n 0.15  0.13  T6B   T6    VSS
    MBP1P p 1     0.13  OUTP  XP    VDD
    MBP2P p 1     0.13  OUTPB OUTP  VDD
    MBN1P p 1     0.13  OUTN  XN    VDD
    MBN2P p 1     0.13  OUTNB OUTN  VDD
    MV3   p 0.60  0.13  VALID OUTPB VDD
    MV4   p 0.60  0.13  VALID OUTNB VDD
    MSP   p 0.30  0.13  T6B   T6    VDD

    MCP0  n 0.15  0.15  SP0   DP    SP0
    MCP1  n 0.30  0.15  SP1   DP    SP1
    MCP2  n 0.60  0.15  SP2   DP    SP2
    MCP3  n 1.16  0.15  SP3   DP    SP3
    MCP4  n 1.14  0.15  SP4   DP    SP4
    MCP5  n 1.115 0.15  SP5   DP    SP5
    MCN0  n 0.15  0.15  SN0   DN    SN0
    MCN1  n 0.30  0.15  SN1   DN    SN1
    MCN2  n 0.60  0.15  SN2   DN    SN2
    MCN3  n 1.16  0.15  SN3   DN    SN3
    MCN4  n 1.14  0.15  SN4   DN    SN4
    MCN5  n 1.115 0.15  SN5   DN    SN5

    MSP0  n 0.15  0.13  SP0   T0    PSEL
    MSP1  n 0.30  0.13  SP1   T1    PSEL
    MSP2  n 0.60  0.13  SP2   T2    PSEL
    MSP3  n 1.16  0.13  SP3   T3    PSEL
    MSP4  n 1.14  0.13  SP4   T4    PSEL
    MSP5  n 1.115 0.13  SP5   T5    PSEL
    MSN0  n 0.15  0.13  SN0   T0    NSEL
    MSN1  n 0.30  0.13  SN1   T1    NSEL
    MSN2  n 0.60  0.13  SN2   T2    NSEL
    MSN3  n 1.16  0.13  SN3   T3    NSEL
    MSN4  n 1.14  0.13  SN4   T4    NSEL
    MSN5  n 1.115 0.13  SN5   T5    NSEL
    MGP   n 1     0.13  PSEL  T6B   VSS
    MGN   n 1     0.13  NSEL  T6    VSS

    MUP0  p 0.15  0.13  SP0   T0    VDD
    MUP1  p 0.15  0.13  SP1   T1    VDD
    MUP2  p 0.15  0.13  SP2   T2    VDD
    MUP3  p 0.15  0.13  SP3   T3    VDD
    MUP4  p 0.15  0.13  SP4   T4    VDD
    MUP5  p 0.15  0.13  SP5   T5    VDD
    MUN0  p 0.15  0.13  SN0   T0    VDD
    MUN1  p 0.15  0.13  SN1   T1    VDD
    MUN2  p 0.15  0.13  SN2   T2    VDD
    MUN3  p 0.15  0.13  SN3   T3    VDD
    MUN4  p 0.15  0.13  SN4   T4    VDD
    MUN5  p 0.15  0.13  SN5   T5    VDD
    MKP   p 0.50  0.13  PSEL  T6B   VDD
    MKN   p 0.50  0.13  NSEL  T6    VDD
    MHP0  p 0.15  1     SP0   T6B   VDD
    MHP1  p 0.15  1     SP1   T6B   VDD
    MHP2  p 0.15  1     SP2   T6B   VDD
    MHP3  p 0.15  1     SP3   T6B   VDD
    MHP4  p 0.15  1     SP4   T6B   VDD
    MHP5  p 0.15  1     SP5   T6B   VDD
    MHN0  p 0.15  1     SN0   T6    VDD
    MHN1  p 0.15  1     SN1   T6    VDD
    MHN2  p 0.15  1     SN2   T6    VDD
    MHN3  p 0.15  1     SN3   T6    VDD
    MHN4  p 0.15  1     SN4   T6    VDD
    MHN5  p 0.15  1     SN5   T6    VDD
}

# Rows from the bottom: name, kind (n, p, or a ptap or ntap strip), the side that faces
# the gate channel (a strip's only channel), and the fingers from left to right.
# Neighbouring fingers of equal width share the diffusion of their common net; a bar
# breaks the diffusion and a double bar leaves a wider gap between groups.
set rows {
    tap_low  ntap n {}
    hold     p    n {MHP5 MHP4 | MHP3 MHP2 | MHP1 MHP0 || MHN0 MHN1 | MHN2 MHN3 | MHN4 MHN5}
    pullup   p    s {MUP5 MUP4 | MUP3 MUP2 | MUP1 MUP0 | MKP || MSP || MKN | MUN0 MUN1 | MUN2 MUN3 | MUN4 MUN5}
    tap_mid  ptap s {}
    switch   n    s {MSP5 MSP5 MSP5 MSP5 | MSP4 MSP4 | MSP3 | MSP2 | MSP1 | MSP0 | MGP MGP MGP MGP ||
                     MSN ||
                     MGN MGN MGN MGN | MSN0 | MSN1 | MSN2 | MSN3 | MSN4 MSN4 | MSN5 MSN5 MSN5 MSN5}
    varactor n    n {MCP5 MCP5 MCP5 MCP5 | MCP4 MCP4 | MCP3 | MCP2 | MCP1 | MCP0 ||
                     M0 M0 M0 M0 ||
                     MCN0 | MCN1 | MCN2 | MCN3 | MCN4 MCN4 | MCN5 MCN5 MCN5 MCN5}
    core_low n    n {M4 M2 M1 M1 M2 M4}
    core_high n   s {MV1 MV2 | MBP2N | MBP1N || M3 M1 M2 M2 M1 M3 || MBN1N | MBN2N}
    latch    p    n {MR1 MR3 M5 M5 | M6 M6 MR4 MR2}
    output   p    s {MBP2P MBP1P | MV3 MV4 | MBN1P MBN2P}
    tap_high ntap s {}
}

# Ports in the schematic's order
set ports {VDD VSS CLK INP INN OUTP OUTN OUTPB OUTNB VALID T6 T5 T4 T3 T2 T1 T0}

# Spacing in um
set break_gap 0.40
set group_gap 1.00
set track_pitch 0.42
set channel_margin 0.30
set spine_pitch 0.50
set tap_pitch 3.0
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

# Start from empty cells, since load would read back the last run's
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

foreach {name type w l drain gate source} $devices {
    set device($name) [dict create type $type w $w l $l D $drain G $gate S $source]
}

# Whether a run of fingers, up to the next break, abuts when its first has left_net on the left
proc run_fits {tokens left_net} {
    global device
    set width [dict get $device([lindex $tokens 0]) w]
    foreach token $tokens {
        if {$token in {| ||}} { break }
        set nets [list [dict get $device($token) D] [dict get $device($token) S]]
        if {[dict get $device($token) w] != $width || $left_net ni $nets} { return 0 }
        set left_net [expr {$left_net eq [lindex $nets 0] ? [lindex $nets 1] : [lindex $nets 0]}]
    }
    return 1
}

# Place the fingers of each row from x = 0; nets: net -> {x y row channel role}
set nets {}
proc add_pin {net x y row channel role} {
    global nets net_pins channel_nets
    lappend net_pins($net) [list [snap $x] $y $row $channel $role]
    if {[lsearch $nets $net] < 0} { lappend nets $net }
    if {[lsearch $channel_nets($channel) $net] < 0} { lappend channel_nets($channel) $net }
}

foreach {row kind side tokens} $rows {
    set channel_nets($row.g) {}
    set channel_nets($row.sd) {}
    set row_fingers($row) {}
    if {$kind in {ptap ntap}} { continue }

    set gap 0.0
    set previous {}
    set x_right 0.0
    set bottom 0.0
    set top 0.0
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        if {$token eq "|"} { set gap $break_gap; continue }
        if {$token eq "||"} { set gap $group_gap; continue }
        set this $device($token)
        if {[dict get $this type] ne $kind} { error "$token is not of kind $kind in row $row" }
        set cell [finger_cell $kind [dict get $this w] [dict get $this l] $side]
        lassign $cell_shape($cell) left right contact_y gate_x gate_y x1 y1 x2 y2
        set drain [dict get $this D]
        set source [dict get $this S]

        # Abut on the left neighbour's right net; after a break, put the source on the left
        # unless the run of abutted fingers that follows only fits the other way round
        if {$previous ne "" && $gap == 0.0} {
            lassign $previous previous_net previous_contact previous_w
            if {$previous_w != [dict get $this w] || $previous_net ni [list $drain $source]} {
                error "$token in row $row shares no diffusion with its left neighbour"
            }
            set left_net $previous_net
            set origin [expr {$previous_contact - $left}]
        } else {
            set left_net [expr {[run_fits [lrange $tokens $index end] $source] ? $source : $drain}]
            set origin [expr {$previous eq "" ? -$x1 : $x_right + $gap - $x1}]
        }
        set right_net [expr {$left_net eq $drain ? $source : $drain}]
        lappend row_fingers($row) [list $cell $origin $left_net $right_net [dict get $this G]]
        set previous [list $right_net [expr {$origin + $right}] [dict get $this w]]
        set x_right [expr {$origin + $x2}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        set gap 0.0
    }
    set row_width($row) $x_right
    set row_extent($row) [list $bottom $top]
}

# Centre the rows on x = 0; the taps span the widest row
set width [tcl::mathfunc::max {*}[lmap {row kind side tokens} $rows {
    expr {[info exists row_width($row)] ? $row_width($row) : 0}}]]
foreach {row kind side tokens} $rows {
    if {$kind in {ptap ntap}} {
        set row_extent($row) {-0.25 0.25}
        continue
    }
    set shift [expr {-$row_width($row) / 2.0}]
    set row_fingers($row) [lmap finger $row_fingers($row) {
        lset finger 1 [snap [expr {[lindex $finger 1] + $shift}]]
        set finger
    }]
}

# Pins in row coordinates; a tap strip has a pin every tap_pitch
foreach {row kind side tokens} $rows {
    if {$kind in {ptap ntap}} {
        set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
        set count [expr {int($width / $tap_pitch) / 2}]
        for {set step -$count} {$step <= $count} {incr step} {
            add_pin $net [expr {$step * $tap_pitch}] 0.0 $row $row.g T
        }
        continue
    }
    foreach finger $row_fingers($row) {
        lassign $finger cell origin left_net right_net gate_net
        lassign $cell_shape($cell) left right contact_y gate_x gate_y
        add_pin $left_net [expr {$origin + $left}] $contact_y $row $row.sd D
        add_pin $right_net [expr {$origin + $right}] $contact_y $row $row.sd D
        add_pin $gate_net [expr {$origin + $gate_x}] $gate_y $row $row.g G
    }
}

# Abutted fingers give their shared contact twice; keep one pin per place
foreach net $nets {
    set net_pins($net) [lsort -unique $net_pins($net)]
}

# Channels in vertical order; a row owns its gate channel and its source and drain channel
set channels {}
foreach {row kind side tokens} $rows {
    if {$kind in {ptap ntap}} {
        set channel_parts($row) [expr {$side eq "s" ? [list $row.g row] : [list row $row.g]}]
    } else {
        set channel_parts($row) [expr {$side eq "s" ? [list $row.g row $row.sd] : [list $row.sd row $row.g]}]
    }
    foreach part $channel_parts($row) {
        if {$part ne "row"} {
            lappend channels $part
            # below its row: tracks are counted downwards from the row
            set channel_below($part) [expr {[lsearch $channel_parts($row) $part] == 0}]
        }
    }
}
set index 0
foreach channel $channels {
    set channel_index($channel) $index
    incr index
}

# Vertical Metal3 spines for nets in more than one channel, at the pins' mean x
set spines {}
foreach net $nets {
    set used {}
    set xs {}
    foreach pin $net_pins($net) {
        lappend used $channel_index([lindex $pin 3])
        lappend xs [lindex $pin 0]
    }
    set used [lsort -integer -unique $used]
    if {[llength $used] < 2} { continue }
    set first [lindex $used 0]
    set last [lindex $used end]
    set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    for {set step 0} {$step < 60} {incr step} {
        set x [snap [expr {$centre + (($step + 1) / 2) * ($step % 2 ? 1 : -1) * $spine_pitch}]]
        set free 1
        foreach spine $spines {
            lassign $spine other_x other_first other_last
            if {abs($other_x - $x) < $spine_pitch - 0.001 && $other_first <= $last && $first <= $other_last} {
                set free 0
            }
        }
        if {$free} { break }
    }
    lappend spines [list $x $first $last]
    set net_spine($net) [list $x $first $last]
}

# Metal2 tracks by the left-edge rule, one net per track segment; track 0 is nearest its row
foreach channel $channels {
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
        lappend intervals [list $net $left $right]
    }
    set track_ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net left right
        set track 0
        while {$track < [llength $track_ends] && [lindex $track_ends $track] + 0.3 > $left} { incr track }
        if {$track == [llength $track_ends]} { lappend track_ends $right } else { lset track_ends $track $right }
        set track_of($channel,$net) [list $track $left $right]
    }
    set channel_tracks($channel) [llength $track_ends]
}

foreach channel $channels { puts "channel $channel: $channel_tracks($channel) tracks, $channel_nets($channel)" }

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
            set height [expr {2 * $channel_margin + max(0, $channel_tracks($part) - 1) * $track_pitch}]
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

# Draw the fingers
load comparator
box values 0 0 0 0
foreach {row kind side tokens} $rows {
    foreach finger $row_fingers($row) {
        lassign $finger cell origin
        getcell $cell child 0 0 parent ${origin}um $row_y($row)um
    }
}

# Tap strips across the widest row
set half [expr {$width / 2.0 + 0.3}]
foreach {row kind side tokens} $rows {
    if {$kind eq "ptap"} {
        paint_rect psd -$half [expr {$row_y($row) - 0.15}] $half [expr {$row_y($row) + 0.15}]
        paint_rect psc [expr {0.07 - $half}] [expr {$row_y($row) - 0.08}] [expr {$half - 0.07}] [expr {$row_y($row) + 0.08}]
    } elseif {$kind eq "ntap"} {
        paint_rect nsd -$half [expr {$row_y($row) - 0.15}] $half [expr {$row_y($row) + 0.15}]
        paint_rect nsc [expr {0.07 - $half}] [expr {$row_y($row) - 0.08}] [expr {$half - 0.07}] [expr {$row_y($row) + 0.08}]
    }
    if {$kind in {ptap ntap}} {
        paint_rect m1 [expr {0.02 - $half}] [expr {$row_y($row) - 0.13}] [expr {$half - 0.02}] [expr {$row_y($row) + 0.13}]
    }
}

# One well over each group of PMOS rows with their channels and VDD strip
set well_bottom ""
foreach {row kind side tokens} [concat $rows {end n n {}}] {
    if {$kind in {p ntap}} {
        set parts [lmap part $channel_parts($row) {expr {$part eq "row" ? $row_span($row) : $channel_span($part)}}]
        if {$well_bottom eq ""} { set well_bottom [lindex $parts 0 0] }
        set well_top [lindex $parts end 1]
        # the VDD strips at the ends of the block need the well around them too
        if {$row eq [lindex $rows 0]} { set well_bottom [expr {$well_bottom - $well_margin}] }
        if {$row eq [lindex $rows end-3]} { set well_top [expr {$well_top + $well_margin}] }
    } elseif {$well_bottom ne ""} {
        paint_rect nwell [expr {-$half - $well_margin}] $well_bottom [expr {$half + $well_margin}] $well_top
        set well_bottom ""
    }
}

foreach net $nets {
    # Pins: Metal1 from the contact straight to the track, Via1 onto it
    foreach pin $net_pins($net) {
        lassign $pin x py row channel role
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
puts "comparator: [llength $nets] nets, [llength $spines] spines, box [box size]"
save comparator
gds write comparator.gds
quit -noprompt
