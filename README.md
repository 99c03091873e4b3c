# Ligaro

Ligaro is a 10-bit, 10 MS/s fully differential SAR ADC for IHP SG13G2. It runs from the 1.2 V
core supply (1.08 to 1.32 V) over -40 to 125 C, converts against a 1.0 V reference with a full
scale of 2.0 Vppd, and takes a 160 MHz clock, 16 cycles a conversion. The search takes twelve
non-binary steps with redundancy, so a decision spoiled by incomplete DAC settling is corrected
later in the search, and the controller measures its own MSB capacitor weights at start-up.

```
 clk ─► clkbuf ─┬────────────────────────────────► ctrl (SystemVerilog, sg13g2_stdcell)
                └─ comp_clk = clk & comp_en ◄──────┤ sample, cal_reset, comp_en, dac_p/n[10:0]
 inp ─► bootstrap (boost + 11 fingers) ─► bottom plates P ─┐
 inn ─► bootstrap (boost + 11 fingers) ─► bottom plates N ─┤ cdac: 2 x 90 cap_cmim units, bridge,
        bpdrv x 22 (VREF / GND / off, break-before-make) ──┘ bottom-plate switches, top-plate reset
        refgen: vmid (VREF/2) and vcal (0.4 VREF), decoupled; VREF decap
 top_p, top_n ─► preamp ─► strongarm + NOR SR latch ─► comp ─► ctrl ─► data[9:0], valid, cal_done
                   ▲ bias (constant-gm, with start-up)
                   └ equaliser (shorts the preamplifier outputs from the clock fall until the DAC has moved)
```

## Results

Every figure below comes from the CI run of commit c6eabd4 (`.ci/run` on a clean clone, which
runs `signoff run signoff/ligaro.toml` after the tests), from transistor simulations of the
schematic leaf cells with the DAC core (`cdac`) drawn and extracted, at tt (1.2 V, 27 C), ss_hot
(1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), nominal capacitors and no
mismatch unless a row says otherwise. The model rows come from the real-number model with its
parameters from the same block decks, and the controller rows from its RTL and its routed
netlist. The datasheet (`doc/datasheet.rst`) carries every row of the run. Rows that are not met
or not built yet are listed in `signoff/pending`. The whole of `.ci/run` took 4,612 s in the
landing check of commit c6eabd4, and 6,143 s in the run above, a fresh clone of the same commit
pinned to six cores (`taskset -c 2-7`, empty HOME) while other runs shared the machine, against
the aim of 30 minutes. Pinned to two cores (`taskset -c 0,1`), a fresh clone of the same commit
had not finished after 195 minutes, with 12 of the model bench's 28 runs started, against the
100 minutes allowed on two (`bench_time` in `signoff/pending`).

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| line error, four DC inputs (convert) | at most 4 LSB | 0.6 | 1.8 | 0.921 | 0.6 |
| codes at -100 and +100 % (convert) | 0 and 1023 | 0, 1023 | 0, 1023 | 0, 1023 | 0, 1023 |
| model against transistors, four DC inputs (convert) | at most 1 LSB | 0 | 1 | 0 | 0 |
| DAC switch gates after the falling clock edge (convert) | at most 1.5 ns | 0.913 | 1.408 | 1.408 | 0.625 |
| bridge-node margin (convert) | at least 0 V | 0.239 | 0.115 | 0.114 | 0.346 |
| ENOB at -1 dBFS, 4.9 MHz, after calibration (model) | at least 9.2 bits | 9.52 | 9.44 | 9.54 | 9.56 |
| sampler SFDR, 4.9 MHz, 2.0 Vppd (sampler) | at least 66 dB | 97.7 | 95.6 | 81.4 | 102.1 |
| largest held gate voltage of a sampler device (bootstrap_stress) | at most 1.32 V | 1.212 | 1.096 | 1.093 | 1.334 (missed) |
| lowest boosted gate drive (bootstrap_stress) | at least 0.75 V | 0.960 | 0.876 | 0.877 | 1.035 |
| DAC time constant (dac_step) | at most 250 ps | 87 | 186 | 182 | 54 |
| smallest break-before-make gap (bpdrv) | at least 30 ps | 81 | 131 | 140 | 54 |
| slowest driver launch (bpdrv) | at most 500 ps | 280 | 446 | 451 | 183 |
| comparator input noise, from .noise (comparator_noise) | at most 586 uV rms | 195 | 245 | 182 | 167 |
| comparator noise at the converter's input (comparator_noise) | at most 0.25 LSB rms | 0.134 | 0.166 | 0.117 | 0.119 |
| preamplifier DC gain (comparator_noise) | | 5.94 | 5.88 | 6.07 | 5.75 |
| wrong late decisions after large residues (comparator_recovery) | 0 | 0 | 0 | 0 | 0 |
| comparator hold errors (comparator_hold) | 0 | 0 | 0 | 0 | 0 |
| C7 and C2 shots on transistors against the model (calibration_shots) | at most 0.375 LSB | 0.219 | 0.278 | 1.877 (missed) | 0.177 |
| bias start-up after a 1 us supply ramp (startup) | at most 2000 ns | 586 | 677 | 1046 | 431 |
| preamplifier tail current (startup) | 15 to 58 uA | 41.5 | 47.6 | 24.3 | 40.1 |

| figure (bench), tt | limit | result |
|---|---|---|
| ENOB over 8 mismatch seeds (model) | at least 9.2 bits | 9.43 to 9.55 |
| largest DNL over 8 mismatch seeds, ramp with 512 hits a code (model) | at most 0.6 LSB | 0.44 to 0.62 (missed at seed 4) |
| missing codes over 8 mismatch seeds (model) | 0 | 0 |
| ENOB, stretch (model) | at least 9.5 bits | 9.44 to 9.56 over the corners (missed at ss_hot, stretch) |
| line error at 20 MS/s, 320 MHz (convert_fast) | at most 4 LSB (stretch) | 1.504 |
| comparator offset over 8 mismatch seeds (comparator_offset) | within 5 mV | -2.45 to 2.42 mV |
| LSB-segment weight errors over 8 mismatch seeds, both sides (dac_weights) | at most 0.1 LSB | 0.006 to 0.017 |
| calibration from reset release to cal_done (logic) | at most 2000 cycles | 1906 |
| failed checks of the logic bench (logic) | 0 | 0 |
| unknown outputs after reset (logic) | 0 | 0 |
| setup and hold slack, routed controller, worst corner (flow) | at least 0 | 0.034 ns, 0.075 ns |
| route violations (flow) | 0 | 0 |
| analog macro and routed controller at 10 MS/s (power) | at most 800 uW | 1412.4 uW (missed): analog 156.9, controller 1255.5 |

The model is also held at 125 C with fast and typical transistors at both supply ends, where the
comparator's bias current is highest, and over mismatch at the hot slow corner:

| figure (model) | limit | result |
|---|---|---|
| ENOB at 125 C, ff_cold's transistors and passives, 1.08 and 1.32 V | at least 9.2 bits | 9.38, 9.38 |
| ENOB at 125 C, typical transistors and passives, 1.08 and 1.32 V | at least 9.2 bits | 9.45, 9.44 |
| ENOB over 8 mismatch seeds at ss_hot | at least 9.2 bits | 9.41 to 9.51 |
| largest DNL over 8 mismatch seeds at ss_hot | at most 0.6 LSB | 0.44 to 0.57 |
| missing codes over 8 mismatch seeds at ss_hot | 0 | 0 |

The missed rows are in `signoff/pending` with their reasons: the power, the held gate voltage at
ff_cold, the calibration shots at ss_cold, and the DNL at tt over mismatch, which misses at one
of the 8 seeds, where the calibration's noise leaves one weight 0.055 LSB light. The
pending list also holds our own open items (the end codes at plus and minus 99.9 %, the clock
fanout, the bench and model run times, the latch's power share, the dac bench's figures in the
model, the whole-circuit start-up, the sampler's tracking filter in the model, and the tail current
and held gate voltages at the crossings) and four findings of the review of the built specification
not built yet (the controller's power reading, the calibration resets' leakage at 125 C, the
sampler row's held charge, and a check that the comparator answers). The design notes (`doc/design_notes.rst`) keep each
failure met on the way with its cause and fix, and the crossings of the specification's ranges are
in `doc/crossings.rst`.

## Controller flow

`make flow` takes `rtl/ligaro_ctrl.sv` through the stock OpenROAD flow on sg13g2_stdcell
(`flow/config.mk`, constraints in `flow/ligaro_ctrl.sdc`) into `build/flow`, and `make test`
builds it before the sign-off. The flow repairs the slow and fast Liberty corners with a 5 %
derate. Each routed corner is then timed in a session of its own by `flow/routed_timing.tcl`,
with the design extracted afresh and its RC moved by 11 % towards the corner. The `flow` bench
reads those reports. In the CI run of commit c6eabd4 `make flow` took 830 s on 4 cores.

| figure (flow bench, routed, 5 % derate) | limit | slow (1.08 V, 125 C) | typical (1.2 V, 25 C) | fast (1.32 V, -40 C) |
|---|---|---|---|---|
| setup slack | at least 0 | 0.034 ns | 0.393 ns | 0.596 ns |
| hold slack | at least 0 | 0.249 ns | 0.140 ns | 0.075 ns |
| clock edge to `sample` | at most 1.0 ns | 0.953 ns | 0.604 ns | 0.404 ns |
| clock edge to `cal_reset` | at most 1.0 ns | 0.856 ns | 0.548 ns | 0.368 ns |
| clock edge to `comp_en` | at most 1.0 ns | 0.860 ns | 0.550 ns | 0.369 ns |
| clock edge to the DAC lines | at most 1.0 ns | 0.966 ns | 0.607 ns | 0.400 ns |
| clock edge to `data`, `valid`, `cal_done` | | 1.819 ns | 1.129 ns | 0.726 ns |

These figures come from the routed timing reports of the CI run of commit c6eabd4, which the
flow bench reads. The detailed router leaves no violation. 357 registers are placed, 34 of them clocked every cycle and
the rest behind four `sg13g2_lgcp_1` gates (sequencer, weights, code snapshot and output). The
delays count from the clock edge at the `clk` port, clock tree included. The outputs to the
analog macro have 1.0 ns after either clock edge and no port buffer of their own. The
constraints take the comparator's decision 1.2 ns after the rising edge, and the controller takes
it on the falling one. comparator_hold gives up to 1.63 ns at ss_cold, which the 0.66 ns of setup
slack of the path from `comp` at slow covers. The
code has four cycles from the copied decisions and the weights, and the weights two cycles to the
sums that the calibration takes ahead of each write. `rst_n` and `cal_skip` keep a bound of one
period and have no hold check, because the first enters the reset synchroniser and the second is
static while the controller runs.

The clock tree is built from `sg13g2_buf_4` and `buf_8` with a buffer every 300 um, two levels
between the `clk` port and the registers that drive the analog macro. The flow reports that the
roots of the sequencer's and the weights' gated trees drive 32 buffers each against the
library's fanout limit of 8; their slew and capacitance are within the library's limits. This
stays in `signoff/pending` as `clock_fanout` (design notes, Controller and co-simulation).

`make flow` also writes `build/flow/ctrl_delay.spice`, the delay that `spice/ctrl_cosim.spice`
gives every co-simulated output, one figure a supply: the latest DAC line at its port, 0.966 ns
at slow. The co-simulation reads the clock at the `clk` port and drives the analog macro from
the bridge, with no cell on either side, as the routed controller's clock tree takes its port
directly and its outputs have no port buffer.

The power bench adds the routed controller from OpenSTA at the typical Liberty, with the
parasitics of the routed design and a VCD of 15 conversion frames after a calibration, which the
logic bench dumps with `+vcd=FILE` (`make activity`).

## Drawn DAC core

![Drawn DAC core](doc/cdac_layout.png)

The DAC core (`cdac`) is drawn by `layout/cdac.tcl`, a Magic script that `make` runs into
`build/layout/cdac.gds`. Side p lies left of the centre line and side n is its mirror image. Each
side has a main array of 4 x 13 units (the MSB segment and the bridge) and, below it, a sub-array
of 4 x 10 units less two corners (the LSB segment and the termination). Both are common-centroid
and ringed by dummy units. Bottom plates reach Metal4 lines under their row through a tab beside
each unit, and the lines leave on the outer side for a Metal3 bus that feeds the switch row at
the bottom. Top plates are joined on TopMetal1 along each row and on TopMetal2 down the inner
column, and leave towards the centre, where the resets sit. No top-plate wire passes an LSB line,
and the extraction finds no capacitance between them. The core measures 13,858 um2 (cdac.area_um2).

`signoff run signoff/cdac.toml` runs DRC, LVS, the extraction (capacitance only), the `dac`
bench at the four corners and the planted layout fault, in about a minute. It ends `SIGNOFF PASS`
with no DRC error, a matching LVS and the fault caught by LVS. The `dac` bench samples each of the
four DC inputs on the bottom plates, applies the switching pattern of its nominal search, and
reads the held top-plate difference. It then steps each capacitor at mid-scale for its weight,
scaled so that one side's weights add up to 511.5 LSB. Side n and side p agree within 0.001 LSB.

| figure (dac bench, extracted core, CI run of commit c6eabd4) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| line error of the four patterns | at most 4 LSB | 0.40 | 0.38 | 0.38 | 0.43 |
| C2, C3, C4 (LSB) | | 241.0, 119.8, 69.9 | 241.2, 119.8, 69.8 | 240.8, 119.8, 69.9 | 240.9, 119.8, 69.9 |
| C5, C6, C7 (LSB) | | 39.96, 19.96, 10.00 | 39.89, 19.91, 9.97 | 39.99, 19.98, 10.01 | 40.00, 19.98, 10.02 |
| C8, C9, C10, C11, C12 (LSB) | | 4.744, 2.853, 1.899, 0.955, 0.477 | 4.747, 2.854, 1.900, 0.955, 0.477 | 4.766, 2.866, 1.907, 0.959, 0.479 | 4.733, 2.847, 1.894, 0.953, 0.476 |
| LSB segment's redundancy beyond C7, nominally 2 | | 1.40 | 1.43 | 1.45 | 1.36 |
| top-plate difference per volt of input | | 0.727 | 0.772 | 0.786 | 0.677 |

The extraction gives 43.2 fF of wiring on each top plate and 68.4 fF on each bridge node. The
bridge node's wiring makes the LSB segment about 5 % light, which the redundancy at decision 6
absorbs and the calibration's scaling removes. Every bench of `signoff/ligaro.toml` simulates the
extracted array; in the same CI run the sampler bench at tt reads 583 fF on each top plate.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | analog in | 2.0 Vppd differential full scale, each input 0 to 1.0 V around 0.5 V |
| vref | supply in | 1.0 V reference, decoupled on chip by 11 pF |
| vdd, vss | supply | 1.2 V core supply and ground |
| clk | in | 160 MHz, one conversion every 16 cycles |
| rst_n | in | asynchronous reset, active low |
| cal_skip | in | convert with nominal weights and no calibration |
| data[9:0] | out | offset-binary code, one frame of latency |
| valid | out | high for one cycle when data changes |
| cal_done | out | weights measured, scaled and in use; stays low with cal_skip high |

## How it converts

A frame is 16 cycles of 6.25 ns. The converter tracks from the rising edge of cycle 0 to the
falling edge of cycle 3. During track the top plates are held at ground, the bridge nodes at vmid,
and the bottom plates follow the inputs through the bootstrapped fingers. When `sample` falls the
top-plate switch opens first, then the fingers, then every bottom plate goes to VREF, so the top
plates sit at (VREF - Vin) times the array's attenuation (0.72 to 0.80 over the corners with the comparator on the top plates, from comparator_noise). The twelve decisions fall in
cycles 4 to 15. After decision k the capacitor C(k+1) on the side whose top plate is higher goes
from VREF to ground. The weights of C2 to C12 are 240, 120, 70, 40, 20, 10, 5, 3, 2, 1 and 1/2 LSB,
so the decisions carry up to 32 LSB of redundancy in the first steps, and the code is
floor(512 + sum of s(k) W(k+1) + s(12)/4) with s(k) = -1 when top_p was above top_n.

For example, an input of -0.9 V is -460.8 LSB. The first four decisions see the P side higher
and subtract 240, 120, 70 and 40, which overshoots to -470. The fifth decision sees the N side
higher and adds 20 back, and the search goes on with -10, -5, +3, +2, -1, +1/2 and a final -1/4,
ending at -460.75 and code 51. The decision that overshot was corrected by the redundancy of the
later steps, without any step being larger than the remaining ones. The transistor run gives
52 for this input, a code above the ideal one, which the straight-line fit takes up.

## Start-up calibration

After reset release (and the two cycles of the reset synchroniser) the controller waits 448
cycles, 2.8 us, for the comparator bias, because the whole circuit at ss_cold with rst_n released
at 90 % of VDD needs 2.55 us. It then measures C7, C6, C5, C4, C3 and C2 in that order, in shots
of 10 cycles that alternate between the P side and the mirrored N side. In a shot of C(m) the top
plates are reset to vcal for two cycles with C(m) at VREF and every smaller capacitor at ground on
the measured side. A cycle after cal_reset falls, C(m) goes to ground and the smaller ones to
VREF, except C6 and C7 for C2 and C3 and C7 for C4, which stay at ground so that every nominal
residue is 1.5 LSB. The LSB segment then searches the residue as in a conversion, five switched
decisions over C8 to C12 and two final decisions of 1/8 LSB each, a window of plus and minus
11.75 LSB. The comparator offset enters both sides with opposite signs and cancels in the mean.

| capacitor | C7 | C6 | C5 | C4 | C3 | C2 |
|---|---|---|---|---|---|---|
| shots on each side | 16 | 8 | 8 | 8 | 8 | 16 |
| capacitors added to the residue | C8..C12 | C7..C12 | C6..C12 | C5, C6, C8..C12 | C4, C5, C8..C12 | C3..C5, C8..C12 |

W(m) is the sum of the calibrated weights that the flip added, less the mean residue, and is
stored with 5 fractional bits (1/32 LSB). Once C2 is stored, every weight, the LSB segment's included, is
multiplied by 511.5 over the sum of all eleven, from a quotient found bit by bit in 16 cycles
and a product built by shift and add over 13 cycles a weight, and cal_done rises 1,906 cycles
(11.9 us) after reset release (logic bench). For example, a LSB segment 5 % light makes
every measured MSB weight 5 % heavy, so the sum comes to about 538 LSB before the scaling and
plus and minus full scale would not reach the end codes. With cal_skip high the controller keeps
the nominal weights and converts 6 edges after reset release.

Over 100 mismatch draws of the model (`make cal-study DRAWS=100`, capacitor mismatch of 0.4 % a
unit, the LSB segment up to 5 % light, comparator offsets up to 6 mV of either sign and 0.2 to
0.26 LSB of comparator noise at the input) every stored MSB weight is within 0.032 to 0.041 LSB
rms of the model's weights scaled to 511.5, and the largest error is 0.158 LSB. The weights of C8
to C12, which are scaled but not measured, are within 0.010 to 0.018 LSB rms; on the earlier grid
of 1/16 LSB they were within 0.013 to 0.026, and that rounding raised the model's DNL (design
notes, Model).

The whole calibration has also been run on transistors at tt, the analog macro with the extracted
array and the controller RTL co-simulated (`make calibration-whole CORNER=tt`, about 65 minutes,
outside CI). On commit 7f753c6 it stored every weight within 0.156 LSB of the model's at the same
corner and converted +30 % of full scale to 665 in each of four frames, as it had on commit
3f8df56 with the weights in 1/16 LSB (0.125 LSB). Its first run found the
top-plate reset too weak for each shot's setup step (design notes, Calibration). The record is in
`doc/crossings.rst`.

## Real-number model

A real-number SystemVerilog model of the analog macro (`model/ligaro_afe.sv`) runs with the
controller RTL under Verilator, for calibration and the records too long for transistors: an
8,192-point tone at 4.9 MHz and -1 dBFS for ENOB, and a ramp with 512 hits a code for DNL and
missing codes. The `model` bench takes its weights, attenuation, comparator offset and noise, DAC
time constant and timing from the block decks at the same corner and seed, on the extracted
array. `doc/model.rst` gives its equations, parameters and plusargs.

After calibration the model misses one row of the specification, the DNL over the mismatch
seeds at tt, and the stretch row of 9.5 bits at ss_hot (below). These figures come from the CI
run of commit c6eabd4 (block figures from the extracted array, each side
with its own DAC weights, the controller RTL in Verilator, cal_skip low; the model prints 1907
rising edges from its release of rst_n to cal_done, where the logic bench counts 1906 cycles):

| figure (model) | limit | tt | ss_hot | ss_cold | ff_cold | tt, 8 mismatch seeds | ss_hot, 8 mismatch seeds |
|---|---|---|---|---|---|---|---|
| ENOB at -1 dBFS, 4.9 MHz, 8,192 points | at least 9.2 bits | 9.52 | 9.44 | 9.54 | 9.56 | 9.43 to 9.55 | 9.41 to 9.51 |
| largest DNL, ramp with noise off | at most 0.6 LSB | 0.44 | 0.45 | 0.44 | 0.45 | 0.44 to 0.62 (missed) | 0.44 to 0.57 |
| missing codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| codes at -99.9 and +99.9 % of full scale | 0 and 1023 (plan's review) | 0, 1022 | 0, 1022 | 0, 1022 | 0, 1022 | 0 to 2, 1021 to 1023 | 0 to 3, 1021 to 1023 |

At 125 C the model gives 9.38 bits with ff_cold's transistors and passives at either supply end
and 9.44 to 9.45 bits with typical ones (row `enob_hot`).

The DNL over the mismatch seeds at tt misses: it reads 0.623 LSB at seed 4 (model, CI run of
commit c6eabd4). The
conversion's last switched step, C12, is 0.48 LSB on the input's scale, so each code edge lands
on a threshold up to 0.24 LSB from its ideal place, and with exact weights the DNL is 0.40 to
0.51 LSB over the 8 seeds. An error of a few hundredths of an LSB in one stored weight can then
move a code edge by half a step: at seed 4 the calibration stores W5 0.055 LSB light, and that
alone takes the DNL from 0.44 to 0.62 LSB. The weights' error is the calibration's comparator and
kT/C noise; a replay of the calibration in Python, outside the project, with the seeds' own
noise puts 5.5 % of calibrations over the 8 seeds at tt above 0.6 LSB, and 1.5 % at ss_hot
(design notes, Model). The weights are
held in 1/32 LSB so that their rounding adds little. The
stretch row `enob_stretch` (9.5 bits) is met at tt, ss_cold and ff_cold and missed by 0.06 bit at
ss_hot. With the nominal weights (cal_skip high) the same bench gave 9.03 bits at tt before the
calibration was built, and 9.51 with ideal weights, so calibration recovers most of the half bit that the LSB
segment, 4.2 % light, and the MSB weights cost. The end codes miss by one code without mismatch:
weights scaled to 511.5 give a gain of 511.5/512, so code 1023 needs +99.95 % of full scale
(design notes, Model), and the comparator offset shifts every code under mismatch. That row stays
in `signoff/pending` (`end_codes_999`).

## Files

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, with the project's MOS symbols in cells/devices |
| spice/ | comparator.spice and ligaro_analog.spice above the leaves, and ctrl_cosim.spice, the co-simulated controller with its input and output cells |
| rtl/ | the controller and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off benches |
| measure/ | Tcl measurements that the benches' post scripts and the model bench use |
| model/ | the real-number model of the analog macro, its Verilator harness, and the model bench's scripts |
| tests/ | tcltest suites, the controller's logic bench around the model, test inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| layout/ | the Magic script that draws the DAC core |
| doc/ | the datasheet with its results table and model plots (generated by `make datasheet` from a sign-off run), the design review, the design notes, the crossings, the model's description and the layout picture with the script that renders it |

## Using it

Two commands, from the project root on a machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists the leaf cells, draws the DAC core, builds the controller's co-simulation, and converts the four DC inputs at tt, printing each code and the line error |
| `make test` | builds the model and the routed controller, runs the tcltest suites, the model's known-answer testbench and the controller's logic bench, then `signoff run` on signoff/cdac.toml and signoff/ligaro.toml |
| `make model` | builds the real-number model with the controller RTL under Verilator (build/model/ligaro_model) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (see doc/crossings.rst) |

`make sim BENCH=sampler CORNER=ss_hot` runs one bench at one corner while working.
`make cal-study DRAWS=100` runs the logic bench over that many freshly drawn model parameter files
(`tests/cases/ctrl_draws.tcl`) and prints each weight's rms error, outside CI.
`make datasheet SPEC=build/signoff/ligaro/spec RUN="CI run of commit ..." PLOT_PYTHON=...` writes
`doc/datasheet_table.rst` and the model plots from a sign-off run's records (the plots need a
Python with matplotlib and NumPy), outside CI.
`make layout-image` renders
`doc/cdac_layout.png` again from the GDS.

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at
every corner and holds each figure to the specification's limits. Only a last line of
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because the items in
`signoff/pending` are not met or not built yet. It also needs ngspice 45 with its d_cosim and
Icarus bridge, Icarus Verilog, Verilator 5, xschem, Yosys, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and stops with a message when one of
the tools is missing.
