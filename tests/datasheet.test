package require tcltest 2.5
namespace import ::tcltest::*
set argv0 none
source [file join [file dirname [file normalize [info script]]] .. doc datasheet_table.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test datasheet-1 "corner, sample and conditions each find their column" -body {
    list [place tt] [place "ss_hot sample 7"] [place "ff_cold temp=125 vdd=1.32"]
} -result {tt ss_hot {ff_cold at 125 C, 1.32 V}}

test datasheet-2 "a place that is not a corner fails" -body {
    place "tt, sample"
} -returnCodes error -match glob -result "*cannot read the place*"

test datasheet-3 "samples go to their corner and conditions to a column after the corners" -body {
    lassign [read_values [file join $cases datasheet_values.txt]] values extra
    list $extra [lmap entry [dict get $values enob_mismatch] {lindex $entry 0}]
} -result {{{ff_cold at 125 C, 1.32 V}} {tt tt}}

test datasheet-4 "the range over seeds and the miss below the limit" -body {
    lassign [read_values [file join $cases datasheet_values.txt]] values extra
    set rows [dict create enob_mismatch {spec 1 min 9.2 unit bit}]
    set text [table $rows $values [concat $corners $extra] run]
    regexp -line {^     - (9\.1 to 9\.3 \(2 seeds\) \(missed\))$} $text -> cell
    set cell
} -result {9.1 to 9.3 (2 seeds) (missed)}

test datasheet-5 "a value that is not a number fails" -body {
    read_values [file join $cases datasheet_garbled.txt]
} -returnCodes error -match glob -result "*cannot read 'enob,tt,nine,bit,schematic'*"

cleanupTests
