# Pins: the analog macro's side at the bottom, the chip's logic at the top

set macro_side {clk comp sample cal_reset comp_en}
set chip_side {rst_n cal_skip valid cal_done}
for {set bit 0} {$bit < 11} {incr bit} {
    lappend macro_side "dac_p\[$bit\]" "dac_n\[$bit\]"
}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend chip_side "data\[$bit\]"
}

set_io_pin_constraint -pin_names $macro_side -region bottom:*
set_io_pin_constraint -pin_names $chip_side -region top:*
