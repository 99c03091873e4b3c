package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure calibration.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Both sides alike unless side N's LSB segment is scaled apart or some of its weights are given
proc nominal_parameters {{segment_scale 1.0} {segment_scale_n ""} {side_n {}}} {
    if {$segment_scale_n eq ""} {
        set segment_scale_n $segment_scale
    }
    set parameters [dict create attenuation 0.75 offset_uv 1000]
    foreach k {2 3 4 5 6 7 8 9 10 11 12} weight {240 120 70 40 20 10 5 3 2 1 0.5} {
        dict set parameters wp$k [expr {$k >= 8 ? $weight * $segment_scale : $weight}]
        dict set parameters wn$k [expr {$k >= 8 ? $weight * $segment_scale_n : $weight}]
    }
    dict for {k weight} $side_n {
        dict set parameters wn$k $weight
    }
    return $parameters
}

proc swapped {parameters} {
    foreach k {2 3 4 5 6 7 8 9 10 11 12} {
        set p [dict get $parameters wp$k]
        dict set parameters wp$k [dict get $parameters wn$k]
        dict set parameters wn$k $p
    }
    return $parameters
}

proc parameter_text {sets} {
    set lines {"attenuation 0.75" "offset_uv 0"}
    foreach set $sets {
        foreach k {2 3 4 5 6 7 8 9 10 11 12} weight {240 120 70 40 20 10 5 3 2 1 0.5} {
            lappend lines "$set$k $weight"
        }
    }
    return [join $lines "\n"]
}

test calibration-1 "every nominal residue is 1.5 LSB, C6 and C7 kept at ground for C2" -body {
    lassign [calibration::expected_residues [nominal_parameters]] residues offset
    list [dict get $residues 7] [dict get $residues 2] [dict get $residues 4]
} -result {1.5 1.5 1.5}

test calibration-2 "the offset is referred through the attenuation to the LSB segment's steps" -body {
    lassign [calibration::expected_residues [nominal_parameters]] residues offset
    near $offset [expr {1000.0 / (0.75 * 1953.125)}] 1e-9
} -result 1

test calibration-3 "a light LSB segment counts the residue in its own steps" -body {
    lassign [calibration::expected_residues [nominal_parameters 0.95]] residues offset
    list [near [dict get $residues 7] [expr {(10.925 - 10.0) / 0.95}] 1e-9] \
        [near [dict get $residues 2] [expr {(230.0 + 10.925 - 240.0) / 0.95}] 1e-9]
} -result {1 1}

test calibration-4 "a parameter file without the attenuation is refused" -body {
    calibration::afe_parameters "w2 240\nw3 120\nw4 70\nw5 40\nw6 20\nw7 10\nw8 5\nw9 3\nw10 2\nw11 1\nw12 0.5\noffset_uv 0"
} -returnCodes error -match glob -result "*no attenuation"

test calibration-5 "a garbled parameter line is refused" -body {
    calibration::afe_parameters "w2 240 extra"
} -returnCodes error -match glob -result "*garbled parameter line*"

test calibration-6 "a heavier C7 on one side moves the mean residues of C7 and C6 by half its excess" -body {
    set parameters [nominal_parameters 1.0 1.0 {7 10.5}]
    lassign [calibration::expected_residues $parameters] residues
    lassign [calibration::expected_residues [swapped $parameters]] residues_swapped
    list [near [dict get $residues 7] 1.25 1e-9] [near [dict get $residues_swapped 7] 1.25 1e-9] \
        [near [dict get $residues 6] 1.75 1e-9]
} -result {1 1 1}

test calibration-7 "with a light LSB segment on side N the residues count in the mean segment's steps" -body {
    set parameters [nominal_parameters 1.0 0.9]
    lassign [calibration::expected_residues $parameters] residues
    lassign [calibration::expected_residues [swapped $parameters]] residues_swapped
    set expected [expr {((11.5 - 10.0) + (10.35 - 10.0)) / 2.0 / 0.95}]
    list [near [dict get $residues 7] $expected 1e-9] [near [dict get $residues_swapped 7] $expected 1e-9]
} -result {1 1}

test calibration-8 "a common weight set is read as both sides' own" -body {
    set parameters [calibration::afe_parameters [parameter_text w]]
    list [dict get $parameters wp7] [dict get $parameters wn7] [dict exists $parameters w7]
} -result {10 10 0}

test calibration-9 "a parameter file with both sides' own weights keeps them apart" -body {
    set parameters [calibration::afe_parameters "[parameter_text {wp wn}]\nwn7 10.5"]
    list [dict get $parameters wp7] [dict get $parameters wn7]
} -result {10 10.5}

test calibration-10 "a parameter file with side P's weights alone is refused" -body {
    calibration::afe_parameters [parameter_text wp]
} -returnCodes error -match glob -result "*must give all of w2..w12, or all of wp2..wp12 and wn2..wn12*"

test calibration-11 "a parameter file that mixes the common set with the sides' is refused" -body {
    calibration::afe_parameters [parameter_text {w wp wn}]
} -returnCodes error -match glob -result "*must give all of w2..w12, or all of wp2..wp12 and wn2..wn12*"

cleanupTests
