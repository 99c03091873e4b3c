# Ligaro

Ligaro is a 10-bit, 10 MS/s fully differential SAR ADC for IHP SG13G2. It runs from the 1.2 V
core supply (1.08 to 1.32 V) over -40 to 125 C, converts against a 1.0 V reference with a full
scale of 2.0 Vppd, and takes a 160 MHz clock, 16 cycles a conversion. The search takes twelve
non-binary steps with redundancy, so a decision spoiled by incomplete DAC settling is corrected
later in the search, and the controller is built to measure its own MSB capacitor weights at
start-up (that sequence is not built yet, see below).

```
 clk ─► clkbuf ─┬────────────────────────────────► ctrl (SystemVerilog, sg13g2_stdcell)
                └─ comp_clk = clk & comp_en ◄──────┤ sample, cal_reset, comp_en, dac_p/n[10:0]
 inp ─► bootstrap (boost + 11 fingers) ─► bottom plates P ─┐
 inn ─► bootstrap (boost + 11 fingers) ─► bottom plates N ─┤ cdac: 2 x 90 cap_cmim units, bridge,
        bpdrv x 22 (VREF / GND / off, break-before-make) ──┘ bottom-plate switches, top-plate reset
        refgen: vmid (VREF/2) and vcal (0.4 VREF), decoupled; VREF decap
 top_p, top_n ─► preamp ─► strongarm + NOR SR latch ─► comp ─► ctrl ─► data[9:0], valid, cal_done
                   ▲ bias (constant-gm, with start-up)
```

RESULTS_TABLE

## Using it

Two commands, from the project root on a machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists the leaf cells, builds the controller's co-simulation, and converts the four DC inputs at tt, printing each code and the line error |
| `make test` | runs the tcltest suites and the controller's Icarus testbench, then `signoff run signoff/ligaro.toml` |

`make sim BENCH=sampler CORNER=ss_hot` runs one bench at one corner while working.

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at
every corner and holds each figure to the specification's limits. Only a last line of
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because the items in
`signoff/pending` are not met or not built yet. It also needs ngspice 45 with its d_cosim and
Icarus bridge, Icarus Verilog, xschem, Yosys, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and stops with a message when one of
the tools is missing.
