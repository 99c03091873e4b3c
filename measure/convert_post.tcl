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

# Hold droop: the top plates hold from each sampling instant to the next track, and no capacitor
# moves after the last falling edge of the comparator clock in a frame. Their drift from half a
# nanosecond after that edge to the next track, scaled to the whole hold, in LSB at the top plates
# (one LSB being the first DAC step over 240), is an upper bound of the leakage droop.
proc convert::droop {data vdd} {
    variable weights
    variable decisions
    lassign [codes::vectors $data {time sample top_diff comp_clk_v}] times sample top comp_clk
    set level [expr {$vdd / 2.0}]
    set period [period $times $comp_clk $level]
    set instants [codes::crossings $times $sample $level fall]
    set tracks [codes::crossings $times $sample $level rise]
    set rises [codes::crossings $times $comp_clk $level rise]
    set falls [codes::crossings $times $comp_clk $level fall]

    set worst {}
    foreach instant $instants {
        set track {}
        foreach rise $tracks {
            if {$rise > $instant} {
                set track $rise
                break
            }
        }
        set frame_falls {}
        set first_rise {}
        foreach fall $falls {
            if {$fall > $instant && ($track eq {} || $fall < $track)} {
                lappend frame_falls $fall
            }
        }
        foreach rise $rises {
            if {$rise > $instant} {
                set first_rise $rise
                break
            }
        }
        if {$track eq {} || [llength $frame_falls] != $decisions} {
            continue
        }
        set from [expr {[lindex $frame_falls end] + 0.5e-9}]
        set to [expr {$track - 0.1e-9}]
        if {$to - $from < 0.25 * $period} {
            error "convert: the last low phase before the track at $track s is too short to read a droop"
        }
        set before [codes::value_at $times $top [lindex $frame_falls 0]]
        set after [codes::value_at $times $top [lindex $frame_falls 1]]
        set lsb [expr {abs($after - $before) / [lindex $weights 0]}]
        if {$lsb <= 0.0} {
            error "convert: the first DAC step after $first_rise s is zero"
        }
        set drift [expr {[codes::value_at $times $top $to] - [codes::value_at $times $top $from]}]
        set droop [expr {abs($drift) / ($to - $from) * ($track - $instant) / $lsb}]
        if {$worst eq {} || $droop > $worst} {
            set worst $droop
        }
    }
    if {$worst eq {}} {
        error "convert: no frame has $decisions decisions and a following track"
    }
    return [dict create hold_droop_lsb [format %.4f $worst]]
}

# DAC launch: for every rise of a DAC line, the time since the latest falling edge of the
# controller's clock. Returns the worst launch and the number of rises seen.
proc convert::launch {times clock lines level} {
    set falls [codes::crossings $times $clock $level fall]
    if {[llength $falls] == 0} {
        error "convert: the controller's clock never falls"
    }
    set worst {}
    set count 0
    foreach line $lines {
        foreach rise [codes::crossings $times $line $level rise] {
            set edge {}
            foreach fall $falls {
                if {$fall > $rise} {
                    break
                }
                set edge $fall
            }
            if {$edge eq {}} {
                error "convert: a DAC line rises at $rise s, before any falling clock edge"
            }
            set delay [expr {$rise - $edge}]
            if {$worst eq {} || $delay > $worst} {
                set worst $delay
            }
            incr count
        }
    }
    if {$count == 0} {
        error "convert: no DAC line ever rises"
    }
    return [list $worst $count]
}

# Launch figures from the deck's second record, at the driver inputs and at the switch gates
proc convert::launch_figures {path vdd} {
    set data [wrdata::read $path]
    set times [wrdata::column $data time]
    set clock [wrdata::column $data clk_v]
    set level [expr {$vdd / 2.0}]
    set figures {}
    foreach {name prefix} {launch_ctrl ctrl_ launch_dac gate_} {
        set lines {}
        foreach side {p n} {
            foreach index {2 3 4 5 6 7 8 9 10 11 12} {
                lappend lines [wrdata::column $data $prefix$side$index]
            }
        }
        lassign [launch $times $clock $lines $level] worst count
        dict set figures ${name}_ns [format %.3f [expr {$worst * 1e9}]]
        dict set figures ${name}_moves $count
    }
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
    set figures [dict merge $figures [droop $data $vdd]]
    set figures [dict merge $figures [launch_figures [file join $::env(SIGNOFF_DIR) launch.txt] $vdd]]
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
