# Routed controller power in OpenSTA at the typical corner, with the logic bench's activity

set results $::env(LIGARO_RESULTS)
set flow_dir [file dirname [file normalize [info script]]]
set platform [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]/platforms/ihp-sg13g2
source [file join $flow_dir .. measure vcd.tcl]

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $results/6_final.v
link_design ligaro_ctrl
set ::clock_tree_built 1
read_sdc $flow_dir/ligaro_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $::env(LIGARO_SPEF)

# Ports and the nets that kept their RTL names, such as the gated clocks
read_vcd -scope ctrl_tb/dut $::env(LIGARO_VCD)

# Synthesis renames the registers' output nets but keeps the register in the instance name
# (cycle[3]$_DFF_PN1_), so the VCD's register bits are put on the Q pins by hand.
set activity [vcd::activity $::env(LIGARO_VCD) ctrl_tb.dut]

# Synthesis flattens an unpacked array such as msb_weight [6] of 14 bits into one vector with
# word 0 at the top, as SystemVerilog packs it (the write enable of msb_weight[83:70] decodes a
# weight_select of 0 in 1_1_yosys_canonicalize.rtlil), so the VCD's bit msb_weight[w][b] is
# the register msb_weight[(words - 1 - w) * width + b]. The testbench dumps every word by name.
set shape {}
dict for {signal values} [dict get $activity signals] {
    if {[regexp {^(.+)\[(\d+)\]\[(\d+)\]$} $signal -> array word bit]} {
        lassign [expr {[dict exists $shape $array] ? [dict get $shape $array] : {0 0}}] words width
        dict set shape $array [list [expr {max($words, $word + 1)}] [expr {max($width, $bit + 1)}]]
    }
}
dict for {signal values} [dict get $activity signals] {
    if {[regexp {^(.+)\[(\d+)\]\[(\d+)\]$} $signal -> array word bit]} {
        lassign [dict get $shape $array] words width
        set flat [expr {($words - 1 - $word) * $width + $bit}]
        if {[dict exists $activity signals "$array\[$flat\]"]} {
            error "power: the VCD has both $signal and $array\[$flat\]"
        }
        dict set activity signals "$array\[$flat\]" $values
    }
}
dict for {array size} $shape {
    puts "array_from_vcd $array words [lindex $size 0] width [lindex $size 1]"
}
set duration [dict get $activity duration_s]
set per_unit [sta::time_ui_sta 1.0]
set matched 0
set missed {}
foreach register [all_registers -edge_triggered] {
    set name [get_full_name $register]
    if {![regexp {^(.+)\$_[A-Z0-9_]+_$} $name -> signal] || ![dict exists $activity signals $signal]} {
        lappend missed $name
        continue
    }
    lassign [dict get $activity signals $signal] toggles high
    set density [expr {$toggles / $duration * $per_unit}]
    set duty [expr {$high / $duration}]
    set q [get_pins -quiet $name/Q]
    if {![llength $q]} {
        error "register $name has no Q pin"
    }
    set_power_activity -pins $q -density $density -duty $duty
    set q_n [get_pins -quiet $name/Q_N]
    if {[llength $q_n]} {
        set_power_activity -pins $q_n -density $density -duty [expr {1.0 - $duty}]
    }
    incr matched
}
puts "registers_from_vcd $matched"
puts "registers_not_in_vcd [llength $missed] $missed"
puts "vcd_window_ns [format %.3f [expr {$duration * 1e9}]]"

report_activity_annotation
report_power

lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "controller_power_w %.6e internal %.6e switching %.6e leakage %.6e" $total $internal $switching $leakage]
