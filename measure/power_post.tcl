# Power bench figures: the analog macro from the deck, the routed controller from OpenSTA

set here [file dirname [file normalize [info script]]]
source [file join $here power.tcl]
source [file join $here flowreport.tcl]

set flow build/flow
set results $flow/results/ihp-sg13g2/ligaro_ctrl/base
set vcd build/power/ctrl_activity.vcd

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "power_post: SIGNOFF_DIR is not set"
    }
    set analog_uw [power::logged [power::read_text [file join $::env(SIGNOFF_DIR) run.log]] analog_uw]
    foreach path [list $results/6_final.v $flow/timing/typical.spef $vcd] {
        if {![file isfile $path]} {
            error "power_post: $path is missing (make flow activity)"
        }
    }
    set typical [flowreport::read_timing $flow/timing/typical.rpt]

    set env(LIGARO_RESULTS) $results
    set env(LIGARO_SPEF) $flow/timing/typical.spef
    set env(LIGARO_VCD) $vcd
    set output [exec sta -no_init -no_splash -exit flow/routed_power.tcl 2>@1]
    set log [open [file join $::env(SIGNOFF_DIR) controller_power.log] w]
    puts $log $output
    close $log
    lassign [power::controller $output] parts matched missed
    lassign $parts total internal switching leakage
} message]} {
    puts stderr $message
    exit 1
}

set controller_uw [expr {$total * 1e6}]
puts [format "controller_uw = %.2f" $controller_uw]
puts [format "controller_internal_uw = %.2f" [expr {$internal * 1e6}]]
puts [format "controller_switching_uw = %.2f" [expr {$switching * 1e6}]]
puts [format "total_uw = %.2f" [expr {$analog_uw + $controller_uw}]]
puts "clocked_every_cycle = [dict get $typical clocked_every_cycle]"
puts "registers_from_vcd = $matched"
puts "registers_not_in_vcd = $missed"
