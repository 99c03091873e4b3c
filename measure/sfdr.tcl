# Spurious-free dynamic range of a coherently sampled record

namespace eval sfdr {
    variable minimum_samples 8
}

# Values of a record as doubles, with a clear error for anything that is not a usable record.
proc sfdr::check {samples} {
    variable minimum_samples
    if {[llength $samples] == 0} {
        error "sfdr: the record is empty"
    }
    if {[llength $samples] < $minimum_samples} {
        error "sfdr: the record has [llength $samples] samples, at least $minimum_samples are needed"
    }
    set index 0
    foreach value $samples {
        # Tcl takes nan and inf for doubles, so they are refused here
        if {![string is double -strict $value] || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
            error "sfdr: sample $index, '$value', is not a finite number"
        }
        incr index
    }
    return $samples
}

# Power of every bin from 0 to N/2, by a direct DFT. Scaled so that a tone of amplitude A gives A^2 / 2
# in its bin, which keeps the fundamental's amplitude at hand for the attenuation.
proc sfdr::spectrum {samples} {
    set samples [check $samples]
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $bin * $n / $count}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr n
        }
        set scale [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 / $count : 2.0 / $count}]
        lappend powers [expr {($re * $re + $im * $im) * $scale * $scale / 2.0}]
    }
    return $powers
}

# Bin of the fundamental: the largest one other than DC.
proc sfdr::fundamental_bin {powers} {
    set best 1
    for {set bin 2} {$bin < [llength $powers]} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $best]} {
            set best $bin
        }
    }
    return $best
}

# Peak amplitude of the fundamental, in the unit of the samples.
proc sfdr::fundamental_amplitude {samples} {
    set powers [spectrum $samples]
    return [expr {sqrt(2.0 * [lindex $powers [fundamental_bin $powers]])}]
}

# Fundamental over the largest other bin from 1 to N/2, in dB.
proc sfdr::sfdr_db {samples} {
    set powers [spectrum $samples]
    set fundamental [fundamental_bin $powers]
    set spur 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $fundamental && [lindex $powers $bin] > $spur} {
            set spur [lindex $powers $bin]
        }
    }
    if {[lindex $powers $fundamental] <= 0.0} {
        error "sfdr: the record holds no tone"
    }
    if {$spur <= 0.0} {
        error "sfdr: the record has no spur at all, so its SFDR is unbounded"
    }
    return [expr {10.0 * log10([lindex $powers $fundamental] / $spur)}]
}
