package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure flowreport.tcl]
source [file join [file dirname [info script]] .. measure flow_delay.tcl]
source [file join [file dirname [info script]] .. measure flow_bench.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test flowreport-1 "a corner's report reads back with its slacks, counts and delays" -body {
    set report [flowreport::read_timing [file join $cases flow_timing_slow.rpt]]
    list [dict get $report corner] [dict get $report setup_slack_ns] [dict get $report hold_slack_ns] \
        [dict get $report registers] [dict get $report clocked_every_cycle] \
        [dict get $report delays dac] [dict get $report delays cal_reset]
} -result {slow 0.0420 0.2310 68 33 {0.9580 0.8310} none}

test flowreport-2 "the worst slack is the smallest, whichever corner comes first" -body {
    set slow [flowreport::read_timing [file join $cases flow_timing_slow.rpt]]
    set fast [flowreport::read_timing [file join $cases flow_timing_fast.rpt]]
    list [flowreport::worst [list $slow $fast] setup_slack_ns] [flowreport::worst [list $fast $slow] setup_slack_ns] \
        [flowreport::worst [list $slow $fast] hold_slack_ns] [flowreport::worst [list $fast $slow] hold_slack_ns]
} -result {{0.0420 slow} {0.0420 slow} {0.0870 fast} {0.0870 fast}}

test flowreport-3 "a negative slack is worse than a small positive one" -body {
    set met {corner slow setup_slack_ns 0.001}
    set missed {corner fast setup_slack_ns -0.25}
    list [flowreport::worst [list $met $missed] setup_slack_ns] [flowreport::worst [list $missed $met] setup_slack_ns]
} -result {{-0.25 fast} {-0.25 fast}}

test flowreport-4 "a number that does not parse fails" -body {
    flowreport::read_timing [file join $cases flow_timing_garbled.rpt]
} -returnCodes error -match glob -result "*hold_slack_ns*'0.23.10', not a number"

test flowreport-5 "a report cut short fails" -body {
    flowreport::read_timing [file join $cases flow_timing_truncated.rpt]
} -returnCodes error -match glob -result "*ends early"

test flowreport-6 "a delay line with one value fails" -body {
    flowreport::read_timing [file join $cases flow_timing_short_line.rpt]
} -returnCodes error -match glob -result "*cannot read 'delay_ns dac 0.9580'*"

test flowreport-7 "a missing report fails" -body {
    flowreport::read_timing [file join $cases flow_timing_nowhere.rpt]
} -returnCodes error -match glob -result "*is missing"

test flowreport-8 "the router's last count is taken and agrees with its report" -body {
    list [flowreport::route_violations [file join $cases flow_route_two.log] [file join $cases flow_route_two_drc.rpt]] \
        [flowreport::route_violations [file join $cases flow_route_clean.log] [file join $cases flow_route_clean_drc.rpt]]
} -result {2 0}

test flowreport-9 "a log and a report that disagree fail" -body {
    flowreport::route_violations [file join $cases flow_route_clean.log] [file join $cases flow_route_two_drc.rpt]
} -returnCodes error -match glob -result "*ends with 0 violations but*lists 2"

test flowreport-10 "a garbled DRC report fails" -body {
    flowreport::route_violations [file join $cases flow_route_two.log] [file join $cases flow_route_garbled_drc.rpt]
} -returnCodes error -match glob -result "*cannot read 'srcs: net:_0087_*"

test flowreport-11 "a router log with no count fails, and so does a missing DRC report" -body {
    list [catch {flowreport::route_violations [file join $cases flow_route_no_count.log] [file join $cases flow_route_clean_drc.rpt]} one] $one \
        [catch {flowreport::route_violations [file join $cases flow_route_two.log] [file join $cases flow_route_nowhere.rpt]}]
} -match glob -result {1 {*holds no count of violations} 1}

test flowreport-12 "the co-simulation's delay picks each supply's DAC delay at the port buffer" -body {
    foreach corner {slow typical fast} {
        lappend reports [flowreport::read_timing [file join $cases flow_timing_$corner.rpt]]
    }
    lindex [split [flow_delay::include {*}$reports] \n] end-1
} -result {.param ctrl_delay = {vdd < 1.14 ? 0.8310n : (vdd > 1.26 ? 0.3980n : 0.5760n)}}

test flowreport-13 "a corner with no path to the DAC lines gives no co-simulation delay" -body {
    flowreport::cosim_delay {corner slow delays {dac none}}
} -returnCodes error -match glob -result "*no timed path to the DAC lines"

test flowreport-14 "the bench takes the worse corner of each slack and every group's delay" -body {
    set figures [flow_bench::figures [file join $cases flow_run]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] [dict get $figures route_violations] \
        [dict get $figures clocked_every_cycle] [dict get $figures ctrl_delay_dac_slow_ns] \
        [dict get $figures ctrl_delay_sample_fast_ns] [dict get $figures cosim_delay_typical_ns] \
        [dict exists $figures ctrl_delay_cal_reset_slow_ns] [llength $flow_bench::notes]
} -result {0.0420 0.0870 0 33 0.9580 0.4400 0.5760 0 3}

test flowreport-15 "the bench fails when a corner's report is missing" -setup {
    set folder [makeDirectory flow_missing]
    file copy [file join $cases flow_run timing] [file join $folder timing]
    file delete [file join $folder timing fast.rpt]
} -body {
    flow_bench::figures $folder
} -cleanup {
    removeDirectory flow_missing
} -returnCodes error -match glob -result "*fast.rpt is missing"

cleanupTests
