# Block simulations at one corner and seed, and the model's parameter file made from them
#
#   tclsh model/blocks.tcl OUTFILE
#
# Run from a command bench: the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in
# folders under $SIGNOFF_DIR, one ngspice at a time. A block that fails or leaves out a figure
# stops the script with exit status 1.

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval blocks {
    variable lsb_v [expr {2.0 / 1024}]
    variable boltzmann 1.380649e-23
    variable nominal {240 120 70 40 20 10 5 3 2 1 0.5}
}

proc blocks::fail {message} {
    error "blocks: $message"
}

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this from a command bench"
    }
    return $::env($name)
}

# ngspice reads the kit's compiled device models from the run folder's .spiceinit
proc blocks::spiceinit {folder} {
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# The header with the kit's mismatch libraries swapped for their plain ones
proc blocks::without_mismatch {header} {
    regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $header {\1} plain
    return $plain
}

proc blocks::nominal_header {} {
    set path [file join [environment SIGNOFF_DIR] blocks header_nominal.spice]
    file mkdir [file dirname $path]
    set channel [open [environment SIGNOFF_HEADER] r]
    set header [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [without_mismatch $header]
    close $channel
    return $path
}

# A bench deck below the header and the netlist, its title line dropped and $ROOT filled in
proc blocks::deck {name body folder {header ""}} {
    if {$header eq ""} {
        set header [environment SIGNOFF_HEADER]
    }
    file mkdir $folder
    spiceinit $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $name at corner [environment SIGNOFF_CORNER], for the model"
    puts $channel ".include $header"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel [inline $body]
    close $channel
}

# $ROOT filled in, and each .include under $ROOT replaced by its file, because ngspice would not
# fill $ROOT into the paths of nested includes
proc blocks::inline {body {depth 0}} {
    if {$depth > 8} {
        fail "includes nested deeper than 8"
    }
    set lines {}
    foreach line [split $body "\n"] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set path [file join $::root $relative]
            if {[catch {open $path r} channel]} {
                fail "cannot read $path"
            }
            set text [read $channel]
            close $channel
            lappend lines "* from $relative" [inline $text [expr {$depth + 1}]]
        } else {
            lappend lines [string map [list {$ROOT} $::root] $line]
        }
    }
    return [join $lines "\n"]
}

proc blocks::bench_body {name} {
    set path [file join $::root benches $name.sp]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set newline [string first "\n" $text]
    return [string range $text [expr {$newline + 1}] end]
}

# Every "name = number" line of a log
proc blocks::figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc blocks::run_ngspice {name folder} {
    set started [clock milliseconds]
    set status [catch {exec ngspice -b run.sp < /dev/null > run.log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        fail "$name: ngspice failed ($message), see [file join $folder run.log]"
    }
    foreach line [split $log "\n"] {
        if {[regexp {^\s*Error} $line]} {
            fail "$name: '$line' in [file join $folder run.log]"
        }
    }
    puts [format "blocks: %s took %.1f s" $name $seconds]
    return $log
}

# Runs one block's deck in its own folder and returns the figures asked for
proc blocks::simulate {name wanted {post ""} {header ""}} {
    set folder [file join [environment SIGNOFF_DIR] blocks $name]
    deck $name [bench_body $name] $folder $header
    set here [pwd]
    cd $folder
    set log [run_ngspice $name $folder]
    if {$post ne ""} {
        set saved $::env(SIGNOFF_DIR)
        set ::env(SIGNOFF_DIR) $folder
        set status [catch {exec tclsh [file join $::root $post] 2>@1} output]
        set ::env(SIGNOFF_DIR) $saved
        if {$status} {
            cd $here
            fail "$name: $post failed: $output"
        }
        append log "\n$output"
    }
    cd $here
    set figures [figures $log]
    set result {}
    foreach figure $wanted {
        if {![dict exists $figures $figure]} {
            fail "$name printed no $figure"
        }
        dict set result $figure [dict get $figures $figure]
    }
    return $result
}

# Unit capacitor at the corner, and the controller's output delay that the co-simulation uses there
proc blocks::unit_and_delay {} {
    set path [file join $::root build flow ctrl_delay.spice]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path; run make flow"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param ctrl_delay = .*$} $text delay_line]} {
        fail "no .param ctrl_delay line in $path"
    }
    set body "$delay_line
.csparam ctrl_delay_cs = {ctrl_delay}
vunit unit 0 dc 0 ac 1
XCunit unit 0 cap_cmim w=2.5u l=2.5u
.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let c_unit_ff = abs(imag(i(vunit)))/(2*pi*1e6)*1e15
let ctrl_delay_ns = ctrl_delay_cs*1e9
print c_unit_ff ctrl_delay_ns
.endc
.end"
    set folder [file join [environment SIGNOFF_DIR] blocks unit]
    deck unit $body $folder
    set here [pwd]
    cd $folder
    set log [run_ngspice unit $folder]
    cd $here
    set figures [figures $log]
    foreach figure {c_unit_ff ctrl_delay_ns} {
        if {![dict exists $figures $figure]} {
            fail "unit printed no $figure"
        }
    }
    return $figures
}

# One side's weights on the input's scale: its LSB segment back on its MSB segment's scale, then
# the eleven scaled to add up to 512. Returns the eleven and their sum before the scaling.
proc blocks::side_weights {weights prefix gain_name} {
    set gain [dict get $weights $gain_name]
    set raw {}
    foreach k {2 3 4 5 6 7 8 9 10 11 12} {
        set value [dict get $weights ${prefix}${k}_lsb]
        lappend raw [expr {$k >= 8 ? $value * $gain : $value}]
    }
    set sum [tcl::mathop::+ {*}$raw]
    set scaled {}
    foreach value $raw {
        lappend scaled [expr {512.0 * $value / $sum}]
    }
    return [list $scaled $sum]
}

# Parameter file of ligaro_afe from the block figures
proc blocks::parameters {weights offset noise step hold unit temperature} {
    variable lsb_v
    variable boltzmann

    # each side on the input's scale on its own
    lassign [side_weights $weights w lsb_segment_gain] side_p sum_p
    lassign [side_weights $weights wn lsb_segment_gain_n] side_n sum_n
    set lines {}
    foreach side {p n} values [list $side_p $side_n] {
        foreach k {2 3 4 5 6 7 8 9 10 11 12} value $values {
            lappend lines [format "w%s%d %.5f" $side $k $value]
        }
    }

    # comparator_noise steps C2 of both sides and reads the step as 2 x 240 LSB, so the mean of
    # the two sides' W2 stands for its 240
    set w2 [expr {([lindex $side_p 0] + [lindex $side_n 0]) / 2.0}]
    set attenuation [expr {[dict get $noise attenuation] * 240.0 / $w2}]
    lappend lines [format "attenuation %.5f" $attenuation]

    set offset_mv [dict get $offset offset_mv]
    if {abs($offset_mv) >= 20.0} {
        fail "comparator_offset gave $offset_mv mV, outside its search"
    }
    lappend lines [format "offset_uv %.1f" [expr {$offset_mv * 1e3}]]
    lappend lines [format "noise_uv %.2f" [dict get $noise input_noise_uv]]

    # switch instant: the exponential's midpoint less tau ln 2, after the controller's delay
    set tau [dict get $step tau_max_ps]
    set launch 0.0
    foreach capacitor {c2 c8} {
        set start [expr {[dict get $step delay_${capacitor}_ps] - [dict get $step tau_${capacitor}_ps] * log(2.0)}]
        set launch [expr {max($launch, [dict get $unit ctrl_delay_ns] + $start * 1e-3)}]
    }
    # the decision and the DAC move must both fall inside their half of the 6.25 ns cycle
    set decision [dict get $hold decision_ns]
    if {$launch <= 0.0 || $launch >= 3.125} {
        fail [format "the DAC would switch %.3f ns after the falling edge, outside the low phase" $launch]
    }
    if {$decision <= 0.0 || $decision >= 3.125 || [dict get $hold hold_errors] != 0} {
        fail "comparator_hold gave a decision time of $decision ns with [dict get $hold hold_errors] hold errors"
    }
    lappend lines [format "tau_dac_ps %.2f" $tau]
    lappend lines [format "launch_ns %.4f" $launch]
    lappend lines [format "decision_ns %.4f" $decision]

    # kT/C on each top plate, whose capacitance is the switched units' over the attenuation, with
    # the units the mean of the two sides
    set sum [expr {($sum_p + $sum_n) / 2.0}]
    set top_f [expr {[dict get $unit c_unit_ff] * 1e-15 * $sum / 10.0 / $attenuation}]
    set kelvin [expr {$temperature + 273.15}]
    lappend lines [format "kt_c_uv %.2f" [expr {sqrt(2.0 * $boltzmann * $kelvin / $top_f) * 1e6}]]
    lappend lines "dead_ns 0"
    return [dict create lines $lines top_ff [expr {$top_f * 1e15}]]
}

proc blocks::main {outfile} {
    set temperature [environment SIGNOFF_TEMP]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]

    set wanted {lsb_segment_gain lsb_segment_gain_n}
    foreach k {2 3 4 5 6 7 8 9 10 11 12} {
        lappend wanted w${k}_lsb wn${k}_lsb
    }
    set weights [simulate dac_weights $wanted]
    set offset [simulate comparator_offset {offset_mv}]
    set noise [simulate comparator_noise {input_noise_uv attenuation} measure/noise_post.tcl]
    # Timing comes from the corner without mismatch: comparator_hold's half-LSB input cannot flip
    # a comparator with a few mV of offset, and dac_step found no operating point under some seeds.
    set nominal [nominal_header]
    set step [simulate dac_step {tau_max_ps tau_c2_ps tau_c8_ps delay_c2_ps delay_c8_ps} "" $nominal]
    set hold [simulate comparator_hold {decision_ns hold_errors} "" $nominal]
    set unit [unit_and_delay]

    set result [parameters $weights $offset $noise $step $hold $unit $temperature]
    set channel [open $outfile w]
    puts $channel "# ligaro_afe parameters at corner [environment SIGNOFF_CORNER], seed $seed, written by model/blocks.tcl"
    puts $channel [format "# from dac_weights, comparator_offset, comparator_noise, and without mismatch dac_step and comparator_hold; top plate %.1f fF" \
        [dict get $result top_ff]]
    puts $channel [join [dict get $result lines] "\n"]
    close $channel
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model/blocks.tcl OUTFILE"
        exit 2
    }
    if {[catch {blocks::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
    puts "blocks: wrote [lindex $argv 0]"
}
