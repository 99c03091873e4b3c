package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure wrdata.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test wrdata-1 "columns come back by name, in order" -body {
    set data [wrdata::read [file join $cases wrdata_two_vectors.txt]]
    list [wrdata::column $data time] [wrdata::column $data v(in)]
} -result {{0.00000000e+00 1.00000000e-09} {0.00000000e+00 -5.00000000e-01}}

test wrdata-2 "a missing file fails" -body {
    wrdata::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*cannot read*"

test wrdata-3 "a value that is no number fails" -body {
    wrdata::read [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result "*is not a number*"

test wrdata-4 "an unknown vector name fails" -body {
    wrdata::column [wrdata::read [file join $cases wrdata_two_vectors.txt]] v(nothing)
} -returnCodes error -match glob -result "*no vector*"

test wrdata-5 "a nan that a failed simulation wrote fails" -body {
    wrdata::read [file join $cases wrdata_nan.txt]
} -returnCodes error -match glob -result "*'nan' is not a number*"

cleanupTests
