# divsar comparator layout, drawn with the kit's MOS generator

# Devices as in xschem/comparator.sch. A split device (M1A, M1B) is one schematic device
# of twice the width, which LVS merges back. Dummies have every terminal on VSS or VDD.
# Columns: name type w l ng drain gate source bulk row mirror
set devices {
    DN1   n 0.50 0.30 1  VSS  VSS   VSS  VSS  core_n   0
    M3A   n 0.25 0.30 1  XP   XN    DP   VSS  core_n   0
    M4A   n 0.25 0.30 1  XN   XP    DN   VSS  core_n   0
    M1A   n 0.50 0.30 1  DP   INP   TAIL VSS  core_n   0
    M2A   n 0.50 0.30 1  DN   INN   TAIL VSS  core_n   0
    M0    n 8    0.13 4  TAIL CLK   VSS  VSS  core_n   0
    M2B   n 0.50 0.30 1  DN   INN   TAIL VSS  core_n   1
    M1B   n 0.50 0.30 1  DP   INP   TAIL VSS  core_n   1
    M4B   n 0.25 0.30 1  XN   XP    DN   VSS  core_n   1
    M3B   n 0.25 0.30 1  XP   XN    DP   VSS  core_n   1
    DN2   n 0.50 0.30 1  VSS  VSS   VSS  VSS  core_n   1

    DP1   p 0.30 0.20 1  VDD  VDD   VDD  VDD  core_p   0
    M5A   p 0.15 0.20 1  XP   XN    VDD  VDD  core_p   0
    M6A   p 0.15 0.20 1  XN   XP    VDD  VDD  core_p   0
    MR3   p 0.15 0.13 1  XP   CLK   VDD  VDD  core_p   0
    MR1   p 0.15 0.13 1  DP   CLK   VDD  VDD  core_p   0
    MR2   p 0.15 0.13 1  DN   CLK   VDD  VDD  core_p   1
    MR4   p 0.15 0.13 1  XN   CLK   VDD  VDD  core_p   1
    M6B   p 0.15 0.20 1  XN   XP    VDD  VDD  core_p   1
    M5B   p 0.15 0.20 1  XP   XN    VDD  VDD  core_p   1
    DP2   p 0.30 0.20 1  VDD  VDD   VDD  VDD  core_p   1

    MBP1N n 0.15 0.13 1  OUTP  XP    VSS  VSS out_n   0
    MBP2N n 0.50 0.13 1  OUTPB OUTP  VSS  VSS out_n   0
    MV1   n 0.60 0.13 1  VALID OUTPB VM   VSS out_n   0
    MV2   n 0.60 0.13 1  VM    OUTNB VSS  VSS out_n   1
    MBN2N n 0.50 0.13 1  OUTNB OUTN  VSS  VSS out_n   1
    MBN1N n 0.15 0.13 1  OUTN  XN    VSS  VSS out_n   1
    MSN   n 0.15 0.13 1  T6B   T6    VSS  VSS out_n   1

    MBP1P p 1    0.13 1  OUTP  XP    VDD  VDD out_p   0
    MBP2P p 1    0.13 1  OUTPB OUTP  VDD  VDD out_p   0
    MV3   p 0.60 0.13 1  VALID OUTPB VDD  VDD out_p   0
    MV4   p 0.60 0.13 1  VALID OUTNB VDD  VDD out_p   1
    MBN2P p 1    0.13 1  OUTNB OUTN  VDD  VDD out_p   1
    MBN1P p 1    0.13 1  OUTN  XN    VDD  VDD out_p   1
    MSP   p 0.30 0.13 1  T6B   T6    VDD  VDD out_p   1

    MCP2  n 0.60 0.15 1  SP2  DP    SP2  VSS  trim_lo  0
    MSP2  n 0.60 0.13 1  SP2  T2    PSEL VSS  trim_lo  0
    MCP1  n 0.30 0.15 1  SP1  DP    SP1  VSS  trim_lo  0
    MSP1  n 0.30 0.13 1  SP1  T1    PSEL VSS  trim_lo  0
    MCP0  n 0.15 0.15 1  SP0  DP    SP0  VSS  trim_lo  0
    MSP0  n 0.15 0.13 1  SP0  T0    PSEL VSS  trim_lo  0
    MGP   n 4    0.13 4  PSEL T6B   VSS  VSS  trim_lo  0
    MGN   n 4    0.13 4  NSEL T6    VSS  VSS  trim_lo  1
    MSN0  n 0.15 0.13 1  SN0  T0    NSEL VSS  trim_lo  1
    MCN0  n 0.15 0.15 1  SN0  DN    SN0  VSS  trim_lo  1
    MSN1  n 0.30 0.13 1  SN1  T1    NSEL VSS  trim_lo  1
    MCN1  n 0.30 0.15 1  SN1  DN    SN1  VSS  trim_lo  1
    MSN2  n 0.60 0.13 1  SN2  T2    NSEL VSS  trim_lo  1
    MCN2  n 0.60 0.15 1  SN2  DN    SN2  VSS  trim_lo  1

    MCP5  n 4.46 0.15 4  SP5  DP    SP5  VSS  trim_hi  0
    MSP5  n 4.46 0.13 4  SP5  T5    PSEL VSS  trim_hi  0
    MCP4  n 2.28 0.15 2  SP4  DP    SP4  VSS  trim_hi  0
    MSP4  n 2.28 0.13 2  SP4  T4    PSEL VSS  trim_hi  0
    MCP3  n 1.16 0.15 1  SP3  DP    SP3  VSS  trim_hi  0
    MSP3  n 1.16 0.13 1  SP3  T3    PSEL VSS  trim_hi  0
    MSN3  n 1.16 0.13 1  SN3  T3    NSEL VSS  trim_hi  1
    MCN3  n 1.16 0.15 1  SN3  DN    SN3  VSS  trim_hi  1
    MSN4  n 2.28 0.13 2  SN4  T4    NSEL VSS  trim_hi  1
    MCN4  n 2.28 0.15 2  SN4  DN    SN4  VSS  trim_hi  1
    MSN5  n 4.46 0.13 4  SN5  T5    NSEL VSS  trim_hi  1
    MCN5  n 4.46 0.15 4  SN5  DN    SN5  VSS  trim_hi  1

    MUP5  p 0.15 0.13 1  SP5  T5    VDD  VDD  trim_up  0
    MUP4  p 0.15 0.13 1  SP4  T4    VDD  VDD  trim_up  0
    MUP3  p 0.15 0.13 1  SP3  T3    VDD  VDD  trim_up  0
    MUP2  p 0.15 0.13 1  SP2  T2    VDD  VDD  trim_up  0
    MUP1  p 0.15 0.13 1  SP1  T1    VDD  VDD  trim_up  0
    MUP0  p 0.15 0.13 1  SP0  T0    VDD  VDD  trim_up  0
    MKP   p 0.50 0.13 1  PSEL T6B   VDD  VDD  trim_up  0
    MKN   p 0.50 0.13 1  NSEL T6    VDD  VDD  trim_up  1
    MUN0  p 0.15 0.13 1  SN0  T0    VDD  VDD  trim_up  1
    MUN1  p 0.15 0.13 1  SN1  T1    VDD  VDD  trim_up  1
    MUN2  p 0.15 0.13 1  SN2  T2    VDD  VDD  trim_up  1
    MUN3  p 0.15 0.13 1  SN3  T3    VDD  VDD  trim_up  1
    MUN4  p 0.15 0.13 1  SN4  T4    VDD  VDD  trim_up  1
    MUN5  p 0.15 0.13 1  SN5  T5    VDD  VDD  trim_up  1

    MHP5  p 0.15 1    1  SP5  T6B   VDD  VDD  trim_hold 0
    MHP4  p 0.15 1    1  SP4  T6B   VDD  VDD  trim_hold 0
    MHP3  p 0.15 1    1  SP3  T6B   VDD  VDD  trim_hold 0
    MHP2  p 0.15 1    1  SP2  T6B   VDD  VDD  trim_hold 0
    MHP1  p 0.15 1    1  SP1  T6B   VDD  VDD  trim_hold 0
    MHP0  p 0.15 1    1  SP0  T6B   VDD  VDD  trim_hold 0
    MHN0  p 0.15 1    1  SN0  T6    VDD  VDD  trim_hold 1
    MHN1  p 0.15 1    1  SN1  T6    VDD  VDD  trim_hold 1
    MHN2  p 0.15 1    1  SN2  T6    VDD  VDD  trim_hold 1
    MHN3  p 0.15 1    1  SN3  T6    VDD  VDD  trim_hold 1
    MHN4  p 0.15 1    1  SN4  T6    VDD  VDD  trim_hold 1
    MHN5  p 0.15 1    1  SN5  T6    VDD  VDD  trim_hold 1
}

# Rows from bottom to top, with the side that faces their gate channel
set rows {
    trim_hold s
    trim_up   n
    trim_hi   s
    trim_lo   n
    core_n    s
    core_p    n
    out_n     s
    out_p     n
}

# Ports in the schematic's order
set ports {VDD VSS CLK INP INN OUTP OUTN OUTPB OUTNB VALID T6 T5 T4 T3 T2 T1 T0}

# Spacing in um: between device rings, between tracks, between rows and channels
set device_gap 0.70
set track_pitch 0.48
set channel_margin 0.90
set spine_pitch 0.50

# Helpers
proc snap {x} { return [expr {round($x / 0.005) * 0.005}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc paint_via {layer x y} {
    paint_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Centres and half heights of every rectangle of one layer in a saved .mag, in um
proc mag_rects {file layer} {
    set rects {}
    set inside 0
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            lappend rects [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}] \
                [expr {($y2 - $y1) * 0.0025}]]
        }
    }
    close $handle
    return $rects
}

# One cell per distinct device; its pins are {role x y half_height} in the cell's own um.
# The generator draws no vias: every pin gets its own stack, placed clear of the gate
# contacts, so the guard ring is moved out to make room for it.
proc device_cell {type w l ng gate_side} {
    global cell_pins
    set finger [format %g [expr {round($w / $ng / 0.01) * 0.01}]]
    set name [string map {. p} "${type}_w${finger}_l${l}_ng${ng}_$gate_side"]
    if {[info exists cell_pins($name)]} { return $name }

    if {$type eq "n"} {
        set generator sg13_lv_nmos
        set diffusion ndiffc
        set tap psubdiffcont
    } else {
        set generator sg13_lv_pmos
        set diffusion pdiffc
        set tap nsubdiffcont
    }
    if {$gate_side eq "s"} { set contacts {topc 0 botc 1} } else { set contacts {topc 1 botc 0} }
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${generator}_defaults] $contacts \
        [list w $finger l $l nf $ng guard 1 doports 0 conn_gates [expr {$ng > 1}] \
        viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.65]]
    sg13g2::${generator}_draw $parameters
    select top cell
    set bbox [box values]
    save $name

    # Drains and sources alternate from the left, starting with a drain
    set pins {}
    set role D
    foreach rect [lsort -real -index 0 [mag_rects $name.mag $diffusion]] {
        lappend pins [list $role {*}$rect]
        set role [expr {$role eq "D" ? "S" : "D"}]
    }
    foreach rect [mag_rects $name.mag polycont] {
        lappend pins [list G {*}$rect]
    }

    # Bulk pin on the ring's corner next to the source and drain channel
    set taps [mag_rects $name.mag $tap]
    set left [lindex [lsort -real -index 0 $taps] 0 0]
    set ys [lsort -real [lmap rect $taps {lindex $rect 1}]]
    set corner_y [expr {$gate_side eq "s" ? [lindex $ys end] : [lindex $ys 0]}]
    lappend pins [list B $left $corner_y 0]

    set cell_pins($name) [list {*}$bbox $pins]
    return $name
}

# Generate cells and place rows along x
# Start from empty cells, since load would read back the last run's
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]
foreach {row side} $rows {
    set row_side($row) $side
    set row_members($row) {}
}
foreach {name type w l ng drain gate source bulk row mirror} $devices {
    set cell [device_cell $type $w $l $ng $row_side($row)]
    set device_cell($name) $cell
    set device_nets($name) [dict create D $drain G $gate S $source B $bulk]
    set device_mirror($name) $mirror
    lappend row_members($row) $name
}

foreach {row side} $rows {
    set x 0.0
    set bottom 0.0
    set top 0.0
    foreach name $row_members($row) {
        lassign $cell_pins($device_cell($name)) x1 y1 x2 y2
        set device_x($name) [expr {$device_mirror($name) ? $x + $x2 : $x - $x1}]
        set x [expr {$x + $x2 - $x1 + $device_gap}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    set row_width($row) [expr {$x - $device_gap}]
    set row_extent($row) [list $bottom $top]
}

# Centre the rows on x = 0 so that mirrored pairs sit symmetric
foreach {row side} $rows {
    foreach name $row_members($row) {
        set device_x($name) [snap [expr {$device_x($name) - $row_width($row) / 2.0}]]
    }
}

# Channels in vertical order; each row owns a gate channel and a source and drain channel
set channels {}
foreach {row side} $rows {
    if {$side eq "s"} {
        lappend channels "$row.g" "$row.sd"
    } else {
        lappend channels "$row.sd" "$row.g"
    }
}
set index 0
foreach channel $channels {
    set channel_index($channel) $index
    set channel_nets($channel) {}
    incr index
}

# Pins in top coordinates: net -> {x ylocal row channel}
set nets {}
foreach {row side} $rows {
    foreach name $row_members($row) {
        foreach pin [lindex $cell_pins($device_cell($name)) 4] {
            lassign $pin role px py half
            set net [dict get $device_nets($name) $role]
            set x [expr {$device_mirror($name) ? $device_x($name) - $px : $device_x($name) + $px}]
            set channel [expr {$role eq "G" ? "$row.g" : "$row.sd"}]
            lappend net_pins($net) [list [snap $x] $py $row $channel $role $half]
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            if {[lsearch $channel_nets($channel) $net] < 0} { lappend channel_nets($channel) $net }
        }
    }
}

# Vertical Metal5 spines for nets in more than one channel, at the pins' mean x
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
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10} {
        set x [snap [expr {$centre + $step * $spine_pitch}]]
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

# Metal4 tracks by the left-edge rule, one net per track segment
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
        if {$right - $left < 0.8} { set right [expr {$left + 0.8}] }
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

# Stack rows and channels from the bottom
set y 0.0
foreach {row side} $rows {
    lassign $row_extent($row) bottom top
    set order [expr {$side eq "s" ? [list "$row.g" row "$row.sd"] : [list "$row.sd" row "$row.g"]}]
    foreach part $order {
        if {$part eq "row"} {
            set row_y($row) [expr {$y - $bottom}]
            set y [expr {$y + $top - $bottom}]
        } else {
            set channel_y($part) [expr {$y + $channel_margin}]
            set y [expr {$y + 2 * $channel_margin + max(0, $channel_tracks($part) - 1) * $track_pitch}]
        }
    }
}

# Draw
load comparator
box values 0 0 0 0
foreach {row side} $rows {
    set row_y($row) [snap $row_y($row)]
    foreach name $row_members($row) {
        set orientation [expr {$device_mirror($name) ? "h" : "0"}]
        getcell $device_cell($name) $orientation child 0 0 parent $device_x($name)um $row_y($row)um
    }
}

proc track_y {channel net} {
    global channel_y track_of track_pitch
    return [snap [expr {$channel_y($channel) + [lindex $track_of($channel,$net) 0] * $track_pitch}]]
}

foreach net $nets {
    # Pins: Metal1 out of the contact, Via1, Metal2, Via2 further out, then Metal3 up to the track
    foreach pin $net_pins($net) {
        lassign $pin x py row channel role half
        set y [snap [expr {$row_y($row) + $py}]]
        set ty [track_y $channel $net]
        set up [expr {$ty > $y ? 1 : -1}]
        if {$role eq "B"} {
            set y1 $y
            paint_rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } else {
            set y1 [snap [expr {$y + $up * ($half + 0.25)}]]
            paint_rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y1 + 0.15 * $up}]
        }
        set y2 [snap [expr {$y1 + 0.45 * $up}]]
        paint_via via1 $x $y1
        paint_rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.15 * $up}] [expr {$x + 0.1}] [expr {$y2 + 0.15 * $up}]
        paint_via via2 $x $y2
        paint_rect m3 [expr {$x - 0.1}] [expr {$y2 - 0.15 * $up}] [expr {$x + 0.1}] [expr {$ty + 0.15 * $up}]
        paint_via via3 $x $ty
    }

    # Tracks, then the spine that joins them
    foreach channel $channels {
        if {![info exists track_of($channel,$net)]} { continue }
        lassign $track_of($channel,$net) track left right
        set ty [track_y $channel $net]
        paint_rect m4 $left [expr {$ty - 0.1}] $right [expr {$ty + 0.1}]
        if {[info exists net_spine($net)]} { paint_via via4 [lindex $net_spine($net) 0] $ty }
    }
    if {[info exists net_spine($net)]} {
        lassign $net_spine($net) x first last
        set y1 [track_y [lindex $channels $first] $net]
        set y2 [track_y [lindex $channels $last] $net]
        paint_rect m5 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    }
}

# Port labels on each port's first Metal4 track
set index 1
foreach port $ports {
    foreach channel $channels {
        if {[info exists track_of($channel,$port)]} { break }
    }
    lassign $track_of($channel,$port) track left right
    set ty [track_y $channel $port]
    box values [snap $left]um [snap [expr {$ty - 0.1}]]um [snap [expr {$left + 0.4}]]um [snap [expr {$ty + 0.1}]]um
    label $port c m4
    select area label
    port make $index
    incr index
}

select top cell
puts "comparator: [llength $nets] nets, [llength $spines] spines, box [box size]"
save comparator
gds write comparator.gds
quit -noprompt
