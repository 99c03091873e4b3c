# Figures of the sampler bench from the held top-plate samples that the deck wrote

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here sfdr.tcl]

namespace eval sampler {}

# The deck writes one row per held sample: the differential top-plate voltage and the input's peak
# differential amplitude (constant). The input gain is the held fundamental over the input's amplitude.
proc sampler::figures {path} {
    set data [wrdata::read $path]
    set held [wrdata::column $data held]
    set input_peak [lindex [wrdata::column $data input_peak_v] 0]
    if {$input_peak <= 0} {
        error "sampler: $path gives no positive input amplitude"
    }

    return [dict create \
        sfdr_db [sfdr::sfdr_db $held] \
        input_gain [expr {[sfdr::fundamental_amplitude $held] / $input_peak}]]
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
