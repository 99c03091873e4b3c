package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure linefit.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Two columns, input and code
proc points {name} {
    set channel [open [file join $::cases $name] r]
    set inputs {}
    set codes {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line input code
        lappend inputs $input
        lappend codes $code
    }
    close $channel
    return [list $inputs $codes]
}

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

test linefit-1 "points on a line lie at no distance from it" -body {
    lassign [points linefit_perfect.txt] inputs codes
    format %.6f [linefit::line_error $inputs $codes]
} -result 0.000000

test linefit-2 "slope and offset of a rising line" -body {
    lassign [points linefit_perfect.txt] inputs codes
    rounded [linefit::fit $inputs $codes]
} -result {500.000000 512.000000}

test linefit-3 "a falling line keeps its sign" -body {
    lassign [points linefit_falling.txt] inputs codes
    rounded [linefit::fit $inputs $codes]
} -result {-2.000000 10.000000}

# With inputs -0.9 -0.3 0.3 0.9 the fit takes up 0.3 of a step at -0.3, so 3 LSB leave 2.1.
test linefit-4 "one code moved by 3 LSB" -body {
    lassign [points linefit_moved.txt] inputs codes
    format %.6f [linefit::line_error $inputs $codes]
} -result 2.100000

test linefit-5 "a code moved down counts as much as one moved up" -body {
    lassign [points linefit_perfect.txt] inputs codes
    lset codes 1 359
    format %.6f [linefit::line_error $inputs $codes]
} -result 2.100000

test linefit-6 "the worst is found first or last in the list" -body {
    lassign [points linefit_moved.txt] inputs codes
    list [format %.6f [linefit::line_error [lreverse $inputs] [lreverse $codes]]] \
        [format %.6f [linefit::line_error $inputs $codes]]
} -result {2.100000 2.100000}

# An end point pulls the line harder, so the worst distance is then at its neighbour.
test linefit-7 "an outlier at either end of the range" -body {
    lassign [points linefit_perfect.txt] inputs codes
    set first $codes
    lset first 0 65
    set last $codes
    lset last 3 965
    list [format %.6f [linefit::line_error $inputs $first]] [format %.6f [linefit::line_error $inputs $last]]
} -result {1.200000 1.200000}

test linefit-8 "no points fail" -body {
    linefit::line_error {} {}
} -returnCodes error -result "linefit: a line needs at least two points, got 0"

test linefit-9 "one point fails" -body {
    linefit::fit {0.3} {662}
} -returnCodes error -match glob -result "*at least two points*"

test linefit-10 "more inputs than codes fail" -body {
    lassign [points linefit_perfect.txt] inputs codes
    linefit::line_error $inputs [lrange $codes 0 2]
} -returnCodes error -result "linefit: 4 inputs but 3 codes"

test linefit-11 "a garbled code fails" -body {
    lassign [points linefit_garbled.txt] inputs codes
    linefit::line_error $inputs $codes
} -returnCodes error -match glob -result "*'3#2' is not a pair of numbers"

test linefit-12 "a single input level fails" -body {
    linefit::fit {0.3 0.3 0.3} {660 662 661}
} -returnCodes error -match glob -result "*no line can be fitted"

cleanupTests
