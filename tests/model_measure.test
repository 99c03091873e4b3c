package require tcltest 2.5
namespace import ::tcltest::*
set measure [file join [file dirname [file normalize [info script]]] .. measure]
source [file join $measure model_codes.tcl]
source [file join $measure enob.tcl]
source [file join $measure dnl.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# N samples of a sum of {bin amplitude} tones, unquantized
proc tones {count pairs} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        set phase 0.4
        foreach {bin amplitude} $pairs {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
            set phase [expr {$phase + 0.9}]
        }
        lappend samples $value
    }
    return $samples
}

# Ideal 10-bit quantizer, code = floor(x + 512) limited to 0..1023, x in LSB
proc quantize {samples} {
    set codes {}
    foreach value $samples {
        lappend codes [expr {min(1023, max(0, int(floor($value + 512.0))))}]
    }
    return $codes
}

# Ramp of every code with hits each, then changes as {code hits}
proc ramp {hits {changes {}}} {
    set counts [lrepeat 1024 $hits]
    foreach {code count} $changes {
        lset counts $code $count
    }
    set codes {}
    set code 0
    foreach count $counts {
        lappend codes {*}[lrepeat $count $code]
        incr code
    }
    return $codes
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test enob-1 "an ideal quantizer with a full-scale tone gives 10 bits within 0.02" -body {
    set figures [enob::figures [quantize [tones 8192 {4013 511.5}]]]
    list [near [dict get $figures enob_bits] 10.0 0.02] [dict get $figures bin]
} -result {1 4013}

test enob-2 "an ideal quantizer at -1 dBFS gives 9.83 bits, with no full-scale correction" -body {
    set figures [enob::figures [quantize [tones 8192 [list 4013 [expr {512.0 * 10 ** (-1 / 20.0)}]]]]]
    list [near [dict get $figures enob_bits] 9.834 0.02] [near [dict get $figures amplitude] 456.3 0.3]
} -result {1 1}

test enob-3 "a spur 60 dB down gives SINAD 60 dB and 9.674 bits" -body {
    set figures [enob::figures [tones 1024 {101 1.0 300 0.001}]]
    list [near [dict get $figures sinad_db] 60.0 0.01] [near [dict get $figures enob_bits] 9.674 0.002]
} -result {1 1}

test enob-4 "two equal spurs add, 3 dB below one, in either place" -body {
    list [near [dict get [enob::figures [tones 1024 {101 1.0 300 0.001 17 0.001}]] sinad_db] 56.99 0.01] \
         [near [dict get [enob::figures [tones 1024 {101 0.001 300 1.0 17 0.001}]] sinad_db] 56.99 0.01]
} -result {1 1}

test enob-5 "a record whose length is no power of two fails" -body {
    enob::figures [tones 1000 {101 1.0 300 0.001}]
} -returnCodes error -match glob -result "*power of two*"

test enob-6 "a sample that is no number fails" -body {
    enob::figures [lreplace [tones 16 {3 1.0 5 0.01}] 4 4 nan]
} -returnCodes error -match glob -result "*'nan' is not a finite number*"

test enob-7 "a record with no tone fails" -body {
    enob::figures [lrepeat 64 3.0]
} -returnCodes error -match glob -result "*no tone*"

test codes-1 "a missing codes file fails" -body {
    model_codes::read [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result "*cannot read*"

test codes-2 "a garbled line fails and is named" -body {
    model_codes::read [file join $cases model_codes_garbled.txt]
} -returnCodes error -match glob -result "*line 3: '51x'*"

test codes-3 "a code above 1023 fails" -body {
    model_codes::read [file join $cases model_codes_out_of_range.txt]
} -returnCodes error -match glob -result "*line 3: '1024'*"

test codes-4 "a file with no code fails" -body {
    model_codes::read [file join $cases model_codes_empty.txt]
} -returnCodes error -match glob -result "*holds no code*"

test dnl-1 "an ideal ramp has no DNL and no missing code" -body {
    set figures [dnl::figures [ramp 16]]
    list [dict get $figures dnl_lsb] [dict get $figures missing_codes]
} -result {0.0 0}

test dnl-2 "one missing code gives one missing code and DNL -1 there" -body {
    set figures [dnl::figures [ramp 16 {699 32 700 0}]]
    list [dict get $figures missing_codes] [dict get $figures dnl_lsb] [lindex [dict get $figures dnl] 699]
} -result {1 1.0 -1.0}

test dnl-3 "the larger of a wide and a narrow code sets the figure, in either order" -body {
    list [near [dict get [dnl::figures [ramp 16 {300 24 600 12}]] dnl_lsb] 0.5 0.002] \
         [near [dict get [dnl::figures [ramp 16 {300 12 600 24}]] dnl_lsb] 0.5 0.002]
} -result {1 1}

test dnl-4 "the end codes are left out" -body {
    dict get [dnl::figures [ramp 16 {0 500 1023 3}]] dnl_lsb
} -result 0.0

test dnl-5 "a ramp that misses an end code fails" -body {
    dnl::figures [ramp 16 {1023 0}]
} -returnCodes error -match glob -result "*does not reach both end codes*"

test dnl-6 "too few hits a code fail" -body {
    dnl::figures [ramp 4]
} -returnCodes error -match glob -result "*at least 16*"

test dnl-7 "a missing code at 752 is C3's transition, not C2's" -body {
    set transitions [dnl::transitions [dict get [dnl::figures [ramp 16 {752 0 753 32}]] dnl]]
    list [dict get $transitions c2] [dict get $transitions c3] [dict get $transitions c4]
} -result {0.0 1.0 0.0}

test dnl-8 "wide codes at mid-scale and at 152 are C2's and C4's" -body {
    set transitions [dnl::transitions [dict get [dnl::figures [ramp 16 {511 24 152 8}]] dnl]]
    list [dict get $transitions c2] [dict get $transitions c3] [dict get $transitions c4]
} -result {0.5 0.0 0.5}

cleanupTests
