# Output codes of a model run, one a line

namespace eval model_codes {
    variable bits 10
}

proc model_codes::read {path} {
    variable bits
    if {[catch {open $path r} channel]} {
        error "model_codes: cannot read $path"
    }
    set text [::read $channel]
    close $channel

    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is integer -strict $line] || $line < 0 || $line > $top} {
            error "model_codes: $path line $number: '$line' is not a code from 0 to $top"
        }
        lappend codes [expr {int($line)}]
    }
    if {[llength $codes] == 0} {
        error "model_codes: $path holds no code"
    }
    return $codes
}
