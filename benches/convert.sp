* Ligaro convert: whole converter with the controller in co-simulation, 160 MHz clock, 10 MS/s
.param fclk = 160e6
.include $ROOT/benches/convert_common.inc
.end
