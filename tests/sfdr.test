package require tcltest 2.5
namespace import ::tcltest::*
set measure [file join [file dirname [file normalize [info script]]] .. measure]
source [file join $measure sfdr.tcl]
source [file join $measure sampler_post.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# record of N samples: a list of {bin amplitude} tones plus a DC offset
proc record {count tones {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        set phase 0.3
        foreach {bin amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
            set phase [expr {$phase + 1.1}]
        }
        lappend samples $value
    }
    return $samples
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test sfdr-1 "a third harmonic at -60 dB, folded to bin 47 as in the bench" -body {
    near [sfdr::sfdr_db [record 100 {49 1.0 47 1e-3}]] 60.0 0.1
} -result 1

test sfdr-2 "a spur at -30 dB" -body {
    near [sfdr::sfdr_db [record 100 {49 1.0 13 0.0316228}]] 30.0 0.1
} -result 1

test sfdr-3 "a spur below the fundamental's bin counts" -body {
    near [sfdr::sfdr_db [record 100 [list 30 0.5 7 [expr {0.5 * 0.00562341}]]]] 45.0 0.1
} -result 1

test sfdr-4 "a spur above the fundamental's bin counts" -body {
    near [sfdr::sfdr_db [record 100 [list 11 0.5 40 [expr {0.5 * 0.00562341}]]]] 45.0 0.1
} -result 1

test sfdr-5 "the larger of two unequal spurs sets the figure, in either order" -body {
    list [near [sfdr::sfdr_db [record 100 {49 1.0 20 0.00316228 35 0.01}]] 40.0 0.1] \
         [near [sfdr::sfdr_db [record 100 {49 1.0 20 0.01 35 0.00316228}]] 40.0 0.1]
} -result {1 1}

test sfdr-6 "a large DC offset is no spur" -body {
    near [sfdr::sfdr_db [record 100 {13 1.0 39 3.16228e-4} 5.0]] 70.0 0.1
} -result 1

test sfdr-7 "a spur at N/2 counts with the same scale as the others" -body {
    set samples {}
    set index 0
    foreach value [record 100 {23 1.0}] {
        lappend samples [expr {$value + 0.01 * (($index % 2) ? -1.0 : 1.0)}]
        incr index
    }
    near [sfdr::sfdr_db $samples] 40.0 0.1
} -result 1

test sfdr-8 "the fundamental's amplitude comes back in the samples' unit" -body {
    near [sfdr::fundamental_amplitude [record 100 {49 0.88 47 1e-3}]] 0.88 1e-9
} -result 1

test sfdr-9 "an empty record fails" -body {
    sfdr::sfdr_db {}
} -returnCodes error -match glob -result "*empty*"

test sfdr-10 "a record that is too short fails" -body {
    sfdr::sfdr_db {0.1 0.2 0.3 0.4 0.5}
} -returnCodes error -match glob -result "*at least 8*"

test sfdr-11 "a sample that is no number fails and is named" -body {
    sfdr::sfdr_db {0.1 0.2 0.3 abc 0.5 0.6 0.7 0.8 0.9}
} -returnCodes error -match glob -result "*sample 3, 'abc'*"

test sfdr-12 "nan, which Tcl takes for a double, fails" -body {
    sfdr::sfdr_db {0.1 0.2 0.3 0.4 nan 0.6 0.7 0.8 0.9}
} -returnCodes error -match glob -result "*'nan', is not a finite number*"

test sfdr-13 "a record with no tone fails" -body {
    sfdr::sfdr_db [lrepeat 16 0.0]
} -returnCodes error -match glob -result "*no tone*"

test sampler-1 "the post script's figures from a written record, sfdr_db from the sampled column" -body {
    set figures [sampler::figures [file join $cases sfdr_held.txt]]
    list [near [dict get $figures sfdr_db] 80.0 0.1] \
         [near [dict get $figures sampled_gain] 1.0 1e-6] \
         [near [dict get $figures top_sfdr_db] 70.0 0.1] \
         [near [dict get $figures input_gain] 0.88 1e-6]
} -result {1 1 1 1}

test sampler-2 "a garbled sample in the record fails" -body {
    sampler::figures [file join $cases sfdr_held_garbled.txt]
} -returnCodes error -match glob -result "*line 39: '-nan' is not a number*"

test sampler-3 "a record without the input amplitude fails" -body {
    sampler::figures [file join $cases sfdr_held_no_amplitude.txt]
} -returnCodes error -match glob -result "*no vector 'input_peak_v'*"

test sampler-4 "a missing record fails" -body {
    sampler::figures [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result "*cannot read*"

cleanupTests
