# Input-referred comparator noise from the files the comparator_noise deck leaves in $SIGNOFF_DIR
set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here noise.tcl]

set folder $env(SIGNOFF_DIR)
set window [noise::read_window [file join $folder noise_window.txt]]
set latch [noise::input_referred [wrdata::read [file join $folder noise_latch.txt]] $window]
set preamp [noise::input_referred [wrdata::read [file join $folder noise_preamp.txt]] $window]

puts [format "input_noise_uv = %.2f" [expr {[dict get $latch rms] * 1e6}]]
puts [format "preamp_noise_uv = %.2f" [expr {[dict get $preamp rms] * 1e6}]]
puts [format "preamp_gain = %.4f" [dict get $preamp gain]]
puts [format "noise_window_ps = %.1f" [expr {$window * 1e12}]]
