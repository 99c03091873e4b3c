package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure calibration.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc nominal_parameters {{segment_scale 1.0}} {
    set parameters [dict create attenuation 0.75 offset_uv 1000]
    foreach k {2 3 4 5 6 7 8 9 10 11 12} weight {240 120 70 40 20 10 5 3 2 1 0.5} {
        dict set parameters w$k [expr {$k >= 8 ? $weight * $segment_scale : $weight}]
    }
    return $parameters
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

cleanupTests
