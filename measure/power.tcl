# Power figures: the analog macro from the power deck's log, the controller from OpenSTA

namespace eval power {}

proc power::read_text {path} {
    if {![file isfile $path]} {
        error "power: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc power::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "power: $what is '$value', not a number"
    }
    return $value
}

# The one value printed as "name = value" in an ngspice log
proc power::logged {text name} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "power: expected one line '$name = value' in the deck's log, found [expr {[llength $found] / 2}]"
    }
    return [number [lindex $found 1] $name]
}

# Controller power in W from OpenSTA's output: {total internal switching leakage}, and the
# share of registers that took their activity from the VCD.
proc power::controller {text} {
    set lines [regexp -all -inline -line {^controller_power_w .*$} $text]
    if {[llength $lines] != 1} {
        error "power: expected one controller_power_w line from OpenSTA, found [llength $lines]"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] != 8 || [lindex $words 2] ne "internal" || [lindex $words 4] ne "switching" || [lindex $words 6] ne "leakage"} {
        error "power: cannot read '[lindex $lines 0]'"
    }
    set values {}
    foreach index {1 3 5 7} {
        set value [number [lindex $words $index] "controller power"]
        if {$value < 0} {
            error "power: negative controller power in '[lindex $lines 0]'"
        }
        lappend values $value
    }
    lassign $values total internal switching leakage
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
        error "power: the controller's parts do not add up to its total in '[lindex $lines 0]'"
    }
    if {![regexp -line {^registers_from_vcd (\d+)$} $text -> matched] || ![regexp -line {^registers_not_in_vcd (\d+)} $text -> missed]} {
        error "power: OpenSTA did not say how many registers took their activity from the VCD"
    }
    if {$matched == 0} {
        error "power: no register took its activity from the VCD"
    }
    return [list $values $matched $missed]
}
