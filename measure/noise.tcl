# Integration of noise spectra written by ngspice's .noise

namespace eval noise {}

# Checks a spectrum: two lists of numbers of one length, frequencies rising, densities finite and not negative.
proc noise::check {freqs densities} {
    if {[llength $freqs] != [llength $densities]} {
        error "noise: [llength $freqs] frequencies but [llength $densities] densities"
    }
    if {[llength $freqs] < 2} {
        error "noise: a spectrum needs at least two points, got [llength $freqs]"
    }
    set previous {}
    foreach f $freqs d $densities {
        if {![string is double -strict $f] || ![string is double -strict $d]} {
            error "noise: '$f' or '$d' is not a number"
        }
        if {$f != $f || $d != $d || abs($d) == Inf || abs($f) == Inf} {
            error "noise: the spectrum holds nan or inf at $f Hz"
        }
        if {$f < 0 || $d < 0} {
            error "noise: negative value at $f Hz"
        }
        if {$previous ne {} && $f <= $previous} {
            error "noise: frequencies are not rising at $f Hz"
        }
        set previous $f
    }
}

# RMS value in V of a density in V/sqrt(Hz), by the trapezoid rule on the power density.
proc noise::integrate {freqs densities} {
    noise::check $freqs $densities
    set sum 0.0
    set f0 [lindex $freqs 0]
    set p0 [expr {[lindex $densities 0] ** 2}]
    foreach f [lrange $freqs 1 end] d [lrange $densities 1 end] {
        set p [expr {$d * $d}]
        set sum [expr {$sum + 0.5 * ($p0 + $p) * ($f - $f0)}]
        set f0 $f
        set p0 $p
    }
    return [expr {sqrt($sum)}]
}

# The density seen through an average over a window of T seconds, |sin(pi f T) / (pi f T)| times the density.
proc noise::window {freqs densities window} {
    if {![string is double -strict $window] || $window <= 0} {
        error "noise: the window must be a positive time, got '$window'"
    }
    noise::check $freqs $densities
    set weighted {}
    foreach f $freqs d $densities {
        set x [expr {3.141592653589793 * $f * $window}]
        set gain [expr {$x == 0 ? 1.0 : abs(sin($x) / $x)}]
        lappend weighted [expr {$d * $gain}]
    }
    return $weighted
}

# Input-referred rms noise of a .noise output file: the output spectrum through the window,
# divided by the gain at the lowest frequency, where ngspice's output over input density is the gain.
proc noise::input_referred {data window} {
    set freqs [wrdata::column $data frequency]
    set output [wrdata::column $data onoise_spectrum]
    set input [wrdata::column $data inoise_spectrum]
    foreach d $output {
        if {$d <= 0} {
            error "noise: the output density is $d, so a device made no noise"
        }
    }
    if {[lindex $input 0] <= 0} {
        error "noise: the input-referred density at [lindex $freqs 0] Hz is [lindex $input 0]"
    }
    set gain [expr {[lindex $output 0] / [lindex $input 0]}]
    set rms [noise::integrate $freqs [noise::window $freqs $output $window]]
    return [dict create rms [expr {$rms / $gain}] gain $gain]
}

# A positive number from the deck's one-line file "NAME VALUE"; unit names the value in the error.
proc noise::read_value {path name unit} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 2 || [lindex $words 0] ne $name || ![string is double -strict [lindex $words 1]]} {
        error "noise: $path should read '$name $unit', not '[join $words]'"
    }
    set value [lindex $words 1]
    if {$value != $value || !($value > 0) || $value == Inf} {
        error "noise: $name in $path must be positive and finite, not $value"
    }
    return $value
}

# The window length from the deck's one-line file "window SECONDS".
proc noise::read_window {path} {
    return [noise::read_value $path window SECONDS]
}

# Input-referred rms of preamplifier and latch, with the latch's part referred through the
# preamplifier's gain over the latch window instead of its DC gain. total and preamp are both
# referred through the DC gain; their quadrature difference is the latch's part.
proc noise::refer {total preamp dc_gain window_gain} {
    foreach {name value} [list total $total preamp $preamp "DC gain" $dc_gain "window gain" $window_gain] {
        if {![string is double -strict $value] || $value != $value || !($value > 0) || $value == Inf} {
            error "noise: the $name must be a positive number, not '$value'"
        }
    }
    if {$preamp > $total} {
        error "noise: the preamplifier alone ($preamp) is above the total ($total)"
    }
    set latch [expr {sqrt($total ** 2 - $preamp ** 2) * $dc_gain / $window_gain}]
    return [dict create rms [expr {hypot($preamp, $latch)}] latch $latch]
}

# Noise at the converter's input in LSB: the comparator's input noise divided by the DAC's
# attenuation and by one LSB.
proc noise::at_input {rms attenuation lsb} {
    if {![string is double -strict $attenuation] || !($attenuation > 0) || $attenuation > 1} {
        error "noise: the attenuation must be in (0, 1], not '$attenuation'"
    }
    if {![string is double -strict $lsb] || !($lsb > 0)} {
        error "noise: the LSB must be positive, not '$lsb'"
    }
    return [expr {$rms / $attenuation / $lsb}]
}
