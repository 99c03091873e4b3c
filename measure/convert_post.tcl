# Figures of the convert bench from its record: codes, line error, full-scale ends, DAC settling

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here codes.tcl]
source [file join $here linefit.tcl]

namespace eval convert {
    # weights of C2..C12 in LSB, in switching order
    variable weights {240 120 70 40 20 10 5 3 2 1 0.5}
    variable decisions 12
}

# Rename the deck's vectors to the names codes::frames reads
proc convert::record {path} {
    set data [wrdata::read $path]
    foreach {from to} {sample_v sample valid_v valid} {
        dict set data $to [wrdata::column $data $from]
    }
    return $data
}

# Clock period from the comparator clock's rising edges, which come once a cycle during conversion
proc convert::period {times comp_clk level} {
    set rises [codes::crossings $times $comp_clk $level rise]
    if {[llength $rises] < 2} {
        error "convert: the comparator clock has [llength $rises] rising edges, too few for a period"
    }
    set shortest {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        set gap [expr {$later - $earlier}]
        if {$shortest eq {} || $gap < $shortest} {
            set shortest $gap
        }
    }
    return $shortest
}

# Line points and full-scale ends from the {input code} pairs, the first frame dropped
proc convert::codes_figures {pairs} {
    if {[llength $pairs] < 2} {
        error "convert: [llength $pairs] frames were converted, too few"
    }
    set inputs {}
    set codes {}
    set figures {}
    foreach pair [lrange $pairs 1 end] {
        lassign $pair input code
        set percent [expr {round(100.0 * $input)}]
        if {abs($input) >= 0.99} {
            set name [expr {$input < 0 ? "code_minus_full" : "code_plus_full"}]
        } elseif {abs($input) <= 0.95} {
            lappend inputs $input
            lappend codes $code
            set name [format "code_%s%d" [expr {$percent < 0 ? "m" : "p"}] [expr {abs($percent)}]]
        } else {
            error "convert: input $input V is neither a line point nor a full-scale end"
        }
        if {[dict exists $figures $name]} {
            error "convert: two frames give $name"
        }
        dict set figures $name $code
    }
    foreach name {code_minus_full code_plus_full} {
        if {![dict exists $figures $name]} {
            error "convert: no frame gives $name"
        }
    }
    if {[llength $inputs] != 4} {
        error "convert: [llength $inputs] line points were converted, not 4"
    }
    dict set figures line_error_lsb [format %.3f [linefit::line_error $inputs $codes]]
    return $figures
}

# Settled fraction of the top plates at each evaluation edge: for the move of C(k+1) after decision
# k, the share of the step done at the next rising edge, with the value just before the following
# move as the settled one. The residue is the part still missing, in LSB at the top plates.
proc convert::settling {data vdd} {
    variable weights
    variable decisions
    lassign [codes::vectors $data {time sample top_diff comp_clk_v}] times sample top comp_clk
    set level [expr {$vdd / 2.0}]
    set period [period $times $comp_clk $level]
    set frame [expr {16 * $period}]
    set rises [codes::crossings $times $comp_clk $level rise]
    set falls [codes::crossings $times $comp_clk $level fall]

    set worst_fraction [lrepeat [llength $weights] {}]
    set worst_residue 0.0
    set frames 0
    foreach instant [codes::crossings $times $sample $level fall] {
        set frame_rises {}
        set frame_falls {}
        foreach rise $rises {
            if {$rise > $instant && $rise < $instant + $frame} {
                lappend frame_rises $rise
            }
        }
        foreach fall $falls {
            if {$fall > $instant && $fall < $instant + $frame} {
                lappend frame_falls $fall
            }
        }
        if {[llength $frame_rises] != $decisions || [llength $frame_falls] != $decisions} {
            continue
        }
        incr frames

        set lsb {}
        for {set k 0} {$k < [llength $weights]} {incr k} {
            set start [codes::value_at $times $top [lindex $frame_falls $k]]
            set evaluated [codes::value_at $times $top [lindex $frame_rises $k+1]]
            set settled [codes::value_at $times $top [lindex $frame_falls $k+1]]
            set step [expr {$settled - $start}]
            if {$lsb eq {}} {
                set lsb [expr {abs($step) / [lindex $weights 0]}]
                if {$lsb <= 0.0} {
                    error "convert: the first DAC step at [lindex $frame_falls 0] s is zero"
                }
            }
            set fraction [expr {($evaluated - $start) / $step}]
            set residue [expr {abs($settled - $evaluated) / $lsb}]
            set worst [lindex $worst_fraction $k]
            if {$worst eq {} || $fraction < $worst} {
                lset worst_fraction $k $fraction
            }
            if {$residue > $worst_residue} {
                set worst_residue $residue
            }
        }
    }
    if {$frames == 0} {
        error "convert: no frame has $decisions evaluation edges"
    }

    set figures {}
    foreach weight $weights fraction $worst_fraction index {2 3 4 5 6 7 8 9 10 11 12} {
        dict set figures settled_fraction_c$index [format %.4f $fraction]
    }
    dict set figures settle_residue_lsb [format %.3f $worst_residue]
    return $figures
}

proc convert::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "convert: $name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    set data [record [file join $::env(SIGNOFF_DIR) convert.txt]]
    lassign [codes::vectors $data {time comp_clk_v}] times comp_clk
    set frame [expr {16 * [period $times $comp_clk [expr {$vdd / 2.0}]]}]

    set figures [codes_figures [codes::frames $data $vdd $frame]]
    set figures [dict merge $figures [settling $data $vdd]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info script] eq $::argv0} {
    if {[catch convert::main message]} {
        puts stderr $message
        exit 1
    }
}
