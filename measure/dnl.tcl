# Differential nonlinearity and missing codes from the code density of a slow ramp
#
# The ramp runs past both ends, so codes 0 and 1023 collect the overrange and are left out. Every
# other code's width is its count over the mean count of codes 1 to 1022.

namespace eval dnl {
    variable bits 10
    variable least_mean_hits 16
    # MSB capacitor weights in LSB, in switching order
    variable msb_weights {240 120 70 40 20 10}
}

proc dnl::histogram {codes} {
    variable bits
    set counts [lrepeat [expr {1 << $bits}] 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# DNL of codes 1 to 1022 (index 0 is code 1) and the missing-code count
proc dnl::figures {codes} {
    variable bits
    variable least_mean_hits
    set counts [histogram $codes]
    set top [expr {(1 << $bits) - 1}]
    if {[lindex $counts 0] == 0 || [lindex $counts $top] == 0} {
        error "dnl: the ramp does not reach both end codes, 0 and $top"
    }
    set inner [lrange $counts 1 end-1]
    set total 0
    foreach count $inner {
        incr total $count
    }
    set mean [expr {double($total) / [llength $inner]}]
    if {$mean < $least_mean_hits} {
        error [format "dnl: %.1f hits a code on average, at least %d are needed" $mean $least_mean_hits]
    }

    set dnl {}
    set missing 0
    set worst 0.0
    foreach count $inner {
        set value [expr {$count / $mean - 1.0}]
        lappend dnl $value
        if {$count == 0} {
            incr missing
        }
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return [dict create dnl $dnl dnl_lsb $worst missing_codes $missing mean_hits $mean]
}

# Largest |DNL| at the thresholds of the decisions that switch C2 to C7: decision k compares the
# input with every sum of +/- W over the capacitors before it, and the codes either side of each
# such threshold are looked at.
proc dnl::transitions {dnl} {
    variable bits
    variable msb_weights
    set middle [expr {1 << ($bits - 1)}]
    set thresholds {0}
    set result {}
    set capacitor 2
    foreach weight $msb_weights {
        set worst 0.0
        foreach threshold $thresholds {
            set upper [expr {int(floor($middle + $threshold))}]
            foreach code [list [expr {$upper - 1}] $upper] {
                # dnl holds codes 1 to 1022
                if {$code >= 1 && $code <= [llength $dnl]} {
                    set value [expr {abs([lindex $dnl [expr {$code - 1}]])}]
                    if {$value > $worst} {
                        set worst $value
                    }
                }
            }
        }
        dict set result c$capacitor $worst
        set next {}
        foreach threshold $thresholds {
            lappend next [expr {$threshold - $weight}] [expr {$threshold + $weight}]
        }
        set thresholds $next
        incr capacitor
    }
    return $result
}
