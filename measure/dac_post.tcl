# Figures of the DAC bench: line error of the four patterns, weights, redundancy and parasitics

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here linefit.tcl]

namespace eval dac {
    # switched weights of one side add up to this many LSB
    variable full 511.5
    variable bits {2 3 4 5 6 7 8 9 10 11 12}
    variable lsb_bits {8 9 10 11 12}
}

# Weights of one side (0 is n, 1 is p) in LSB from its steps of top_n - top_p in volts, scaled so
# that they add up to 511.5 LSB. A capacitor of side n pulls the difference down when it goes to
# ground, one of side p pushes it up; a step the other way means a capacitor on the wrong side.
# Returns the weights, a dict from bit to LSB, and the top-plate LSB in volts.
proc dac::weights {sides stepped steps side} {
    variable full
    variable bits
    set wanted $bits
    set found [dict create]
    foreach one $sides bit $stepped step $steps {
        if {$one != $side} continue
        set bit [expr {int($bit)}]
        if {[dict exists $found $bit]} {
            error "dac: bit $bit of side [expr {$side ? "p" : "n"}] is stepped twice"
        }
        if {($side == 0) != ($step > 0)} {
            error "dac: C$bit of side [expr {$side ? "p" : "n"}] steps the difference by $step V, the wrong way"
        }
        dict set found $bit [expr {abs($step)}]
    }
    set total 0.0
    foreach bit $wanted {
        if {![dict exists $found $bit]} {
            error "dac: no step for bit $bit of side [expr {$side ? "p" : "n"}]"
        }
        set total [expr {$total + [dict get $found $bit]}]
    }
    if {$total <= 0} {
        error "dac: the steps of side [expr {$side ? "p" : "n"}] add up to nothing"
    }
    set weights [dict create]
    foreach bit $wanted {
        dict set weights $bit [expr {[dict get $found $bit] / $total * $full}]
    }
    return [list $weights [expr {$total / $full}]]
}

# What the LSB segment covers beyond C7: r(6) = W12 + (W8 + ... + W12) - W7, nominally 2 LSB
proc dac::lsb_redundancy {weights} {
    variable lsb_bits
    set segment 0.0
    foreach bit $lsb_bits {
        set segment [expr {$segment + [dict get $weights $bit]}]
    }
    return [expr {[dict get $weights 12] + $segment - [dict get $weights 7]}]
}

# Each pattern's DAC value in LSB is its input less the held residue, which that point's top-plate
# LSB turns into LSB. Returns the worst distance of those values from their line over the
# patterns' nominal values.
proc dac::line_error {inputs patterns residues vref lsb_volts} {
    if {$vref <= 0} {
        error "dac: VREF ($vref V) must be positive"
    }
    set values {}
    foreach input $inputs residue $residues lsb $lsb_volts {
        if {$lsb eq "" || $lsb <= 0} {
            error "dac: every point needs a positive top-plate LSB, got '$lsb'"
        }
        lappend values [expr {$input * 512.0 / $vref - $residue / $lsb}]
    }
    return [linefit::line_error $patterns $values]
}

# Wiring capacitance of each net in fF, from the capacitors of an extracted netlist
proc dac::wiring {path nets} {
    if {![file readable $path]} {
        error "dac: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - first second value]} continue
        if {![string is double -strict $value]} {
            error "dac: capacitor value '$value' in $path is not a number"
        }
        incr count
        foreach net [lsort -unique [list $first $second]] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $value * 1e15}]
            }
        }
    }
    if {$count == 0} {
        error "dac: $path holds no capacitors, so it is no extracted netlist"
    }
    return $totals
}

proc dac::figures {folder} {
    variable bits
    set points [wrdata::read [file join $folder dac_points.txt]]
    set steps [wrdata::read [file join $folder dac_steps.txt]]
    set inputs [wrdata::column $points input_v]
    set vref [lindex [wrdata::column $points vref_v] 0]

    set figures [dict create]
    foreach code [wrdata::column $points code] name {code_minus_90 code_minus_30 code_plus_30 code_plus_90} {
        dict set figures $name [expr {int($code)}]
    }
    lassign [linefit::fit $inputs [wrdata::column $points sampled_v]] attenuation
    dict set figures attenuation $attenuation

    set worst_redundancy inf
    set lsb_volts {}
    foreach side {0 1} name {n p} {
        lassign [weights [wrdata::column $steps side] [wrdata::column $steps bit] [wrdata::column $steps step] $side] weights lsb
        lappend lsb_volts $lsb
        foreach bit $bits {
            dict set figures weight_c${bit}_${name}_lsb [dict get $weights $bit]
        }
        set redundancy [lsb_redundancy $weights]
        dict set figures lsb_redundancy_${name}_lsb $redundancy
        set worst_redundancy [expr {min($worst_redundancy, $redundancy)}]
    }
    dict set figures lsb_redundancy_lsb $worst_redundancy

    # The residue is read at the end of the search, where the comparator's load differs from
    # mid-scale, so its LSB comes from the spare C12 stepped there.
    set lsb [expr {([lindex $lsb_volts 0] + [lindex $lsb_volts 1]) / 2}]
    dict set figures top_lsb_uv [expr {$lsb * 1e6}]
    set spare [expr {([dict get $figures weight_c12_n_lsb] + [dict get $figures weight_c12_p_lsb]) / 2}]
    set final_lsb [lmap step [wrdata::column $points c12_step_v] {expr {$step / $spare}}]
    dict set figures final_lsb_uv [expr {[tcl::mathop::+ {*}$final_lsb] / [llength $final_lsb] * 1e6}]
    dict set figures line_error_lsb [line_error $inputs [wrdata::column $points pattern_lsb] \
        [wrdata::column $points final_v] $vref $final_lsb]

    dict for {net value} [wiring [file join $folder cells.spice] {top_p top_n bridge_p bridge_n}] {
        dict set figures ${net}_wiring_ff $value
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "dac_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {dac::figures $::env(SIGNOFF_DIR)} figures]} {
        puts stderr "dac_post: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
