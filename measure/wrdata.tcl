# Reader for ngspice wrdata files written with wr_vecnames and wr_singlescale

namespace eval wrdata {}

# Returns a dict from vector name to its list of values; the scale is the first column.
proc wrdata::read {path} {
    if {![file readable $path]} {
        error "wrdata: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "wrdata: $path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "wrdata: $path line $row has [llength $values] values, expected $columns"
        }
        foreach name $names value $values {
            # string is double takes nan and inf, which no simulation should write
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "wrdata: $path line $row: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# Value of a named vector, with a clear error when the deck did not write it.
proc wrdata::column {data name} {
    if {![dict exists $data $name]} {
        error "wrdata: no vector '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}
