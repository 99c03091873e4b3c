# Routed controller at one corner: slacks, clock-to-output delays and the ungated registers

set corner $::env(LIGARO_CORNER)
set results $::env(LIGARO_RESULTS)
set out $::env(LIGARO_OUT)
set flow_dir [file dirname [file normalize [info script]]]
set platform [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]/platforms/ihp-sg13g2

# Liberty and RC of each corner. The flow has one set of extraction rules, so the slow and fast
# corners scale it by the 11 % that the kit gives between its nominal and extreme wiring.
set corners {
    slow    {sg13g2_stdcell_slow_1p08V_125C.lib 1.11}
    typical {sg13g2_stdcell_typ_1p20V_25C.lib 1.0}
    fast    {sg13g2_stdcell_fast_1p32V_m40C.lib 0.89}
}
if {![dict exists $corners $corner]} {
    error "unknown corner $corner, expected one of [dict keys $corners]"
}
lassign [dict get $corners $corner] liberty rc_factor

read_db $results/6_final.odb
read_liberty $platform/lib/$liberty

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

set ::clock_tree_built 1
read_sdc $flow_dir/ligaro_ctrl.sdc
set_propagated_clock [all_clocks]

# Delay from the clock edge at the clk port to each port of a group, and to the input of the
# port's buffer, worst over edges and transitions. Returns {port_ns buffer_input_ns}.
proc output_delay {ports} {
    set clock [sta::find_clock clk]
    set worst_port -1e9
    set worst_inner -1e9
    set ends [find_timing_paths -to $ports -path_delay max -group_path_count 1000 -endpoint_path_count 8]
    if {![llength $ends]} {
        return {}
    }
    foreach end $ends {
        if {![regexp { clk ([v^]) clk_src } [[$end path] tag] -> mark]} {
            error "no launching edge of clk in the path to [get_full_name [$end pin]]"
        }
        set edge [sta::time_sta_ui [$clock time [expr {$mark eq "^" ? "rise" : "fall"}]]]
        set points [get_property $end points]
        set port_time [expr {[get_property [lindex $points end] arrival] - $edge}]
        set inner_time $port_time
        if {[llength $points] >= 3} {
            set driver [get_property [lindex $points end-1] pin]
            set cell [[$driver instance] liberty_cell]
            if {$cell ne "NULL" && [$cell is_buffer]} {
                set inner_time [expr {[get_property [lindex $points end-2] arrival] - $edge}]
            }
        }
        set worst_port [expr {max($worst_port, $port_time)}]
        set worst_inner [expr {max($worst_inner, $inner_time)}]
    }
    return [list $worst_port $worst_inner]
}

# A register is clocked every cycle when its clock pin reaches the clk port through buffers and
# inverters only.
proc clocked_every_cycle {} {
    set count 0
    foreach register [all_registers -edge_triggered] {
        set pin [lindex [get_pins -of_objects $register -filter "is_clock"] 0]
        while {1} {
            set net [get_nets -of_objects $pin]
            if {[llength [get_ports -quiet -of_objects $net]]} {
                incr count
                break
            }
            set driver [lindex [get_pins -of_objects $net -filter "direction == output"] 0]
            if {$driver eq ""} {
                error "clock pin of [get_full_name $register] is not driven"
            }
            set cell [[$driver instance] liberty_cell]
            if {!([$cell is_buffer] || [$cell is_inverter])} {
                break
            }
            set pin [lindex [get_pins -of_objects [$driver instance] -filter "direction == input"] 0]
        }
    }
    return $count
}

set groups {
    sample    {sample}
    cal_reset {cal_reset}
    comp_en   {comp_en}
    dac       {dac_p[*] dac_n[*]}
    code      {data[*] valid cal_done}
}

set report [open $out/$corner.rpt w]
puts $report "corner $corner"
puts $report "liberty $liberty"
puts $report "rc_factor $rc_factor"
puts $report [format "setup_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $report [format "hold_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts $report "registers [llength [all_registers -edge_triggered]]"
puts $report "clocked_every_cycle [clocked_every_cycle]"
dict for {group patterns} $groups {
    set delays [output_delay [get_ports $patterns]]
    if {![llength $delays]} {
        # a port that the RTL ties off has no path
        puts $report "delay_ns $group none none"
    } else {
        puts $report [format "delay_ns %s %.4f %.4f" $group {*}$delays]
    }
}
puts $report "end"
close $report

report_checks -path_delay max -format full_clock_expanded -group_path_count 5
report_checks -path_delay min -format full_clock_expanded -group_path_count 5
