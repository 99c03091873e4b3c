package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure vcd.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# clk: 7 toggles and 3 ns high over 8 ns; cycle[0]: 4 toggles, 5 ns high; cycle[1]: 2 toggles, 5 ns high
test vcd-1 "toggles and time high of each bit in the scope" -body {
    set activity [vcd::activity [file join $cases vcd_two_frames.vcd] ctrl_tb.dut]
    set signals [dict get $activity signals]
    list [dict get $activity duration_s] [lsort [dict keys $signals]] \
        [dict get $signals clk] [dict get $signals {cycle[0]}] [dict get $signals {cycle[1]}]
} -result {8e-9 {clk {cycle[0]} {cycle[1]}} {7 3e-9} {4 5e-9} {2 5e-9}}

test vcd-2 "signals of an enclosing or an inner scope are left out" -body {
    set outer [vcd::activity [file join $cases vcd_two_frames.vcd] ctrl_tb]
    dict keys [dict get $outer signals]
} -result clk

test vcd-3 "a change of an undeclared variable fails" -body {
    vcd::activity [file join $cases vcd_unknown_code.vcd] ctrl_tb.dut
} -returnCodes error -match glob -result "*'b10' changes an undeclared variable*"

test vcd-4 "a value wider than its vector fails" -body {
    vcd::activity [file join $cases vcd_too_wide.vcd] ctrl_tb.dut
} -returnCodes error -match glob -result "*wider than its 2 bits*"

test vcd-5 "a garbled time fails, and so does a file with no end of definitions" -body {
    list [catch {vcd::activity [file join $cases vcd_bad_time.vcd] ctrl_tb.dut} one] $one \
        [catch {vcd::activity [file join $cases vcd_no_definitions.vcd] ctrl_tb.dut} two] $two
} -match glob -result {1 {*bad time '#50o0'*} 1 {*no end of definitions}}

test vcd-6 "a missing file or a scope with nothing in it fails" -body {
    list [catch {vcd::activity [file join $cases vcd_nowhere.vcd] ctrl_tb.dut} one] $one \
        [catch {vcd::activity [file join $cases vcd_two_frames.vcd] ctrl_tb.nobody} two] $two
} -match glob -result {1 {*is missing} 1 {*no variable in scope ctrl_tb.nobody}}

test vcd-7 "a word of an unpacked array, dumped by name, gives its bits under the word's name" -body {
    set activity [vcd::activity [file join $cases vcd_array_word.vcd] ctrl_tb.dut]
    set signals [dict get $activity signals]
    list [lsort [dict keys $signals]] [dict get $signals {w[1][2]}] [dict get $signals {w[1][1]}]
} -result {{clk {w[1][0]} {w[1][1]} {w[1][2]}} {0 1e-8} {0 0.0}}

cleanupTests
