# Calibration shots bench: C7 and C2 measured on transistors by the controller, then the block decks
# at the same corner and seed, whose weights, attenuation and offset give the model's residues.
# Prints "name = value" lines; any failure exits with 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
source [file join $root measure calibration.tcl]

proc fail {message} {
    puts stderr "calibration_shots: $message"
    exit 1
}

set folder [blocks::environment SIGNOFF_DIR]
foreach path {build/cosim/ctrl_shots.vvp build/cosim/ctrl_shots.spice} {
    if {![file exists [file join $root $path]]} {
        fail "$path is missing; run make probe"
    }
}

# Whole circuit with the probed controller
set transistors [file join $folder transistors]
if {[catch {
    blocks::deck calibration_shots [blocks::bench_body calibration_shots] $transistors
    set here [pwd]
    cd $transistors
    set log [blocks::run_ngspice calibration_shots $transistors]
    cd $here
} message]} {
    fail $message
}
set run [blocks::figures $log]
set sides {}
foreach m {7 2} {
    foreach side {p n} {
        foreach name [list shots_residue_c${m}_${side}_lsb shots_spread_c${m}_${side}_lsb shots_counted_c${m}_${side}] {
            if {![dict exists $run $name]} {
                fail "the transistor run printed no $name"
            }
            puts "$name = [dict get $run $name]"
        }
        if {[dict get $run shots_counted_c${m}_${side}] < 2} {
            fail "C$m on side $side was measured [dict get $run shots_counted_c${m}_${side}] times after the first shot, not 2"
        }
        dict set sides $m $side [dict get $run shots_residue_c${m}_${side}_lsb]
    }
}

# The model's parameters from the block decks
set parameters_file [file join $folder afe.txt]
if {[catch {exec tclsh [file join $root model blocks.tcl] $parameters_file >@stdout 2>@stderr}]} {
    fail "the block simulations failed"
}
if {[catch {
    set parameters [calibration::afe_parameters [calibration::read_text $parameters_file]]
    lassign [calibration::expected_residues $parameters] expected offset
} message]} {
    fail $message
}

# A shot without noise decides the residue to the LSB segment's 0.5 LSB grid, shifted by the two
# final decisions of 1/8 LSB each, so it reads up to 0.25 LSB from the true residue.
puts [format "model_offset_lsb = %.4f" $offset]
set largest -1.0
foreach m {7 2} {
    set p [dict get $sides $m p]
    set n [dict get $sides $m n]
    set mean [expr {($p + $n) / 2.0}]
    set difference [expr {abs($mean - [dict get $expected $m])}]
    set largest [expr {max($largest, $difference)}]
    puts [format "model_residue_c%d_lsb = %.4f" $m [dict get $expected $m]]
    puts [format "residue_mean_c%d_lsb = %.4f" $m $mean]
    puts [format "residue_half_difference_c%d_lsb = %.4f" $m [expr {($p - $n) / 2.0}]]
    puts [format "residue_difference_c%d_lsb = %.4f" $m $difference]
}
puts [format "residue_difference_max_lsb = %.4f" $largest]
