# Figures of the sampler bench from the held top-plate samples that the deck wrote

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here sfdr.tcl]

namespace eval sampler {}

# The deck writes one row per held sample: the differential top-plate voltage, the capacitance that the
# bottom plates switch onto one top plate and the input's peak differential amplitude (both constant).
proc sampler::figures {path} {
    set data [wrdata::read $path]
    set held [wrdata::column $data held]
    set switched [lindex [wrdata::column $data switched_f] 0]
    set input_peak [lindex [wrdata::column $data input_peak_v] 0]
    if {$input_peak <= 0 || $switched <= 0} {
        error "sampler: $path gives no positive input amplitude or switched capacitance"
    }

    set attenuation [expr {[sfdr::fundamental_amplitude $held] / $input_peak}]
    return [dict create \
        sfdr_db [sfdr::sfdr_db $held] \
        attenuation $attenuation \
        top_plate_ff [expr {$switched / $attenuation * 1e15}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "sampler_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {sampler::figures [file join $::env(SIGNOFF_DIR) sampler_held.txt]} figures]} {
        puts stderr "sampler_post: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
