package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure codes.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc record {name} {
    wrdata::read [file join $::cases $name]
}

proc rounded {frames} {
    lmap frame $frames {list [format %.6f [lindex $frame 0]] [lindex $frame 1]}
}

# Sampling instants at 20, 120, 220 and 320 ns with vin_diff -0.9, -0.4, 0.1 and 0.6 V; valid
# pulses at 60 ns (too early for any frame), 123, 223 and 323 ns with codes 5, 1023 and 512,
# and at 423 ns one that the record cuts before it ends.
test codes-1 "each frame takes the first valid pulse a frame after its sampling instant" -body {
    rounded [codes::frames [record codes_three_frames.txt] 1.2 100e-9]
} -result {{-0.900000 5} {-0.400000 1023} {0.100000 512}}

test codes-2 "a shorter frame length can take an earlier pulse" -body {
    rounded [codes::frames [record codes_three_frames.txt] 1.2 30e-9]
} -result {{-0.900000 700} {-0.400000 1023} {0.100000 512}}

test codes-3 "the order of the vectors in the record does not matter" -body {
    set data [record codes_three_frames.txt]
    set reordered [dict create]
    foreach name [lreverse [dict keys $data]] {
        dict set reordered $name [dict get $data $name]
    }
    rounded [codes::frames $reordered 1.2 100e-9]
} -result {{-0.900000 5} {-0.400000 1023} {0.100000 512}}

test codes-4 "a record with no valid pulse gives no frames" -body {
    set data [record codes_three_frames.txt]
    dict set data valid [lrepeat [llength [dict get $data time]] 0.0]
    codes::frames $data 1.2 100e-9
} -result {}

test codes-5 "a missing vector fails" -body {
    codes::frames [record codes_no_vin_diff.txt] 1.2 100e-9
} -returnCodes error -match glob -result "*no vector 'vin_diff'*"

test codes-6 "a record of one row fails" -body {
    codes::frames [record codes_one_row.txt] 1.2 100e-9
} -returnCodes error -match glob -result "*1 time points, too few*"

test codes-7 "a vector shorter than time fails" -body {
    set data [record codes_three_frames.txt]
    dict set data valid [lrange [dict get $data valid] 1 end]
    codes::frames $data 1.2 100e-9
} -returnCodes error -match glob -result "*vector 'valid' has * values, 'time' has *"

test codes-8 "a value that is no number fails" -body {
    set data [record codes_three_frames.txt]
    dict set data data4 [lreplace [dict get $data data4] 3 3 high]
    codes::frames $data 1.2 100e-9
} -returnCodes error -result "codes: vector 'data4' holds 'high', which is not a number"

test codes-9 "a data bit at mid supply fails" -body {
    codes::frames [record codes_mid_level.txt] 1.2 100e-9
} -returnCodes error -match glob -result "*data3 is at 0.6 V*neither low nor high"

test codes-10 "a supply or frame length that is no positive number fails" -body {
    set data [record codes_three_frames.txt]
    list [catch {codes::frames $data 0 100e-9} one] $one [catch {codes::frames $data 1.2 x} two] $two
} -result {1 {codes: supply '0' is not a positive voltage} 1 {codes: frame length 'x' is not a positive time}}

cleanupTests
