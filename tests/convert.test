package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure convert_post.tcl]

# A record of frames with exponential DAC settling. Each frame is {tau direction ?drift?}, drift in V/s: the step of
# C(k+1) starts at the falling edge after decision k and settles with tau. With the low phase
# equal to tau ln 9 the settled fraction at the next rising edge is exactly 0.9, and with tau ln 4
# exactly 0.8. The residue of the move of weight W is then W/10 (or W/5) LSB.
proc settling_record {frames} {
    set period 6.25e-9
    set half [expr {$period / 2.0}]
    set step 20e-12
    set lsb 1e-3
    set weights {240 120 70 40 20 10 5 3 2 1 0.5}
    set data [dict create time {} sample_v {} top_diff {} comp_clk_v {}]
    set start 0.0
    foreach frame $frames {
        lassign $frame tau direction drift
        if {$drift eq {}} {
            set drift 0.0
        }
        set fall [expr {$start + 1e-9}]
        set first_rise [expr {$start + 3e-9}]
        set moves {}
        for {set k 0} {$k < 11} {incr k} {
            lappend moves [expr {$first_rise + $k * $period + $half}] [lindex $weights $k]
        }
        set end [expr {$start + 100e-9}]
        for {set t $start} {$t < $end - $step / 2} {set t [expr {$t + $step}]} {
            set sample [expr {$t < $fall ? 1.2 : 0.0}]
            set clock 0.0
            set phase [expr {$t - $first_rise}]
            if {$phase >= 0 && $phase < 12 * $period} {
                set within [expr {fmod($phase, $period)}]
                set clock [expr {$within < $half ? 1.2 : 0.0}]
            }
            set top [expr {0.5 + $drift * ($t - $start)}]
            foreach {moved weight} $moves {
                if {$t > $moved} {
                    set top [expr {$top - $direction * $weight * $lsb * (1 - exp(-($t - $moved) / $tau))}]
                }
            }
            dict lappend data time $t
            dict lappend data sample_v $sample
            dict lappend data comp_clk_v $clock
            dict lappend data top_diff $top
        }
        set start $end
    }
    dict set data sample [dict get $data sample_v]
    return $data
}

# The tail of each earlier move adds about 1 % to the next step, so figures match within 2 %
proc within_two_percent {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 0.02 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch approximate within_two_percent

set fast [expr {3.125e-9 / log(9.0)}]
set slow [expr {3.125e-9 / log(4.0)}]

test convert-1 "settled fraction and residue of a known exponential" -body {
    set figures [convert::settling [settling_record [list [list $fast 1]]] 1.2]
    list [dict get $figures settled_fraction_c2] [dict get $figures settled_fraction_c12] \
        [dict get $figures settle_residue_lsb]
} -match approximate -result {0.9000 0.9000 24.000}

test convert-2 "a step in the other direction gives the same fraction" -body {
    set figures [convert::settling [settling_record [list [list $fast -1]]] 1.2]
    list [dict get $figures settled_fraction_c7] [dict get $figures settle_residue_lsb]
} -match approximate -result {0.9000 24.000}

test convert-3 "the slower frame is the worst, whichever comes first" -body {
    set first [convert::settling [settling_record [list [list $fast 1] [list $slow 1]]] 1.2]
    set second [convert::settling [settling_record [list [list $slow 1] [list $fast 1]]] 1.2]
    list [dict get $first settled_fraction_c4] [dict get $second settled_fraction_c4] \
        [dict get $first settle_residue_lsb] [dict get $second settle_residue_lsb]
} -match approximate -result {0.8000 0.8000 48.000 48.000}

test convert-4 "a record without the comparator clock fails" -body {
    set data [settling_record [list [list $fast 1]]]
    dict unset data comp_clk_v
    convert::settling $data 1.2
} -returnCodes error -match glob -result "*no vector 'comp_clk_v'*"

test convert-5 "codes are named by their input, and the first frame is dropped" -body {
    convert::codes_figures {{0.0 700} {-0.9 51} {-0.3 358} {0.3 665} {0.9 972} {-1.0 0} {1.0 1023}}
} -result {code_m90 51 code_m30 358 code_p30 665 code_p90 972 code_minus_full 0 code_plus_full 1023 line_error_lsb 0.000}

test convert-6 "a code off the line sets the line error" -body {
    dict get [convert::codes_figures {{0 0} {-0.9 50} {-0.3 350} {0.3 650} {0.9 953} {-1 0} {1 1023}}] line_error_lsb
} -result 1.200

test convert-7 "a missing full-scale end fails" -body {
    convert::codes_figures {{0 0} {-0.9 50} {-0.3 350} {0.3 650} {0.9 950} {1 1023}}
} -returnCodes error -match glob -result "*no frame gives code_minus_full*"

test convert-8 "an input between the line points and full scale fails" -body {
    convert::codes_figures {{0 0} {-0.9 50} {-0.3 350} {0.3 650} {0.97 990} {-1 0} {1 1023}}
} -returnCodes error -match glob -result "*neither a line point nor a full-scale end*"

test convert-9 "a missing record file fails" -body {
    convert::record /nonexistent/convert.txt
} -returnCodes error -match glob -result "*cannot read*"

# A clock of 6.25 ns falling at 3.125 ns and every period after, sampled every 10 ps, with DAC
# lines that rise a given time after chosen falling edges
proc launch_record {rises_per_line} {
    set period 6.25e-9
    set step 10e-12
    set times {}
    set clock {}
    for {set i 0} {$i < 2000} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        set within [expr {fmod($t, $period)}]
        lappend clock [expr {$within < $period / 2.0 ? 1.2 : 0.0}]
    }
    set lines {}
    foreach rises $rises_per_line {
        set line {}
        foreach t $times {
            set high 0.0
            foreach {edge delay} $rises {
                set at [expr {($edge + 0.5) * $period + $delay}]
                if {$t >= $at && $t < $at + 2e-9} {
                    set high 1.2
                }
            }
            lappend line $high
        }
        lappend lines $line
    }
    return [list $times $clock $lines]
}

test convert-10 "the launch is taken from the latest falling edge, and the worst wins in either order" -body {
    lassign [launch_record {{1 0.4e-9 2 1.3e-9} {0 0.9e-9}}] times clock lines
    lassign [convert::launch $times $clock $lines 0.6] first count_first
    lassign [launch_record {{0 0.9e-9} {2 1.3e-9 1 0.4e-9}}] times clock lines
    lassign [convert::launch $times $clock $lines 0.6] second count_second
    list [format %.3f [expr {$first * 1e9}]] $count_first [format %.3f [expr {$second * 1e9}]] $count_second
} -result {1.300 3 1.300 3}

test convert-11 "DAC lines that never rise fail" -body {
    lassign [launch_record {{} {}}] times clock lines
    convert::launch $times $clock $lines 0.6
} -returnCodes error -match glob -result "*no DAC line ever rises*"

test convert-12 "a clock that never falls fails" -body {
    lassign [launch_record {{1 0.4e-9}}] times clock lines
    convert::launch $times [lrepeat [llength $times] 0.0] $lines 0.6
} -returnCodes error -match glob -result "*never falls*"

test convert-13 "a launch record without the switch gates fails" -body {
    set path [makeFile "time clk_v ctrl_p2\n0 0 0\n1e-9 1.2 0\n" launch_short.txt]
    convert::launch_figures $path 1.2
} -returnCodes error -match glob -result "*no vector*"

test convert-14 "a linear drift over the hold gives its droop, the worst frame in either order" -body {
    set quick 0.5e-9
    set first [convert::droop [settling_record [list [list $quick 1 1e3] [list $quick -1 3e3] [list $quick 1 0]]] 1.2]
    set second [convert::droop [settling_record [list [list $quick 1 3e3] [list $quick -1 1e3] [list $quick 1 0]]] 1.2]
    list [dict get $first hold_droop_lsb] [dict get $second hold_droop_lsb]
} -match approximate -result {0.297 0.297}

test convert-15 "a record with no frame followed by a track fails" -body {
    convert::droop [settling_record [list [list 0.2e-9 1 1e3]]] 1.2
} -returnCodes error -match glob -result "*no frame has 12 decisions and a following track*"

cleanupTests
