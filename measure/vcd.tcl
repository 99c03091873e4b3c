# Switching activity of every bit in a VCD file

namespace eval vcd {}

proc vcd::time_unit {text} {
    if {![regexp {^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$} $text -> count unit]} {
        error "vcd: cannot read the timescale '[string trim $text]'"
    }
    set scale [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]
    return [expr {$count * $scale}]
}

# Activity of each bit below scope (dotted, such as ctrl_tb.dut), as a dict with duration_s and
# signals {name {toggles high_s}}. Vectors are split into name[bit]. A bit counts a toggle only
# between 0 and 1, and unknown time counts as low.
proc vcd::activity {path scope} {
    if {![file isfile $path]} {
        error "vcd: $path is missing"
    }
    set channel [open $path r]
    set tokens [regexp -all -inline {\S+} [read $channel]]
    close $channel

    set unit {}
    set declared {}
    set scopes {}
    set bits {}
    set index 0
    set count [llength $tokens]
    set defined 0

    # definitions
    while {$index < $count && !$defined} {
        set token [lindex $tokens $index]
        incr index
        switch -- $token {
            {$timescale} {
                set end [lsearch -exact -start $index $tokens {$end}]
                if {$end < 0} { error "vcd: $path has an unfinished timescale" }
                set unit [time_unit [join [lrange $tokens $index [expr {$end - 1}]]]]
                set index [expr {$end + 1}]
            }
            {$scope} {
                lappend scopes [lindex $tokens [expr {$index + 1}]]
                incr index 3
            }
            {$upscope} {
                set scopes [lrange $scopes 0 end-1]
                incr index
            }
            {$var} {
                set end [lsearch -exact -start $index $tokens {$end}]
                if {$end < 0} { error "vcd: $path has an unfinished variable" }
                set fields [lrange $tokens $index [expr {$end - 1}]]
                set index [expr {$end + 1}]
                lassign $fields type width code name range
                # A word of an unpacked array, dumped by name, comes as an escaped identifier such as \w[0] [12:0]
                regsub {^\\} $name {} name
                dict set declared $code 1
                if {![string is integer -strict $width] || $width < 1} {
                    error "vcd: cannot read the variable '[join $fields]' in $path"
                }
                if {[join $scopes .] ne $scope || $type in {parameter real event}} continue
                if {$range eq ""} {
                    set names [expr {$width == 1 ? [list $name] : {}}]
                    for {set bit [expr {$width - 1}]} {$width > 1 && $bit >= 0} {incr bit -1} {
                        lappend names "$name\[$bit\]"
                    }
                } elseif {[regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb] && abs($msb - $lsb) + 1 == $width} {
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    set names {}
                    for {set bit $msb} {[llength $names] < $width} {incr bit $step} {
                        lappend names "$name\[$bit\]"
                    }
                } elseif {[regexp {^\[(\d+)\]$} $range] && $width == 1} {
                    set names [list $name$range]
                } else {
                    error "vcd: cannot read the variable '[join $fields]' in $path"
                }
                dict lappend bits $code {*}$names
            }
            {$enddefinitions} {
                set defined 1
                incr index
            }
        }
    }
    if {!$defined} {
        error "vcd: $path has no end of definitions"
    }
    if {$unit eq {}} {
        error "vcd: $path has no timescale"
    }
    if {![dict size $bits]} {
        error "vcd: $path holds no variable in scope $scope"
    }

    # state of each bit: value, time of the last change, toggles, time high
    set state {}
    dict for {code names} $bits {
        foreach name $names {
            dict set state $name {x 0 0 0}
        }
    }
    set now {}
    set start {}
    for {} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        set first [string index $token 0]
        if {$first eq "#"} {
            set time [string range $token 1 end]
            if {![string is wideinteger -strict $time] || ($now ne {} && $time < $now)} {
                error "vcd: bad time '$token' in $path"
            }
            if {$start eq {}} {
                set start $time
            }
            set now $time
            continue
        }
        if {$token in {{$dumpvars} {$dumpall} {$dumpon} {$dumpoff} {$end}}} continue
        if {$token eq {$comment}} {
            set index [lsearch -exact -start $index $tokens {$end}]
            if {$index < 0} { error "vcd: $path has an unfinished comment" }
            continue
        }
        if {$first in {b B r R}} {
            incr index
            set code [lindex $tokens $index]
            set value [string tolower [string range $token 1 end]]
            if {$first in {r R}} continue
        } elseif {$first in {0 1 x X z Z}} {
            set code [string range $token 1 end]
            set value [string tolower $first]
        } else {
            error "vcd: cannot read '$token' in $path"
        }
        if {![regexp {^[01xz]+$} $value]} {
            error "vcd: cannot read the value '$token' in $path"
        }
        if {![dict exists $declared $code]} {
            error "vcd: '$token' changes an undeclared variable in $path"
        }
        if {![dict exists $bits $code]} {
            # parameters and signals outside the scope
            continue
        }
        if {$now eq {}} {
            error "vcd: a value comes before the first time in $path"
        }
        set names [dict get $bits $code]
        set width [llength $names]
        if {[string length $value] > $width} {
            error "vcd: value '$value' is wider than its [llength $names] bits in $path"
        }
        set fill [expr {[string index $value 0] in {x z} ? [string index $value 0] : 0}]
        set value [string repeat $fill [expr {$width - [string length $value]}]]$value
        foreach name $names level [split $value ""] {
            lassign [dict get $state $name] old since toggles high
            if {$old eq "1"} {
                set high [expr {$high + $now - $since}]
            }
            if {($old eq "0" && $level eq "1") || ($old eq "1" && $level eq "0")} {
                incr toggles
            }
            dict set state $name [list $level $now $toggles $high]
        }
    }
    if {$start eq {} || $now == $start} {
        error "vcd: $path spans no time"
    }

    set signals {}
    dict for {name values} $state {
        lassign $values level since toggles high
        if {$level eq "1"} {
            set high [expr {$high + $now - $since}]
        }
        dict set signals $name [list $toggles [expr {$high * $unit}]]
    }
    return [dict create duration_s [expr {($now - $start) * $unit}] signals $signals]
}
