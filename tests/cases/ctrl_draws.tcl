# Writes the analog-model parameter files of the controller's calibration cases: tclsh ctrl_draws.tcl [FOLDER COUNT FIRST_SEED]
#
# With no arguments it writes ctrl_draw_1.txt to ctrl_draw_8.txt here and the three variants at
# the end, all committed with this script. Each draw has capacitor mismatch of 0.4 % per cap_cmim unit, an LSB segment 0 to
# 5 % light, the weights then scaled to add up to 511.5 LSB (bottom-plate sampling puts every
# switched capacitor in the full scale too), a comparator offset of up to 6 mV of either sign
# and comparator noise of 0.2 to 0.26 LSB at the input.

set folder [file dirname [file normalize [info script]]]
set count 8
set first_seed 1
if {$argc == 3} {
    lassign $argv folder count first_seed
} elseif {$argc != 0} {
    puts stderr "usage: tclsh ctrl_draws.tcl \[FOLDER COUNT FIRST_SEED\]"
    exit 1
}

set lsb_uv 1953.125
set nominal {240 120 70 40 20 10 5 3 2 1 0.5}
set units {24 12 7 4 2 1 10 6 4 2 1}

# Tcl's own rand() gives neighbouring seeds nearly proportional sequences, so we use xorshift64
proc seed {value} {
    set ::state [expr {(0x9E3779B97F4A7C15 ^ ($value * 0xBF58476D1CE4E5B9)) & 0xFFFFFFFFFFFFFFFF}]
    for {set i 0} {$i < 20} {incr i} {
        random
    }
}

proc random {} {
    set mask 0xFFFFFFFFFFFFFFFF
    set ::state [expr {$::state ^ (($::state << 13) & $mask)}]
    set ::state [expr {$::state ^ ($::state >> 7)}]
    set ::state [expr {$::state ^ (($::state << 17) & $mask)}]
    expr {(($::state >> 11) + 0.5) / 9007199254740992.0}
}

proc uniform {low high} {
    expr {$low + ($high - $low) * [random]}
}

proc gaussian {} {
    expr {sqrt(-2.0 * log([random])) * cos(6.283185307179586 * [random])}
}

for {set draw 0} {$draw < $count} {incr draw} {
    set seed [expr {$first_seed + $draw}]
    seed $seed

    # Weights: MSB units against LSB units, whose segment is lighter by the bridge-node wiring
    set light [uniform 0.0 0.05]
    set weights {}
    foreach weight $nominal unit $units index {2 3 4 5 6 7 8 9 10 11 12} {
        set drawn [expr {$weight * (1.0 + 0.004 / sqrt($unit) * [gaussian])}]
        if {$index >= 8} {
            set drawn [expr {$drawn * (1.0 - $light)}]
        }
        lappend weights $drawn
    }
    set total [tcl::mathop::+ {*}$weights]
    set weights [lmap weight $weights {expr {$weight * 511.5 / $total}}]

    # Comparator and timing
    set attenuation [uniform 0.68 0.79]
    # Offsets alternate in sign, and the first two sit at the ends of the range
    set offset_uv [expr {$draw < 2 ? 6000.0 : [uniform 0 6000]}]
    if {$draw % 2} {
        set offset_uv [expr {-$offset_uv}]
    }
    set noise_lsb [uniform 0.20 0.26]
    set noise_uv [expr {$noise_lsb * $attenuation * $lsb_uv}]
    set kt_c_uv [expr {0.08 * $attenuation * $lsb_uv}]
    set tau_dac_ps [uniform 60 250]
    set launch_ns [uniform 0.9 1.5]
    set decision_ns [uniform 0.5 1.6]

    set name [file join $folder ctrl_draw_[expr {$draw + 1}].txt]
    set file [open $name w]
    puts $file "# Written by ctrl_draws.tcl, seed $seed: LSB segment [format %.2f [expr {100 * $light}]] % light,\
        offset [format %.2f [expr {$offset_uv / $attenuation / $lsb_uv}]] LSB and noise [format %.3f $noise_lsb] LSB at the input"
    foreach weight $weights index {2 3 4 5 6 7 8 9 10 11 12} {
        puts $file [format "w%-11s %.6f" $index $weight]
    }
    foreach {parameter value} [list attenuation $attenuation offset_uv $offset_uv noise_uv $noise_uv \
            tau_dac_ps $tau_dac_ps launch_ns $launch_ns decision_ns $decision_ns kt_c_uv $kt_c_uv] {
        puts $file [format "%-12s %.6f" $parameter $value]
    }
    close $file
}

# Variants of draws 1 and 2: the comparator dead for 2 us, for the bias wait, and offsets of
# plus and minus 10.5 mV (three times the 3.5 mV sigma of comparator_offset at tt) at the lowest
# attenuation, 7.9 LSB at the input, for the calibration windows' margin
proc variant {folder draw name changes} {
    set file [open [file join $folder ctrl_draw_$draw.txt]]
    set lines [split [string trimright [read $file] "\n"] "\n"]
    close $file
    set file [open [file join $folder $name] w]
    puts $file "# Written by ctrl_draws.tcl: draw $draw with [dict keys $changes] changed"
    foreach line [lrange $lines 1 end] {
        set parameter [lindex $line 0]
        if {[dict exists $changes $parameter]} {
            set line [format "%-12s %.6f" $parameter [dict get $changes $parameter]]
            dict unset changes $parameter
        }
        puts $file $line
    }
    dict for {parameter value} $changes {
        puts $file [format "%-12s %.6f" $parameter $value]
    }
    close $file
}

if {$argc == 0} {
    variant $folder 1 ctrl_dead_comparator.txt {dead_ns 2000}
    foreach {draw name offset_uv} {1 ctrl_offset_plus.txt 10500 2 ctrl_offset_minus.txt -10500} {
        variant $folder $draw $name [list attenuation 0.68 offset_uv $offset_uv \
            noise_uv [expr {0.23 * 0.68 * $lsb_uv}] kt_c_uv [expr {0.08 * 0.68 * $lsb_uv}]]
    }
}
