# Post script of calibration_whole: the controller's weights and residues on transistors against
# the model's run at the same corner

set here [file dirname [file normalize [info script]]]
source [file join $here calibration.tcl]

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "calibration_compare: $name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set model_run build/crossings/calibration_model_$corner
    set run [calibration::figures [calibration::read_text [file join $::env(SIGNOFF_DIR) run.log]]]
    set transistor [calibration::transistor_weights $run]
    set model_folder [file join $model_run spec model $corner]
    set model [calibration::model_weights [calibration::read_text [file join $model_folder model.log]]]
    set parameters [calibration::afe_parameters [calibration::read_text [file join $model_folder afe.txt]]]
    lassign [calibration::expected_residues $parameters] expected offset
    set sides {}
    foreach m $calibration::measured {
        foreach side {p n} {
            if {![dict exists $run residue_c${m}_${side}_lsb]} {
                error "calibration_compare: the transistor run printed no residue_c${m}_${side}_lsb"
            }
            dict set sides $m $side [dict get $run residue_c${m}_${side}_lsb]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

# Weights
lassign [calibration::largest_difference $transistor $model] largest worst
foreach k $calibration::capacitors {
    puts [format "model_stored_w%d = %.4f" $k [dict get $model $k]]
}
foreach k $calibration::capacitors {
    puts [format "weight_difference_w%d_lsb = %.4f" $k [expr {[dict get $transistor $k] - [dict get $model $k]}]]
}
puts [format "weight_difference_max_lsb = %.4f" $largest]
puts "weight_difference_capacitor = $worst"

# Residues by side next to the model's expectation
puts [format "model_offset_lsb = %.4f" $offset]
foreach m $calibration::measured {
    set p [dict get $sides $m p]
    set n [dict get $sides $m n]
    puts [format "model_residue_c%d_lsb = %.4f" $m [dict get $expected $m]]
    puts [format "residue_mean_c%d_lsb = %.4f" $m [expr {($p + $n) / 2.0}]]
    puts [format "residue_half_difference_c%d_lsb = %.4f" $m [expr {($p - $n) / 2.0}]]
}
