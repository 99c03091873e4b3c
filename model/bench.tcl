# The model bench: block simulations at the corner and seed, then calibration, the tone and the ramp
# in the Verilator model, with the figures printed as "name = value". Any failure exits with 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure model_codes.tcl]
source [file join $root measure enob.tcl]
source [file join $root measure dnl.tcl]
source [file join $root measure calibration.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run this from the model bench"
}
set folder $env(SIGNOFF_DIR)
set binary [file join $root build model ligaro_model]
if {![file executable $binary]} {
    fail "$binary is missing; run make model"
}
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}

# Block figures
set parameters [file join $folder afe.txt]
if {[catch {exec tclsh [file join $root model blocks.tcl] $parameters >@stdout 2>@stderr}]} {
    fail "the block simulations failed"
}

# Calibration, tone and ramp in one run
set tone [file join $folder tone.txt]
set ramp [file join $folder ramp.txt]
set started [clock milliseconds]
if {[catch {exec $binary +afe=$parameters +afe_seed=$seed +levels=-99.9,99.9 +tone=$tone +ramp=$ramp 2>@1} log]} {
    fail "the model stopped: $log"
}
set model_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set channel [open [file join $folder model.log] w]
puts $channel $log
close $channel

set calibrated 0
set stored {}
foreach line [split $log "\n"] {
    if {[regexp {^cal_cycles (\d+)$} $line -> cycles]} {
        set calibrated 1
        puts "cal_cycles = $cycles"
    }
    if {[regexp {^stored_w(\d+) (\S+)$} $line -> k value]} {
        dict set stored $k $value
    }
    if {[regexp {^code (-?)99\.900 (\d+)$} $line -> sign code]} {
        puts "code_[expr {$sign eq "-" ? "minus" : "plus"}]_999 = $code"
    }
}

# Figures
if {[catch {
    set tone_figures [enob::figures [model_codes::read $tone]]
    set ramp_figures [dnl::figures [model_codes::read $ramp]]
    set transitions [dnl::transitions [dict get $ramp_figures dnl]]
} message]} {
    fail $message
}
puts [format "enob_bits = %.4f" [dict get $tone_figures enob_bits]]
puts [format "sinad_db = %.3f" [dict get $tone_figures sinad_db]]
puts [format "dnl_lsb = %.4f" [dict get $ramp_figures dnl_lsb]]
puts "missing_codes = [dict get $ramp_figures missing_codes]"
dict for {capacitor value} $transitions {
    puts [format "dnl_%s_lsb = %.4f" $capacitor $value]
}

# Stored minus true weights. Calibration stores the mean of the two sides, so the true weight is
# the mean of both sides' own, scaled to the stored sum of 511.5 LSB because a common gain moves no
# code boundary.
if {[catch {calibration::afe_parameters [calibration::read_text $parameters]} true]} {
    fail $true
}
set sum 0.0
foreach k {2 3 4 5 6 7 8 9 10 11 12} {
    set sum [expr {$sum + ([dict get $true wp$k] + [dict get $true wn$k]) / 2.0}]
}
foreach k {2 3 4 5 6 7} {
    if {![dict exists $stored $k]} {
        fail "the model printed no stored weight of C$k"
    }
    set mean [expr {([dict get $true wp$k] + [dict get $true wn$k]) / 2.0}]
    puts [format "weight_error_c%d_lsb = %.4f" $k [expr {[dict get $stored $k] - $mean * 511.5 / $sum}]]
}
puts [format "model_seconds = %.1f" $model_seconds]

if {!$calibrated} {
    fail "cal_done never rose, so the figures above are with the nominal weights"
}
