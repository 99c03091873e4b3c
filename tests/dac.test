package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure dac_post.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc steps {name} {
    set data [wrdata::read [file join $::cases $name]]
    return [list [wrdata::column $data side] [wrdata::column $data bit] [wrdata::column $data step]]
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# Steps of 1 mV per LSB of the nominal weights
test dac-1 "nominal steps give the nominal weights and a 1 mV LSB" -body {
    lassign [dac::weights {*}[steps dac_steps_nominal.txt] 0] weights lsb
    list [rounded [dict values $weights]] [format %.6f $lsb]
} -result {{240.000 120.000 70.000 40.000 20.000 10.000 5.000 3.000 2.000 1.000 0.500} 0.001000}

test dac-2 "side p steps the other way and weighs the same" -body {
    lassign [dac::weights {*}[steps dac_steps_nominal.txt] 1] weights
    rounded [list [dict get $weights 2] [dict get $weights 12]]
} -result {240.000 0.500}

test dac-3 "the nominal LSB segment covers 2 LSB beyond C7" -body {
    lassign [dac::weights {*}[steps dac_steps_nominal.txt] 0] weights
    format %.3f [dac::lsb_redundancy $weights]
} -result 2.000

test dac-4 "a capacitor that moves the difference the wrong way fails" -body {
    dac::weights {*}[steps dac_steps_wrong_sign.txt] 0
} -returnCodes error -match glob -result {*C4 of side n*wrong way*}

test dac-5 "a capacitor without a step fails" -body {
    dac::weights {*}[steps dac_steps_missing_bit.txt] 1
} -returnCodes error -result {dac: no step for bit 9 of side p}

# Inputs of -0.9, -0.3, 0.3 and 0.9 V are -460.8, -153.6, 153.6 and 460.8 LSB. Residues of
# -0.3, 0.4, -0.4 and 0.3 LSB leave each pattern exactly at its nominal value.
set inputs {-0.9 -0.3 0.3 0.9}
set patterns {-460.5 -154.0 154.0 460.5}
set residues {-0.0003 0.0004 -0.0004 0.0003}

test dac-6 "held residues that match the patterns lie on the line" -body {
    format %.3f [dac::line_error $inputs $patterns $residues 1.0 {0.001 0.001 0.001 0.001}]
} -result 0.000

test dac-7 "a residue of the wrong sign is twice the quantization off" -body {
    format %.3f [dac::line_error $inputs $patterns [lmap residue $residues {expr {-$residue}}] 1.0 {0.001 0.001 0.001 0.001}]
} -result 0.900

# With the fit taking up 0.3 of a 3 LSB error at either inner point, 2.1 LSB remain.
test dac-8 "a pattern 3 LSB off at -30 %" -body {
    format %.2f [dac::line_error $inputs $patterns {-0.0003 0.0034 -0.0004 0.0003} 1.0 {0.001 0.001 0.001 0.001}]
} -result 2.10

test dac-9 "a pattern 3 LSB off at +30 %" -body {
    format %.2f [dac::line_error $inputs $patterns {-0.0003 0.0004 -0.0034 0.0003} 1.0 {0.001 0.001 0.001 0.001}]
} -result 2.10

# Against half the LSB every residue counts double, the quantization's included.
test dac-10 "a residue read against half the LSB" -body {
    format %.3f [dac::line_error $inputs $patterns {-0.0003 0.0034 -0.0004 0.0003} 1.0 {0.0005 0.0005 0.0005 0.0005}]
} -result 4.648

test dac-18 "a point without its LSB fails" -body {
    dac::line_error $inputs $patterns $residues 1.0 {0.001 0.001 0.001}
} -returnCodes error -match glob -result {*positive top-plate LSB*}

test dac-11 "wiring adds every capacitor of a net, the MIM units left out" -body {
    rounded [dict values [dac::wiring [file join $cases dac_run_n_heavy cells.spice] {top_p bridge_n}]]
} -result {12.000 6.500}

test dac-12 "a netlist without capacitors is no extraction" -body {
    dac::wiring [file join $cases dac_netlist_no_capacitors.spice] {top_p}
} -returnCodes error -match glob -result {*holds no capacitors*}

# C7 at 11 LSB on one side leaves that side's LSB segment about 1 LSB of redundancy.
test dac-13 "the worst redundancy is side n's when C7 is heavy there" -body {
    set figures [dac::figures [file join $cases dac_run_n_heavy]]
    rounded [list [dict get $figures lsb_redundancy_lsb] [dict get $figures lsb_redundancy_p_lsb] [dict get $figures line_error_lsb]]
} -result {0.998 2.000 0.000}

test dac-14 "the worst redundancy is side p's when C7 is heavy there" -body {
    set figures [dac::figures [file join $cases dac_run_p_heavy]]
    rounded [list [dict get $figures lsb_redundancy_lsb] [dict get $figures lsb_redundancy_n_lsb]]
} -result {0.998 2.000}

test dac-15 "codes and attenuation from the points" -body {
    set figures [dac::figures [file join $cases dac_run_n_heavy]]
    list [dict get $figures code_minus_90] [dict get $figures code_plus_90] [format %.4f [dict get $figures attenuation]]
} -result {51 972 0.7333}

test dac-16 "a nan in the held residues fails" -body {
    dac::figures [file join $cases dac_run_garbled]
} -returnCodes error -match glob -result {*not a number*}

test dac-17 "a run folder without its netlist fails" -body {
    dac::figures [file join $cases dac_run_no_netlist]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
