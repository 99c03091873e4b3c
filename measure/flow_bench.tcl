# Figures of the routed controller for the flow bench: flow_bench.tcl FLOW_DIR

source [file join [file dirname [info script]] flowreport.tcl]

namespace eval flow_bench {
    variable notes {}
}

# Figures as an ordered list of name and value. Slack and the register count come from the slow
# and fast corners, the delays from all three.
proc flow_bench::figures {folder} {
    variable notes
    set notes {}
    set timing [file join $folder timing]
    foreach corner {slow typical fast} {
        dict set reports $corner [flowreport::read_timing [file join $timing $corner.rpt]]
        if {[dict get $reports $corner corner] ne $corner} {
            error "flow_bench: $timing/$corner.rpt holds corner [dict get $reports $corner corner]"
        }
    }
    set signoff [list [dict get $reports slow] [dict get $reports fast]]

    set figures {}
    foreach key {setup_slack_ns hold_slack_ns} {
        lappend figures $key [lindex [flowreport::worst $signoff $key] 0]
    }
    set logs [file join $folder logs ihp-sg13g2 ligaro_ctrl base]
    set drc [file join $folder reports ihp-sg13g2 ligaro_ctrl base 5_route_drc.rpt]
    lappend figures route_violations [flowreport::route_violations [file join $logs 5_2_route.log] $drc]

    set counts {}
    foreach report $signoff {
        lappend counts [dict get $report clocked_every_cycle]
    }
    if {[lindex $counts 0] != [lindex $counts 1]} {
        error "flow_bench: the slow and fast corners count [join $counts { and }] registers clocked every cycle"
    }
    lappend figures clocked_every_cycle [lindex $counts 0] registers [dict get $reports slow registers]

    foreach corner {slow fast} {
        foreach key {setup_slack_ns hold_slack_ns} {
            lappend figures [string map [list _ns _${corner}_ns] $key] [dict get $reports $corner $key]
        }
    }
    foreach corner {slow typical fast} {
        dict for {group delays} [dict get $reports $corner delays] {
            if {$delays eq "none"} {
                lappend notes "$group has no timed path at the $corner corner (tied off in the RTL)"
            } else {
                lappend figures ctrl_delay_${group}_${corner}_ns [lindex $delays 0]
            }
        }
        lappend figures cosim_delay_${corner}_ns [flowreport::cosim_delay [dict get $reports $corner]]
    }
    return $figures
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/flow_bench.tcl FLOW_DIR"
        exit 2
    }
    if {[catch {flow_bench::figures [lindex $argv 0]} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach note $flow_bench::notes {
        puts "note: $note"
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
