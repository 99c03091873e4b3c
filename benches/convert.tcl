# Convert bench: the whole converter on transistors, then the model at the same corner with its noise
# off on the same four DC inputs. Prints the transistor figures, the model's codes and their largest
# difference as "name = value"; any failure exits with 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]

proc fail {message} {
    puts stderr "convert: $message"
    exit 1
}

set folder [blocks::environment SIGNOFF_DIR]
set binary [file join $root build model ligaro_model]
if {![file executable $binary]} {
    fail "$binary is missing; run make model"
}

# Whole circuit, with the controller in co-simulation and nominal weights (cal_skip high)
set transistors [file join $folder transistors]
if {[catch {
    blocks::deck convert [blocks::bench_body convert] $transistors
    set here [pwd]
    cd $transistors
    set log [blocks::run_ngspice convert $transistors]
    cd $here
} message]} {
    fail $message
}
set saved $env(SIGNOFF_DIR)
set env(SIGNOFF_DIR) $transistors
set status [catch {exec tclsh [file join $root measure convert_post.tcl] 2>@1} post]
set env(SIGNOFF_DIR) $saved
if {$status} {
    fail "convert_post: $post"
}
set figures [dict merge [blocks::figures $log] [blocks::figures $post]]
dict for {name value} $figures {
    puts "$name = $value"
}

# The model at this corner, from the block simulations, with every noise source off
set parameters [file join $folder afe.txt]
if {[catch {exec tclsh [file join $root model blocks.tcl] $parameters >@stdout 2>@stderr}]} {
    fail "the block simulations failed"
}
set levels {-90 -30 30 90}
if {[catch {exec $binary +afe=$parameters +afe_noise=0 +cal_skip=1 +levels=[join $levels ,] 2>@1} model_log]} {
    fail "the model stopped: $model_log"
}
set channel [open [file join $folder model.log] w]
puts $channel $model_log
close $channel

set model_codes {}
foreach line [split $model_log "\n"] {
    if {[regexp {^code (\S+) (\d+)$} $line -> percent code]} {
        dict set model_codes [expr {round($percent)}] $code
    }
}
set difference -1
foreach level $levels {
    set name [format "code_%s%d" [expr {$level < 0 ? "m" : "p"}] [expr {abs($level)}]]
    if {![dict exists $model_codes $level]} {
        fail "the model printed no code for $level %"
    }
    if {![dict exists $figures $name]} {
        fail "convert_post printed no $name"
    }
    set model_code [dict get $model_codes $level]
    puts "model_$name = $model_code"
    set difference [expr {max($difference, abs($model_code - [dict get $figures $name]))}]
}
puts "model_agree_lsb = $difference"
