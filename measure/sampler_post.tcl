# Figures of the sampler bench from the samples that the deck wrote

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here sfdr.tcl]

namespace eval sampler {}

# The deck writes one row per sample: the differential top-plate voltage once the bottom plates sit
# at VREF (held), the differential bottom-plate voltage of C2 at the instant the top plates are let go
# (sampled), and the input's peak differential amplitude (constant). The converter resolves the sampled
# charge with its top plates back near their reset level, so sfdr_db is taken from the sampled column.
# The held column also carries the comparator's input capacitance, which changes as each top plate
# swings 0 to 0.89 V, and is printed apart as top_sfdr_db.
proc sampler::figures {path} {
    set data [wrdata::read $path]
    set held [wrdata::column $data held]
    set sampled [wrdata::column $data sampled]
    set input_peak [lindex [wrdata::column $data input_peak_v] 0]
    if {$input_peak <= 0} {
        error "sampler: $path gives no positive input amplitude"
    }

    return [dict create \
        sfdr_db [sfdr::sfdr_db $sampled] \
        sampled_gain [expr {[sfdr::fundamental_amplitude $sampled] / $input_peak}] \
        top_sfdr_db [sfdr::sfdr_db $held] \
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
