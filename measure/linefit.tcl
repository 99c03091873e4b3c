# Least-squares straight line through (input, code) points

namespace eval linefit {}

proc linefit::check_points {inputs codes} {
    if {[llength $inputs] != [llength $codes]} {
        error "linefit: [llength $inputs] inputs but [llength $codes] codes"
    }
    if {[llength $inputs] < 2} {
        error "linefit: a line needs at least two points, got [llength $inputs]"
    }
    foreach input $inputs code $codes {
        if {![string is double -strict $input] || ![string is double -strict $code]} {
            error "linefit: point '$input' '$code' is not a pair of numbers"
        }
    }
}

# Returns {slope offset}, with code = slope * input + offset
proc linefit::fit {inputs codes} {
    check_points $inputs $codes
    set count [llength $inputs]

    set input_sum 0.0
    set code_sum 0.0
    foreach input $inputs code $codes {
        set input_sum [expr {$input_sum + $input}]
        set code_sum [expr {$code_sum + $code}]
    }
    set input_mean [expr {$input_sum / $count}]
    set code_mean [expr {$code_sum / $count}]

    set spread 0.0
    set covariance 0.0
    foreach input $inputs code $codes {
        set spread [expr {$spread + ($input - $input_mean) ** 2}]
        set covariance [expr {$covariance + ($input - $input_mean) * ($code - $code_mean)}]
    }
    if {$spread == 0.0} {
        error "linefit: every input is $input_mean, so no line can be fitted"
    }

    set slope [expr {$covariance / $spread}]
    return [list $slope [expr {$code_mean - $slope * $input_mean}]]
}

# Worst absolute distance of a code from the fitted line, in codes (LSB)
proc linefit::line_error {inputs codes} {
    lassign [fit $inputs $codes] slope offset
    set worst 0.0
    foreach input $inputs code $codes {
        set distance [expr {abs($code - ($slope * $input + $offset))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}
