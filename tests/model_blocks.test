package require tcltest 2.5
namespace import ::tcltest::*
set argv0 none
source [file join [file dirname [file normalize [info script]]] .. model blocks.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Block figures as the decks print them at tt, nominal weights on both sides
proc block_figures {{gain 1.0} {offset_mv 1.5} {c8_delay_ps 276.74} {decision_ns 0.81}} {
    set weights [dict create lsb_segment_gain $gain lsb_segment_gain_n $gain]
    foreach k {2 3 4 5 6 7 8 9 10 11 12} weight {240 120 70 40 20 10 5 3 2 1 0.5} {
        dict set weights w${k}_lsb $weight
        dict set weights wn${k}_lsb $weight
    }
    return [list $weights [dict create offset_mv $offset_mv] \
        [dict create input_noise_uv 300.4 attenuation 0.76] \
        [dict create tau_max_ps 92.716 tau_c2_ps 92.716 tau_c8_ps 55.547 delay_c2_ps 367.62 delay_c8_ps $c8_delay_ps] \
        [dict create decision_ns $decision_ns hold_errors 0] [dict create c_unit_ff 10.0 ctrl_delay_ns 0.75] 27]
}

# Side N heavy: C2 241 and C3 119 LSB in its MSB segment, its LSB segment 1.1 times nominal. With
# swap, side P carries those figures and side N the nominal ones.
proc heavy_side_n {swap} {
    set figures [block_figures]
    set weights [lindex $figures 0]
    set heavy [list wn2_lsb 241 wn3_lsb 119 lsb_segment_gain_n 1.1]
    foreach {name value} $heavy {
        if {$swap} {
            regsub {^wn(\d+)} $name {w\1} name
            regsub {_n$} $name {} name
        }
        dict set weights $name $value
    }
    return [lreplace $figures 0 0 $weights]
}

proc parameter {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "no $name"
}

test blocks-1 "nominal weights go onto the input's scale, where the eleven add up to 512" -body {
    set lines [dict get [blocks::parameters {*}[block_figures]] lines]
    list [near [parameter $lines wp2] 240.2346 1e-4] [near [parameter $lines wn12] 0.50049 1e-5]
} -result {1 1}

test blocks-11 "a heavy side N goes onto the input's scale on its own, and mirrored when side P is the heavy one" -body {
    set result {}
    foreach swap {0 1} heavy {wn wp} light {wp wn} {
        set lines [dict get [blocks::parameters {*}[heavy_side_n $swap]] lines]
        lappend result [near [parameter $lines ${heavy}2] [expr {512.0 * 241 / 512.65}] 1e-4] \
            [near [parameter $lines ${heavy}8] [expr {512.0 * 5.5 / 512.65}] 1e-4] \
            [near [parameter $lines ${light}2] 240.2346 1e-4] [near [parameter $lines ${light}8] 5.00489 1e-4]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test blocks-12 "the attenuation is taken against the mean W2 of both sides, and kT/C against their mean sum" -body {
    set result [blocks::parameters {*}[heavy_side_n 0]]
    set w2 [expr {(512.0 * 241 / 512.65 + 512.0 * 240 / 511.5) / 2.0}]
    set top_ff [expr {10.0 * (512.65 + 511.5) / 2.0 / 10.0 / (0.76 * 240.0 / $w2)}]
    list [near [parameter [dict get $result lines] attenuation] [expr {0.76 * 240.0 / $w2}] 1e-5] \
        [near [dict get $result top_ff] $top_ff 0.01]
} -result {1 1}

test blocks-2 "the LSB segment is put back on the MSB scale with its gain" -body {
    set lines [dict get [blocks::parameters {*}[block_figures 0.9]] lines]
    list [near [parameter $lines wp8] 4.51455 1e-4] [near [parameter $lines wn7] 10.03233 1e-4]
} -result {1 1}

test blocks-3 "attenuation, offset and noise" -body {
    set lines [dict get [blocks::parameters {*}[block_figures]] lines]
    list [near [parameter $lines attenuation] 0.75926 1e-5] [parameter $lines offset_uv] [parameter $lines noise_uv]
} -result {1 1500.0 300.40}

test blocks-4 "kT/C of the top plate at 27 C" -body {
    set result [blocks::parameters {*}[block_figures]]
    list [near [parameter [dict get $result lines] kt_c_uv] 110.92 0.01] [near [dict get $result top_ff] 673.68 0.01]
} -result {1 1}

test blocks-5 "the later of the two switch instants sets launch_ns, in either order" -body {
    list [near [parameter [dict get [blocks::parameters {*}[block_figures]] lines] launch_ns] 1.0534 1e-4] \
         [near [parameter [dict get [blocks::parameters {*}[block_figures 1.0 1.5 400.0]] lines] launch_ns] 1.1115 1e-4]
} -result {1 1}

test blocks-6 "a failed offset search, printed as 99 mV, fails" -body {
    blocks::parameters {*}[block_figures 1.0 99]
} -returnCodes error -match glob -result "*comparator_offset gave 99 mV*"

test blocks-9 "a decision time past the high phase, as a failed measure prints it, fails" -body {
    blocks::parameters {*}[block_figures 1.0 1.5 276.74 999999980.58]
} -returnCodes error -match glob -result "*decision time of 999999980.58 ns*"

test blocks-10 "mismatch libraries give way to the plain ones, other lines stay" -body {
    blocks::without_mismatch ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=6"
} -result ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=6"

test blocks-7 "only number figures are read from a log" -body {
    set channel [open [file join $cases blocks_log.txt] r]
    set figures [blocks::figures [read $channel]]
    close $channel
    set figures
} -result {w2_lsb 240.1 tau_max_ps 92.7}

test blocks-8 "a missing environment variable fails" -body {
    unset -nocomplain ::env(SIGNOFF_HEADER)
    blocks::environment SIGNOFF_HEADER
} -returnCodes error -match glob -result "*SIGNOFF_HEADER is not set*"

cleanupTests
