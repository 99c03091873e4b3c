package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure wrdata.tcl]
source [file join [file dirname [info script]] .. measure noise.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc noise_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# 10 nV/sqrt(Hz) over 1 MHz is 10 uV
test noise-1 "a flat density integrates to density times root bandwidth" -body {
    set rms [noise::integrate {0 1e5 4e5 1e6} {1e-8 1e-8 1e-8 1e-8}]
    noise_near $rms 1e-5 1e-9
} -result 1

# power 1e-16/f from 1 Hz to 1 MHz is 1e-16 ln(1e6), so 37.17 nV rms
test noise-2 "a 1/f density gives the logarithm of the frequency ratio" -body {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 360} {incr i} {
        set f [expr {10 ** ($i / 60.0)}]
        lappend freqs $f
        lappend densities [expr {sqrt(1e-16 / $f)}]
    }
    set rms [noise::integrate $freqs $densities]
    list [noise_near $rms [expr {sqrt(1e-16 * log(1e6))}] 2e-3] [format %.4g $rms]
} -result {1 3.717e-08}

test noise-3 "the trapezoid is taken on the power, not on the density" -body {
    # density rising from 0 to 1 over 1 Hz: power t^2 has trapezoid area 0.5, root 0.7071
    format %.4f [noise::integrate {0 1} {0 1}]
} -result 0.7071

# averaging white noise over T passes 1/(2T) of bandwidth, 1 nV/sqrt(Hz) over 100 ps gives 70.7 uV
test noise-4 "the latch window passes a bandwidth of 1/(2T)" -body {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend freqs [expr {$i * 2.5e8}]
        lappend densities 1e-9
    }
    set rms [noise::integrate $freqs [noise::window $freqs $densities 1e-10]]
    list [noise_near $rms [expr {1e-9 * sqrt(0.5 / 1e-10)}] 1e-2] [format %.3g $rms]
} -result {1 7.07e-05}

test noise-5 "a longer window lets less noise through" -body {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend freqs [expr {$i * 2.5e8}]
        lappend densities 1e-9
    }
    set short [noise::integrate $freqs [noise::window $freqs $densities 1e-10]]
    set long [noise::integrate $freqs [noise::window $freqs $densities 4e-10]]
    format %.2f [expr {$short / $long}]
} -result 2.00

test noise-6 "input referral divides by the gain at the lowest frequency" -body {
    set data [wrdata::read [file join $cases noise_flat.txt]]
    set result [noise::input_referred $data 1e-12]
    list [format %.3g [dict get $result rms]] [format %.3g [dict get $result gain]]
} -result {1e-05 2}

test noise-7 "the window file is read" -body {
    noise::read_window [file join $cases noise_window.txt]
} -result 1.0E-10

test noise-8 "frequencies out of order fail" -body {
    noise::integrate {0 2e6 1e6} {1e-9 1e-9 1e-9}
} -returnCodes error -match glob -result "*not rising*"

test noise-9 "a single point fails" -body {
    noise::integrate {1e6} {1e-9}
} -returnCodes error -match glob -result "*at least two points*"

test noise-10 "lists of different lengths fail" -body {
    noise::integrate {0 1e6 2e6} {1e-9 1e-9}
} -returnCodes error -match glob -result "*3 frequencies but 2 densities*"

test noise-11 "a value that is no number fails" -body {
    noise::integrate {0 1e6} {1e-9 x}
} -returnCodes error -match glob -result "*is not a number*"

test noise-12 "nan in a spectrum fails" -body {
    noise::integrate {0 1e6} {1e-9 nan}
} -returnCodes error -match glob -result "*nan or inf*"

test noise-13 "a negative density fails" -body {
    noise::integrate {0 1e6} {1e-9 -1e-9}
} -returnCodes error -match glob -result "*negative*"

test noise-14 "a spectrum in which a device made no noise fails" -body {
    noise::input_referred [wrdata::read [file join $cases noise_silent.txt]] 1e-10
} -returnCodes error -match glob -result "*made no noise*"

test noise-15 "a garbled window file fails" -body {
    noise::read_window [file join $cases noise_window_garbled.txt]
} -returnCodes error -match glob -result "*should read 'window SECONDS'*"

test noise-16 "a window that is not a positive time fails" -body {
    noise::window {0 1e6} {1e-9 1e-9} 0
} -returnCodes error -match glob -result "*positive time*"

test noise-17 "a missing window file fails" -body {
    noise::read_window [file join $cases no_such_window.txt]
} -returnCodes error -match glob -result "*cannot read*"

# total 500 uV and preamplifier 300 uV leave 400 uV for the latch; at half the DC gain in the
# window the latch part doubles to 800 uV, and the sum is sqrt(300^2 + 800^2) = 854.4 uV
test noise-18 "the latch part is referred through the window gain" -body {
    set result [noise::refer 500e-6 300e-6 2.0 1.0]
    list [format %.1f [expr {[dict get $result rms] * 1e6}]] [format %.1f [expr {[dict get $result latch] * 1e6}]]
} -result {854.4 800.0}

test noise-19 "a window gain above the DC gain lowers the latch part" -body {
    set result [noise::refer 500e-6 300e-6 2.0 4.0]
    format %.1f [expr {[dict get $result rms] * 1e6}]
} -result 360.6

test noise-20 "equal gains give back the total" -body {
    set result [noise::refer 500e-6 300e-6 1.7 1.7]
    format %.1f [expr {[dict get $result rms] * 1e6}]
} -result 500.0

test noise-21 "a preamplifier noise above the total fails" -body {
    noise::refer 300e-6 500e-6 2.0 1.0
} -returnCodes error -match glob -result "*above the total*"

test noise-22 "a window gain of zero fails" -body {
    noise::refer 500e-6 300e-6 2.0 0
} -returnCodes error -match glob -result "*window gain must be a positive number*"

test noise-23 "a window gain that is no number fails" -body {
    noise::refer 500e-6 300e-6 2.0 nan
} -returnCodes error -match glob -result "*window gain must be a positive number*"

# 390.6 uV at the comparator through an attenuation of 0.8 is 0.25 LSB of 1.953 mV
test noise-24 "noise at the converter's input divides by attenuation and LSB" -body {
    format %.4f [noise::at_input 390.625e-6 0.8 [expr {2.0 / 1024}]]
} -result 0.2500

test noise-25 "an attenuation above 1 fails" -body {
    noise::at_input 390e-6 1.2 [expr {2.0 / 1024}]
} -returnCodes error -match glob -result "*attenuation must be in*"

test noise-26 "the gain file is read" -body {
    noise::read_value [file join $cases noise_gain.txt] window_gain GAIN
} -result 1.5492

test noise-27 "a gain file under another name fails" -body {
    noise::read_value [file join $cases noise_gain.txt] attenuation RATIO
} -returnCodes error -match glob -result "*should read 'attenuation RATIO'*"

test noise-28 "a negative value in a figure file fails" -body {
    noise::read_value [file join $cases noise_gain_negative.txt] window_gain GAIN
} -returnCodes error -match glob -result "*must be positive*"

cleanupTests
