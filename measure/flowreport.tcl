# Reports of the controller's flow: routed timing at each corner and the detailed router's result

namespace eval flowreport {
    variable groups {sample cal_reset comp_en dac code}
}

proc flowreport::read_file {path} {
    if {![file isfile $path]} {
        error "flowreport: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flowreport::number {value what path} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "flowreport: $what in $path is '$value', not a number"
    }
    return $value
}

# One corner's report from flow/routed_timing.tcl as a dict: corner, setup_slack_ns, hold_slack_ns,
# registers, clocked_every_cycle, and delays {group {port_ns buffer_input_ns}}, "none" for a group
# that has no timed path.
proc flowreport::read_timing {path} {
    variable groups
    set report [dict create delays {}]
    set ended 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            error "flowreport: '$line' after the end of $path"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            corner - liberty {
                if {[llength $words] != 2} { error "flowreport: cannot read '$line' in $path" }
                dict set report [lindex $words 0] [lindex $words 1]
            }
            rc_factor - setup_slack_ns - hold_slack_ns {
                if {[llength $words] != 2} { error "flowreport: cannot read '$line' in $path" }
                dict set report [lindex $words 0] [number [lindex $words 1] [lindex $words 0] $path]
            }
            registers - clocked_every_cycle {
                if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]] || [lindex $words 1] < 0} {
                    error "flowreport: cannot read '$line' in $path"
                }
                dict set report [lindex $words 0] [lindex $words 1]
            }
            delay_ns {
                lassign $words - group port inner
                if {[llength $words] != 4 || $group ni $groups} {
                    error "flowreport: cannot read '$line' in $path"
                }
                if {$port eq "none" && $inner eq "none"} {
                    dict set report delays $group none
                } else {
                    dict set report delays $group [list [number $port "delay of $group" $path] [number $inner "delay of $group" $path]]
                }
            }
            end {
                set ended 1
            }
            default {
                error "flowreport: cannot read '$line' in $path"
            }
        }
    }
    if {!$ended} {
        error "flowreport: $path ends early"
    }
    foreach key {corner setup_slack_ns hold_slack_ns registers clocked_every_cycle} {
        if {![dict exists $report $key]} {
            error "flowreport: $path has no $key"
        }
    }
    foreach group $groups {
        if {![dict exists $report delays $group]} {
            error "flowreport: $path has no delay for $group"
        }
    }
    if {[dict get $report clocked_every_cycle] > [dict get $report registers]} {
        error "flowreport: $path counts more registers clocked every cycle than registers"
    }
    return $report
}

# The smallest value of key over a list of reports, and the corner that has it
proc flowreport::worst {reports key} {
    if {![llength $reports]} {
        error "flowreport: no reports for $key"
    }
    set worst {}
    foreach report $reports {
        set value [dict get $report $key]
        if {$worst eq {} || $value < [lindex $worst 0]} {
            set worst [list $value [dict get $report corner]]
        }
    }
    return $worst
}

# The delay that the co-simulation gives every output: the latest DAC line at the input of its port buffer
proc flowreport::cosim_delay {report} {
    set delays [dict get $report delays dac]
    if {$delays eq "none"} {
        error "flowreport: corner [dict get $report corner] has no timed path to the DAC lines"
    }
    return [lindex $delays 1]
}

# Violations left by the detailed router: the last count in its log, which must agree with the
# entries of its final DRC report.
proc flowreport::route_violations {log_path drc_path} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} [read_file $log_path]]
    if {![llength $counts]} {
        error "flowreport: $log_path holds no count of violations"
    }
    set logged [lindex $counts end]
    set listed 0
    foreach line [split [read_file $drc_path] \n] {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr listed
        } elseif {![string is space [string index $line 0]]} {
            error "flowreport: cannot read '$line' in $drc_path"
        }
    }
    if {$listed != $logged} {
        error "flowreport: $log_path ends with $logged violations but $drc_path lists $listed"
    }
    return $logged
}
