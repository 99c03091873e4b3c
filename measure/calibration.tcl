# Calibration on transistors against the model: stored weights and the residues of each shot

namespace eval calibration {
    variable capacitors {2 3 4 5 6 7 8 9 10 11 12}
    variable measured {7 6 5 4 3 2}
    variable lsb_segment {8 9 10 11 12}
    variable lsb_segment_nominal 11.5
}

proc calibration::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "calibration: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Figures printed as "name = value"; a repeated name keeps its last value
proc calibration::figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The transistor run's stored weights, W2 to W12 in LSB
proc calibration::transistor_weights {figures} {
    variable capacitors
    set weights {}
    foreach k $capacitors {
        if {![dict exists $figures stored_w$k]} {
            error "calibration: the transistor run printed no stored_w$k"
        }
        dict set weights $k [dict get $figures stored_w$k]
    }
    return $weights
}

# The model's stored weights from its log, lines "stored_wK value"
proc calibration::model_weights {text} {
    variable capacitors
    set weights {}
    foreach line [split $text "\n"] {
        if {[regexp {^stored_w(\d+) (\S+)$} $line -> k value] && [string is double -strict $value]} {
            dict set weights $k $value
        }
    }
    foreach k $capacitors {
        if {![dict exists $weights $k]} {
            error "calibration: the model log has no stored weight of C$k"
        }
    }
    return $weights
}

# Largest absolute difference over W2..W12, with the capacitor that has it
proc calibration::largest_difference {transistor model} {
    variable capacitors
    set largest -1.0
    set worst 0
    foreach k $capacitors {
        set difference [expr {abs([dict get $transistor $k] - [dict get $model $k])}]
        if {$difference > $largest} {
            set largest $difference
            set worst $k
        }
    }
    return [list $largest $worst]
}

# Parameter file of the model's macro, "name value" a line. The weights come as w2..w12 for both
# sides or as wp2..wp12 and wn2..wn12; either way they are returned as wpK and wnK.
proc calibration::afe_parameters {text} {
    variable capacitors
    set parameters {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "calibration: garbled parameter line '$line'"
        }
        dict set parameters {*}$line
    }
    foreach name {attenuation offset_uv} {
        if {![dict exists $parameters $name]} {
            error "calibration: the parameter file has no $name"
        }
    }

    # weight sets
    foreach set {w wp wn} {
        set given($set) 0
        foreach k $capacitors {
            incr given($set) [dict exists $parameters $set$k]
        }
    }
    if {$given(w) == 11 && $given(wp) == 0 && $given(wn) == 0} {
        foreach k $capacitors {
            dict set parameters wp$k [dict get $parameters w$k]
            dict set parameters wn$k [dict get $parameters w$k]
            dict unset parameters w$k
        }
    } elseif {$given(w) != 0 || $given(wp) != 11 || $given(wn) != 11} {
        error "calibration: the parameter file must give all of w2..w12,\
            or all of wp2..wp12 and wn2..wn12, and no other weight"
    }
    return $parameters
}

# Capacitors taken to VREF by each shot's flip. C6 and C7 stay at ground for C2 and C3, and C7 for C4.
proc calibration::flipped {m} {
    set flipped {}
    for {set k [expr {$m + 1}]} {$k <= 12} {incr k} {
        if {($m <= 3 && ($k == 6 || $k == 7)) || ($m == 4 && $k == 7)} {
            continue
        }
        lappend flipped $k
    }
    return $flipped
}

# Expected mean residue of each measured capacitor and the comparator offset, both counted in the
# controller's LSB-segment steps, because the search converts the residue with that segment.
# Each side's residue comes from its own weights, and both count in steps of the mean segment,
# because a shot's search switches LSB capacitors of both sides and the mirrored shot the others.
# The offset adds to one side's residue and is taken from the other's.
proc calibration::expected_residues {parameters} {
    variable measured
    variable lsb_segment
    variable lsb_segment_nominal
    set segment 0.0
    foreach k $lsb_segment {
        set segment [expr {$segment + ([dict get $parameters wp$k] + [dict get $parameters wn$k]) / 2.0}]
    }
    set gain [expr {$segment / $lsb_segment_nominal}]
    set residues {}
    foreach m $measured {
        set mean 0.0
        foreach side {wp wn} {
            set sum 0.0
            foreach k [flipped $m] {
                set sum [expr {$sum + [dict get $parameters $side$k]}]
            }
            set mean [expr {$mean + ($sum - [dict get $parameters $side$m]) / $gain / 2.0}]
        }
        dict set residues $m $mean
    }
    set lsb_uv [expr {2.0e6 / 1024.0}]
    set offset [expr {[dict get $parameters offset_uv] / ([dict get $parameters attenuation] * $lsb_uv) / $gain}]
    return [list $residues $offset]
}
