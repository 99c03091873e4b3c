# Input-referred comparator noise from the files the comparator_noise deck leaves in $SIGNOFF_DIR
set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here noise.tcl]

set folder $env(SIGNOFF_DIR)
set window [noise::read_window [file join $folder noise_window.txt]]
set window_gain [noise::read_value [file join $folder noise_gain.txt] window_gain GAIN]
set attenuation [noise::read_value [file join $folder noise_attenuation.txt] attenuation RATIO]
set latch [noise::input_referred [wrdata::read [file join $folder noise_latch.txt]] $window]
set preamp [noise::input_referred [wrdata::read [file join $folder noise_preamp.txt]] $window]
set dc_gain [dict get $preamp gain]
set total [noise::refer [dict get $latch rms] [dict get $preamp rms] $dc_gain $window_gain]

# one LSB at the converter's input, 2 VREF / 1024 with VREF = 1.0 V
set lsb [expr {2.0 / 1024}]

puts [format "input_noise_uv = %.2f" [expr {[dict get $total rms] * 1e6}]]
puts [format "input_noise_lsb = %.4f" [noise::at_input [dict get $total rms] $attenuation $lsb]]
puts [format "input_noise_dc_gain_uv = %.2f" [expr {[dict get $latch rms] * 1e6}]]
puts [format "preamp_noise_uv = %.2f" [expr {[dict get $preamp rms] * 1e6}]]
puts [format "latch_noise_uv = %.2f" [expr {[dict get $total latch] * 1e6}]]
puts [format "preamp_gain = %.4f" $dc_gain]
puts [format "window_gain = %.4f" $window_gain]
puts [format "attenuation = %.4f" $attenuation]
puts [format "noise_window_ps = %.1f" [expr {$window * 1e12}]]
