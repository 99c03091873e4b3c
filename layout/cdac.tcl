# Capacitive DAC core cdac, both sides, written as GDS to the path given last

drc off
snap internal
load cdac

set side 1
set output [lindex $argv end]

# geometry in um
set pitch_x 4.4
set pitch_y 4.0
set inner 10.2
set track_half 0.13
set msb_base 50.5
set lsb_base 24.5
set top_riser 2.2
set bridge_riser 6.0
set bus_start 78.5
set bus_pitch 1.1
set nmos_y 0.0
set pmos_y 5.2
# first switch group, beyond the reset block's nine slots of 1.2 um
set switch_start 12.4
set strap_y 2.2
set stair_y 9.6
set stair_pitch 1.1

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# Side p lies left of the centre line and side n is its mirror image. Coordinates u run outwards
# from that line, so x = side * u.
proc rect {layer u1 y1 u2 y2} {
    global side
    set x1 [grid [expr {$side * $u1}]]
    set x2 [grid [expr {$side * $u2}]]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box ${x1}um [grid [expr {min($y1, $y2)}]]um ${x2}um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer u y half} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc tag {name layer u y} {
    global side
    set x [grid [expr {$side * $u}]]
    box ${x}um [grid $y]um ${x}um [grid $y]um
    label $name c $layer
}

# Places a cell so that its own origin lands at (u, y); side n gets the mirror image.
proc place {cell u y} {
    global side extent
    lassign $extent($cell) x1 y1 x2 y2
    set x [expr {$side * $u}]
    if {$side < 0} {
        box [grid [expr {$x + $x1}]]um [grid [expr {$y + $y1}]]um [grid [expr {$x + $x1}]]um [grid [expr {$y + $y1}]]um
        getcell $cell
    } else {
        box [grid [expr {$x - $x2}]]um [grid [expr {$y + $y1}]]um [grid [expr {$x - $x2}]]um [grid [expr {$y + $y1}]]um
        getcell $cell h
    }
}

# Generates one device with the kit's generator and records its extent and terminal labels.
proc generate {kind args} {
    global extent terminals output
    set before [cellname list children cdac]
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    set cell [lindex [lmap child [cellname list children cdac] {if {$child in $before} continue; set child}] 0]
    select cell scratch
    delete
    load $cell
    select top cell
    set extent($cell) [box values]
    save [file join [file dirname $output] $cell]
    set text [read [set file [open [file join [file dirname $output] $cell.mag]]]]
    close $file
    foreach {- x y name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
        dict set terminals($cell) $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
    }
    load cdac
    return $cell
}

set unit [generate cap_cmim w 2.5 l 2.5]

# Unit placement tables, inner column first. In the main array B is the bridge and the digits
# name C2..C7; in the sub-array T is the termination, D a dummy and the digits name C8..C12.
# Each table is point-symmetric about its centre, except that C7 and one C4 unit share the
# middle pair of the main array and C12 and one termination unit that of the sub-array.
set msb_table {
    {2 3 2 4 2 3 B 2 3 2 3 2 4}
    {3 2 5 2 6 2 7 5 2 3 2 4 2}
    {2 4 2 3 2 5 4 2 6 2 5 2 3}
    {4 2 3 2 3 2 B 3 2 4 2 3 2}
}
set lsb_table {
    {D T 8 T 9 T 9 8 T 10}
    {8 T 10 T 12 8 11 8 9 T}
    {T 9 8 11 8 T T 10 T 8}
    {10 T 8 9 T 9 T 8 T D}
}

# Metal4 lines under each row, in order; the symbols name the nets in the tables.
set msb_lines {B 2 3 4 5 6 7 V}
set lsb_lines {8 9 10 11 12 V}

proc column_u {k} {
    global inner pitch_x
    return [expr {$inner + $pitch_x * ($k + 1)}]
}

proc row_y {base r} {
    global pitch_y
    return [expr {$base + $pitch_y * ($r + 1)}]
}

# Lines are spread as far apart as the plate above them allows, to keep the switches' load down.
proc line_y {lines symbol y} {
    set count [llength $lines]
    set pitch [expr {min(0.6, 3.3 / ($count - 1))}]
    set index [lsearch -exact $lines $symbol]
    return [expr {$y + ($index - ($count - 1) / 2.0) * $pitch}]
}

# Via4 from a unit's bottom plate to its line, on a tab clear of the MIM by 0.81 um (MIM.i)
proc tab {u y line_y} {
    rect m5 [expr {$u + 1.80}] [expr {$line_y - 0.15}] [expr {$u + 2.32}] [expr {$line_y + 0.15}]
    rect via4 [expr {$u + 2.07}] [expr {$line_y - 0.10}] [expr {$u + 2.27}] [expr {$line_y + 0.10}]
}

# Bus column of each net on the outer side
set bus_nets {2 3 4 5 6 7 8 9 10 11 12 V}
proc bus_u {symbol} {
    global bus_nets bus_start bus_pitch
    return [expr {$bus_start + $bus_pitch * [lsearch -exact $bus_nets $symbol]}]
}

# One array with its dummy ring; bus_top keeps the highest line of each net on the bus
proc draw_array {table lines base top_net spine_column} {
    global unit track_half top_riser bridge_riser
    upvar bus_top bus_top
    set rows [llength $table]
    set columns [llength [lindex $table 0]]

    # units and their bottom-plate tabs
    for {set r -1} {$r <= $rows} {incr r} {
        set y [row_y $base $r]
        for {set k -1} {$k <= $columns} {incr k} {
            set u [column_u $k]
            if {$r < 0 || $r == $rows || $k < 0 || $k == $columns} {
                set symbol D
            } else {
                set symbol [lindex $table $r $k]
            }
            place $unit $u $y
            set line [expr {$symbol in {D T} ? "V" : $symbol}]
            tab $u $y [line_y $lines $line $y]
            lappend reach($r,$line) $k
        }
    }

    # Metal4 lines: bits and ground to the bus, the bridge inwards to its riser
    for {set r -1} {$r <= $rows} {incr r} {
        set y [row_y $base $r]
        foreach line $lines {
            if {![info exists reach($r,$line)]} continue
            set line_y [line_y $lines $line $y]
            set from [expr {[column_u [tcl::mathfunc::min {*}$reach($r,$line)]] + 2.0}]
            if {$line eq "B"} {
                set to [expr {[column_u [tcl::mathfunc::max {*}$reach($r,$line)]] + 2.4}]
                rect m4 [expr {$bridge_riser - $track_half}] [expr {$line_y - $track_half}] $to [expr {$line_y + $track_half}]
                continue
            }
            set bus [bus_u $line]
            rect m4 $from [expr {$line_y - $track_half}] [expr {$bus + 0.15}] [expr {$line_y + $track_half}]
            square via3 $bus $line_y 0.1
            if {![info exists bus_top($line)] || $line_y > $bus_top($line)} {
                set bus_top($line) $line_y
            }
        }
    }

    # top plates: TopMetal1 along each row, TopMetal2 down the spine column, out over the ring
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $base $r]
        set active [lsearch -all -not -exact [lindex $table $r] D]
        set first [column_u [lindex $active 0]]
        set last [column_u [lindex $active end]]
        rect m6 [expr {$first - 1.05}] [expr {$y - 1.05}] [expr {$last + 1.05}] [expr {$y + 1.05}]
        square via6 [column_u $spine_column] $y 0.95
    }
    set spine [column_u $spine_column]
    rect m7 [expr {$spine - 1.0}] [expr {[row_y $base 0] - 1.0}] [expr {$spine + 1.0}] [expr {[row_y $base [expr {$rows - 1}]] + 1.0}]
    set hop_y [row_y $base 1]
    set riser [expr {$top_net eq "top" ? $top_riser : $bridge_riser}]
    rect m7 [expr {$riser - 1.0}] [expr {$hop_y - 1.0}] $spine [expr {$hop_y + 1.0}]
    square via6 $riser $hop_y 0.95
    square m6 $riser $hop_y 1.05
    square via5 $riser $hop_y 0.4
    square m5 $riser $hop_y 0.6
    square via4 $riser $hop_y 0.1
    square m4 $riser $hop_y 0.3

    # dummy ring: TopMetal1 round the ring, joined to the ground line at the outer corner
    set ring_in [column_u -1]
    set ring_out [column_u $columns]
    set ring_low [row_y $base -1]
    set ring_high [row_y $base $rows]
    foreach u [list $ring_in $ring_out] {
        rect m6 [expr {$u - 1.05}] [expr {$ring_low - 1.05}] [expr {$u + 1.05}] [expr {$ring_high + 1.05}]
    }
    foreach y [list $ring_low $ring_high] {
        rect m6 [expr {$ring_in - 1.05}] [expr {$y - 1.05}] [expr {$ring_out + 1.05}] [expr {$y + 1.05}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $base $r]
        foreach k [lsearch -all -exact [lindex $table $r] D] {
            set u [column_u $k]
            set neighbour [expr {$k == 0 ? $ring_in : $ring_out}]
            rect m6 [expr {min($u, $neighbour) - 1.05}] [expr {$y - 1.05}] [expr {max($u, $neighbour) + 1.05}] [expr {$y + 1.05}]
        }
    }
    set pad [expr {$ring_out + 4.4}]
    rect m6 [expr {$ring_out}] [expr {$ring_low - 1.05}] [expr {$pad + 1.05}] [expr {$ring_low + 1.05}]
    rect m5 [expr {$pad - 1.05}] [expr {$ring_low - 1.05}] [expr {$pad + 1.05}] [expr {[line_y $lines V $ring_low] + 0.25}]
    square via5 $pad $ring_low 0.4
    square via4 $pad [line_y $lines V $ring_low] 0.1
}

# Switch groups from the reset block outwards: bit, PMOS fingers and NMOS fingers (w in um).
# C8's NMOS is twice its share of units because its line carries about 96 fF, and C7's PMOS is
# doubled to hold its line against the kick of C8's edge.
set groups {
    {2 {1.92 1.92 1.92} {1.92}}
    {3 {2.88} {0.96}}
    {4 {1.68} {0.56}}
    {5 {0.96} {0.32}}
    {6 {0.48} {0.16}}
    {7 {0.48} {0.15}}
    {8 {2.4} {1.6}}
    {9 {1.44} {0.48}}
    {10 {0.96} {0.32}}
    {11 {0.48} {0.16}}
    {12 {0.24} {0.15}}
}

# Devices, generated once each
proc device {kind w} {
    global devices
    if {![info exists devices($kind,$w)]} {
        # Below 1 um the generator's gate contact comes too close to the diffusion contacts (M1.b, M2.b, V1.b).
        set gap [expr {$w < 1.0 ? 0.42 : 0.22}]
        if {$kind eq "pmos"} {
            set devices($kind,$w) [generate sg13_lv_pmos w $w l 0.13 nf 1 topc 1 botc 0 gate_to_polycont $gap]
        } else {
            set devices($kind,$w) [generate sg13_lv_nmos w $w l 0.13 nf 1 topc 0 botc 1 gate_to_polycont $gap]
        }
    }
    return $devices($kind,$w)
}

proc terminal {cell name} {
    global terminals
    return [dict get $terminals($cell) $name]
}

# Metal2 from a source or drain stripe to height y, away from the gate contact, with Via2 there.
# Metal1 is lengthened the same way, for the area of the small devices' contacts (M1.d).
proc stripe {cell u y0 name to {via 1}} {
    lassign [terminal $cell $name] offset
    set at [expr {$u - $offset}]
    set away [expr {[string match *pmos* $cell] ? -1 : 1}]
    if {$to == $y0} {set to [expr {$y0 + 0.25 * $away}]}
    rect m2 [expr {$at - 0.1}] [expr {$y0 + 0.1 * $away}] [expr {$at + 0.1}] [expr {$to + 0.6 * $away}]
    rect m1 [expr {$at - 0.1}] $y0 [expr {$at + 0.1}] [expr {$y0 + 0.4 * $away}]
    if {$via} {square via2 $at $to 0.1}
    return $at
}

proc gate_pad {cell u y} {
    lassign [terminal $cell G] - offset
    return [list $u [expr {$y + $offset}]]
}

foreach s {-1 1} {
    set side $s
    set prefix [expr {$s < 0 ? "p" : "n"}]
    array unset bus_top

    draw_array $msb_table $msb_lines $msb_base top 0
    draw_array $lsb_table $lsb_lines $lsb_base bridge 1

    # risers of the top plate and the bridge node down to the reset block
    rect m4 [expr {$top_riser - 0.3}] [expr {[row_y $msb_base 1] + 0.3}] [expr {$top_riser + 0.3}] 2.55
    square via3 $top_riser 2.7 0.1
    rect m4 [expr {$bridge_riser - 0.3}] [expr {[line_y $msb_lines B [row_y $msb_base 3]] + 0.13}] [expr {$bridge_riser + 0.3}] 3.15
    square via3 $bridge_riser 3.3 0.1
    tag top_$prefix m7 [expr {$top_riser + 1.0}] [row_y $msb_base 1]
    tag bridge_$prefix m4 $bridge_riser [expr {[row_y $lsb_base 1] - 2.0}]

    # switch groups, each with its bus line, stair and drop
    set u $switch_start
    set level [expr {[llength $groups] - 1}]
    foreach group $groups {
        lassign $group bit pmos_widths nmos_widths
        set drains {}
        set slot $u
        foreach w $pmos_widths {
            set cell [device pmos $w]
            place $cell $slot $pmos_y
            lappend drains [stripe $cell $slot $pmos_y D $strap_y 0]
            stripe $cell $slot $pmos_y S $pmos_y
            lappend pmos_gates [gate_pad $cell $slot $pmos_y]
            set slot [expr {$slot + 1.2}]
        }
        set slot $u
        foreach w $nmos_widths {
            set cell [device nmos $w]
            place $cell $slot $nmos_y
            lappend drains [stripe $cell $slot $nmos_y D $strap_y 0]
            stripe $cell $slot $nmos_y S $nmos_y
            set nmos_gate [gate_pad $cell $slot $nmos_y]
            set slot [expr {$slot + 1.2}]
        }

        # gates: the PMOS fingers share one strap
        lassign [lindex $pmos_gates 0] first gate_y
        lassign [lindex $pmos_gates end] last
        rect m2 [expr {$first - 0.1}] [expr {$gate_y - 0.1}] [expr {$last + 0.1}] [expr {$gate_y + 0.1}]
        rect m2 [expr {$first - 0.1}] $gate_y [expr {$first + 0.1}] [expr {$gate_y + 0.7}]
        tag gp_$prefix$bit m2 $first $gate_y
        unset pmos_gates
        lassign $nmos_gate gate_u gate_y
        rect m2 [expr {$gate_u - 0.1}] [expr {$gate_y - 0.7}] [expr {$gate_u + 0.1}] $gate_y
        tag gn_$prefix$bit m2 $gate_u $gate_y

        # drain strap, drop from the stair and the bus line
        set low [tcl::mathfunc::min {*}$drains]
        set high [tcl::mathfunc::max {*}$drains]
        rect m2 [expr {$low - 0.1}] [expr {$strap_y - 0.15}] [expr {$high + 0.6}] [expr {$strap_y + 0.15}]
        tag bp_$prefix$bit m2 [expr {$high + 0.4}] $strap_y
        set stair [expr {$stair_y + $stair_pitch * $level}]
        set bus [bus_u $bit]
        square via2 $low $strap_y 0.1
        square m3 $low $strap_y 0.2
        square via3 $low $strap_y 0.1
        rect m4 [expr {$low - 0.15}] [expr {$strap_y - 0.15}] [expr {$low + 0.15}] [expr {$stair + 0.15}]
        rect m4 [expr {$low - 0.15}] [expr {$stair - 0.15}] [expr {$bus + 0.15}] [expr {$stair + 0.15}]
        square via3 $bus $stair 0.1
        rect m3 [expr {$bus - 0.15}] [expr {$stair - 0.15}] [expr {$bus + 0.15}] [expr {$bus_top($bit) + 0.15}]

        # ground and reference stubs from the rails to the taps in the gap after the group
        set gap [expr {$u + 1.2 * [llength $pmos_widths] - 0.2}]
        rect m2 [expr {$gap - 0.1}] -2.6 [expr {$gap + 0.1}] 0.5
        square via2 $gap [expr {$nmos_y + 0.25}] 0.1
        square via1 $gap -2.4 0.1
        rect m2 [expr {$gap - 0.1}] [expr {$pmos_y - 0.5}] [expr {$gap + 0.1}] 8.1
        square via2 $gap [expr {$pmos_y - 0.25}] 0.1
        square via1 $gap 7.9 0.1

        set u [expr {$u + 1.2 * [llength $pmos_widths] + 0.8}]
        incr level -1
    }
    set switch_end [expr {$u - 0.8}]

    # ground bus line down to the rail
    set ground [bus_u V]
    rect m3 [expr {$ground - 0.15}] [expr {$nmos_y + 0.1}] [expr {$ground + 0.15}] [expr {$bus_top(V) + 0.15}]

    # rails, taps and the well of the PMOS row
    rect m3 0 [expr {$nmos_y + 0.1}] [expr {$ground + 0.15}] [expr {$nmos_y + 0.4}]
    rect m3 0 [expr {$pmos_y - 0.4}] $switch_end [expr {$pmos_y - 0.1}]
    rect psd 0 -2.7 $switch_end -2.1
    rect psc 0.1 -2.55 [expr {$switch_end - 0.1}] -2.25
    rect m1 0 -2.6 $switch_end -2.2
    rect nwell [expr {$switch_start - 1.0}] [expr {$pmos_y - 2.0}] [expr {$switch_end + 0.6}] 8.6
    rect nsd [expr {$switch_start - 0.6}] 7.6 [expr {$switch_end + 0.2}] 8.2
    rect nsc [expr {$switch_start - 0.5}] 7.75 [expr {$switch_end + 0.1}] 8.05
    rect m1 [expr {$switch_start - 0.6}] 7.7 [expr {$switch_end + 0.2}] 8.1
}

# Reset block at the centre, from the centre line outwards: vcal reset and bridge calibration
# reset (two fingers of 2 um each), bridge reset (four fingers of 2 um) and top-plate reset
set resets {
    {2.0 D top S vcal cal}
    {2.0 D top S vcal cal}
    {2.0 D bridge S vmid cal}
    {2.0 D bridge S vmid cal}
    {2.0 D bridge S vmid track}
    {2.0 D bridge S vmid track}
    {2.0 D bridge S vmid track}
    {2.0 D bridge S vmid track}
    {0.6 D top S vss track}
}
set levels {vcal 1.5 vmid 2.1 top 2.7 bridge 3.3}
foreach s {-1 1} {
    set side $s
    set prefix [expr {$s < 0 ? "p" : "n"}]
    set slot 1.0
    foreach reset $resets {
        lassign $reset w - drain - source gate
        set cell [device nmos $w]
        place $cell $slot $nmos_y
        set at [stripe $cell $slot $nmos_y D [dict get $levels $drain]]
        lappend reach($prefix,$drain) $at
        if {$source eq "vss"} {
            stripe $cell $slot $nmos_y S $nmos_y
        } else {
            lappend reach($prefix,$source) [stripe $cell $slot $nmos_y S [dict get $levels $source]]
        }
        lassign [gate_pad $cell $slot $nmos_y] - gate_y
        rect m2 [expr {$slot - 0.1}] -1.9 [expr {$slot + 0.1}] $gate_y
        lappend reach($prefix,$gate) $slot
        set slot [expr {$slot + 1.2}]
    }
    foreach net {top bridge} {
        set y [dict get $levels $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$reach($prefix,$net)] - 0.1}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$reach($prefix,$net)] + 0.1}] [expr {$y + 0.15}]
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$reach($prefix,track)] - 0.1}] -2.0 [expr {[tcl::mathfunc::max {*}$reach($prefix,track)] + 0.1}] -1.8
    tag top_rst_$prefix m2 [lindex $reach($prefix,track) 0] -1.9
}
set side 1
foreach net {vcal vmid} {
    set y [dict get $levels $net]
    set far [tcl::mathfunc::max {*}$reach(p,$net) {*}$reach(n,$net)]
    rect m3 [expr {-$far - 0.1}] [expr {$y - 0.15}] [expr {$far + 0.1}] [expr {$y + 0.15}]
    tag $net m3 0 $y
}
set far [tcl::mathfunc::max {*}$reach(p,cal) {*}$reach(n,cal)]
rect m2 [expr {-$far - 0.1}] -2.0 [expr {$far + 0.1}] -1.8
tag cal_reset m2 0 -1.9
tag vss m3 0 [expr {$nmos_y + 0.25}]
tag vref m3 0 [expr {$pmos_y - 0.25}]

# vdd is a port of the schematic that no device in this core uses
rect m3 -0.5 -4.0 0.5 -3.7
tag vdd m3 0 -3.85

select top cell
puts "CDAC_EXTENT [box values]"
gds write $output
quit -noprompt
