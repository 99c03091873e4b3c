# Effective number of bits of a coherently sampled tone, from its spectrum
#
# The record must hold a whole number of tone cycles, so no window is used: the fundamental is one
# bin, and SINAD is its power over that of every other bin but DC. ENOB = (SINAD - 1.76) / 6.02 is
# taken as measured, with no correction of the tone's level to full scale. The bench's tone sits at
# -1 dBFS, where referring to full scale would add 1 dB, or 0.17 bit.

namespace eval enob {}

# In-place radix-2 FFT of a real record; returns {re im} lists
proc enob::fft {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "enob: the record has $count samples, a power of two of at least 8 is needed"
    }
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [expr {double([lindex $samples $index])}]
    }

    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $other]
                set bi [lindex $im $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# SINAD, ENOB, the fundamental's bin and its peak amplitude in the samples' unit
proc enob::figures {samples} {
    foreach value $samples {
        if {![string is double -strict $value] || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
            error "enob: '$value' is not a finite number"
        }
    }
    lassign [fft $samples] re im
    set count [llength $samples]

    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend powers [expr {[lindex $re $bin] ** 2 + [lindex $im $bin] ** 2}]
    }
    set fundamental 1
    for {set bin 2} {$bin < [llength $powers]} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $fundamental]} {
            set fundamental $bin
        }
    }
    set signal [lindex $powers $fundamental]
    set rest 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $fundamental} {
            # the bin at N/2 has no mirror image, so it counts half
            set weight [expr {2 * $bin == $count ? 0.5 : 1.0}]
            set rest [expr {$rest + $weight * [lindex $powers $bin]}]
        }
    }
    if {$signal <= 0.0 || $fundamental == $count / 2} {
        error "enob: the record holds no tone"
    }
    if {$rest <= 0.0} {
        error "enob: the record has no noise or distortion at all, so its SINAD is unbounded"
    }
    set sinad [expr {10.0 * log10($signal / $rest)}]
    return [dict create sinad_db $sinad enob_bits [expr {($sinad - 1.76) / 6.02}] \
        bin $fundamental amplitude [expr {2.0 * sqrt($signal) / $count}]]
}
