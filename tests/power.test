package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure power.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test power-1 "the analog power is read from the deck's log" -body {
    set text [power::read_text [file join $cases power_run.log]]
    list [power::logged $text analog_uw] [power::logged $text vdd_uw]
} -result {1.506420e+02 1.283160e+02}

test power-2 "a log without the figure or with nan fails" -body {
    list [catch {power::logged [power::read_text [file join $cases power_run_no_analog.log]] analog_uw} one] $one \
        [catch {power::logged [power::read_text [file join $cases power_run_nan.log]] analog_uw} two] $two
} -match glob -result {1 {*found 0} 1 {*'nan', not a number}}

test power-3 "the controller's power and its parts are read from OpenSTA" -body {
    power::controller [power::read_text [file join $cases power_sta.txt]]
} -result {{2.500000e-04 1.800000e-04 6.990000e-05 1.000000e-07} 66 2}

test power-4 "parts that do not add up to the total fail" -body {
    power::controller [power::read_text [file join $cases power_sta_unbalanced.txt]]
} -returnCodes error -match glob -result "*do not add up*"

test power-5 "a garbled figure fails" -body {
    power::controller [power::read_text [file join $cases power_sta_garbled.txt]]
} -returnCodes error -match glob -result "*'6.99.0e-05', not a number"

test power-6 "no register annotated from the VCD fails, and so does a missing output" -body {
    list [catch {power::controller [power::read_text [file join $cases power_sta_no_registers.txt]]} one] $one \
        [catch {power::read_text [file join $cases power_sta_nowhere.txt]} two] $two
} -match glob -result {1 {*no register took its activity*} 1 {*is missing}}

cleanupTests
