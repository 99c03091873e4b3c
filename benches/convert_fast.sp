* Ligaro convert_fast: whole converter with the controller in co-simulation, 320 MHz clock, 20 MS/s
.param fclk = 320e6
.include $ROOT/benches/convert_common.inc
.end
