# Pairs of sampled input and output code from a converter run, read from its wrdata record

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval codes {
    variable bits 10
}

# Values of the named vectors, all numbers and of one length
proc codes::vectors {data names} {
    set vectors {}
    set length -1
    foreach name $names {
        set values [wrdata::column $data $name]
        if {$length < 0} {
            set length [llength $values]
        } elseif {[llength $values] != $length} {
            error "codes: vector '$name' has [llength $values] values, 'time' has $length"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "codes: vector '$name' holds '$value', which is not a number"
            }
        }
        lappend vectors $values
    }
    if {$length < 2} {
        error "codes: the record holds $length time points, too few for any crossing"
    }
    return $vectors
}

# Times at which values cross level in one direction (fall or rise), interpolated
proc codes::crossings {times values level direction} {
    set found {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "fall"} {
            set crossed [expr {$last_value >= $level && $value < $level}]
        } else {
            set crossed [expr {$last_value < $level && $value >= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $last_value) / ($value - $last_value)}]
            lappend found [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Value at an instant, interpolated between the two nearest points
proc codes::value_at {times values instant} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$instant <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$instant >= [lindex $times end]} {
        return [lindex $values end]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set span [expr {[lindex $times $high] - $start}]
    if {$span <= 0.0} {
        return [lindex $values $high]
    }
    set fraction [expr {($instant - $start) / $span}]
    set first [lindex $values $low]
    return [expr {$first + $fraction * ([lindex $values $high] - $first)}]
}

# For each falling crossing of sample through vdd/2: {vin_diff at that instant, code}. The code is
# read in the middle of the first valid pulse that starts a frame or more after the sampling
# instant. Frames with no such pulse are dropped.
proc codes::frames {data vdd frame} {
    variable bits
    if {![string is double -strict $vdd] || $vdd <= 0.0} {
        error "codes: supply '$vdd' is not a positive voltage"
    }
    if {![string is double -strict $frame] || $frame <= 0.0} {
        error "codes: frame length '$frame' is not a positive time"
    }

    set data_names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend data_names data$bit
    }
    set vectors [vectors $data [list time sample vin_diff valid {*}$data_names]]
    lassign $vectors times sample vin_diff valid
    set data_bits [lrange $vectors 4 end]
    set level [expr {$vdd / 2.0}]

    # Valid pulses as {start middle}; one still high at the end of the record has no middle
    set pulses {}
    set falls [crossings $times $valid $level fall]
    foreach rise [crossings $times $valid $level rise] {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend pulses [list $rise [expr {($rise + $fall) / 2.0}]]
                break
            }
        }
    }

    set result {}
    foreach instant [crossings $times $sample $level fall] {
        set middle {}
        foreach pulse $pulses {
            if {[lindex $pulse 0] >= $instant + $frame} {
                set middle [lindex $pulse 1]
                break
            }
        }
        if {$middle eq {}} {
            continue
        }

        set code 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set volts [value_at $times [lindex $data_bits $bit] $middle]
            if {$volts > 0.8 * $vdd} {
                incr code [expr {1 << $bit}]
            } elseif {$volts >= 0.2 * $vdd} {
                error "codes: data$bit is at $volts V in the middle of the valid pulse at $middle s, neither low nor high"
            }
        }
        lappend result [list [value_at $times $vin_diff $instant] $code]
    }
    return $result
}
