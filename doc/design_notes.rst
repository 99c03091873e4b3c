Design notes
============

Each entry is a design failure met while building the converter, with its cause and the fix.
Figures come from schematic simulations at the corner named.

Whole converter
---------------

Operating point of the whole converter failed
   Gmin stepping, source stepping and the transient operating point all failed once the
   controller was co-simulated. At the operating point the co-simulated controller has not seen
   its reset yet and its outputs read as 0, so ``sample`` is low, the converter is in hold, and
   the top plates and bridge nodes float on capacitors and off switches. The convert and power
   benches now give those four nodes an ``.ic`` (top plates at 0 V, bridge nodes at vmid), which
   holds them for the operating point only. The reset then puts the converter in track 0.35 ns
   into the run.

Starting without an operating point left vmid at 0.1 V
   A first try with ``uic`` started every capacitor at 0 V. The kit's cap_cmim has an inner node
   behind its series resistance, which an ``.ic`` on vmid does not reach, so the refgen
   decoupling started discharged and its time constant of about 235 ns kept vmid near 0.1 V for
   the whole run. We went back to a solved operating point with the ``.ic`` above.

Convert bench too slow
   The first whole-converter run took about 2 minutes for 150 ns at tt, which makes 10 minutes
   for a run. The step ceiling of ``.tran 20p`` forced a 20 ps step, and the deck ran at the
   configuration's reltol of 1e-4. The bench now runs with a 250 ps ceiling and reltol = 1e-3,
   which halved the time and moved settled top-plate voltages by about 10 uV (checked on a
   100 ns window against reltol = 1e-4). A tt run takes about 4.8 minutes.

Top plates not reset at the sampling instant at ss_hot
   With a 0.15 um top-plate reset switch the convert bench at ss_hot gave codes 11 and 1010 at
   minus and plus full scale. The recorded top plates were still 15 to 18 mV apart when
   ``sample`` fell after a full-scale step, because the switch's time constant with the 560 fF
   top plate was several nanoseconds. The error is a linear memory of the previous sample, so the
   sampler's SFDR did not show it. The switch is now 0.6 um wide, which resets in under 1 ns and
   still leaks only about 0.01 LSB over the hold at 125 C. The same run then gave 0 and 1023.

Hold droop read in convert is an upper bound only
   convert reads the top-plate drift from half a nanosecond after the last falling edge of the
   comparator clock to the next track, and scales it to the hold. With the equaliser releasing the
   preamplifier outputs in that window the reading is 0.8 LSB at tt and 2.4 LSB at ss_hot, which is
   the comparator's input charge moving, not leakage, so the figure bounds the leakage droop from
   above and carries no row. The codes at the fast, hot, low-supply crossing are the check that
   counts (Crossings).

Sampler
-------

SFDR of 55 dB at ss_hot
   The 0.3 um bridge reset NMOS passes vmid with only about 0.58 V of gate drive, so the bridge
   node did not reach vmid during track and the third harmonic rose. It is now 8 um wide. In hold
   its source sits at vmid and its gate at 0 V, so it barely leaks.

Boost never started
   With MPctl stronger than MNstart the two fought at track start and the gate was never
   boosted. MNstart is now 1 um against 0.5 um for MPctl.

Operating point of the sampler bench at ss_cold
   Long-channel delay inverters (0.15/0.5 um) stopped the operating point converging at ss_cold.
   The delay chain now uses minimum-length devices only. The sampler bench also holds cal_reset
   for its first 5 ns, because in hold the top plates and bridge nodes rest on leakage alone.

Hold rose too late
   hold came 500 to 800 ps after top_rst, behind three delay inverters and a gate discharge that
   fought MPgate. One inverter of lead, a 6 um discharge stack, a 1.5 um MPgate and hold taken
   straight from on_b give 311 ps at tt and 489 ps at ss_cold.

Sampler bench too slow
   ``.tran 20p`` held the step at 20 ps and a run took over 25 minutes. With a 1 ns print step the
   sine still kept steps near 350 ps, and a run took about 5 minutes at tt and 17 at ss_cold. The
   bench now runs at reltol = 1e-3 with a 2 ns step ceiling. We checked this on the first cut's
   load (30 fF per top plate) at tt: the SFDR went from 105.8 to 104.6 dB, the input gain and the
   C2 step agreed to 1e-6 and 10 uV, and the run took 2.9 minutes instead of 6.6. With the
   comparator the bench takes 3.5 minutes at tt, 3.3 at ss_hot, 3.4 at ff_cold and 13.1 at ss_cold,
   which is still too long at ss_cold (open).

Bootstrap gate overstress at ff_cold
   At track start MNbottom let go of boost_bot at the moment MPgate joined the gate to boost_top,
   so the gate's charge came from the boost capacitor with its bottom plate floating. boost_bot
   fell to -0.33 V, and MNstart saw 1.71 V from gate to source (stress bench, ff_cold). MNbottom
   is now 8 um and is released by its own signal, bottom_on, which falls two slow stages (a
   minimum NMOS discharging 50 fF each) after ``on`` rises: 0.75 ns at ff_cold, against 0.6 ns for
   the gate to charge. MPcharge is 3 um, so most of the gate's charge comes from VDD. boost_bot now
   dips to -31 mV, and the largest level that any device holds for 100 ps is 1.334 V at ff_cold
   (1.096 V at ss_hot, 1.212 V at tt).

Device voltages above VDD that remain at ff_cold (open)
   At ff_cold VDD is 1.32 V, the row's limit, so every device with a full-swing gate sits at
   the limit, and any kick past a rail that lasts 100 ps fails the row. In the committed cell
   82 of the 108 devices that the bench checks hold more than 1.32 V, 54 of them by more than
   1 mV. The largest, 1.334 V on MNbottom, is held at track start, not at hold start as first
   thought. While the gate charges, the boost capacitor hands it about 130 fC with boost_bot
   grounded through MNbottom, so boost_bot sits 16 mV below ground for about 200 ps while
   bottom_on and ``on`` are at VDD. The dip at hold start reaches -27 mV at 0 V input but lasts
   less than 100 ps. Many other devices exceed the limit by 10 to 50 uV, which is below the
   simulator's tolerance. Three attempts, all at ff_cold on the bootstrap_stress bench
   (schematic leaves, extracted core), none kept:

   .. list-table::
      :header-rows: 1

      * - attempt
        - change
        - held at ff_cold
        - worst device
      * - 1
        - two 2 um PMOS in series from VDD to boost_bot (on ``on_b`` and ``on_late``), feeding
          it from track start until ``on_late`` rises
        - 1.3283 V
        - MNbo2 at hold start, ``on_late`` kicked to 1.331 V by bottom_on
      * - 2
        - attempt 1, with the pull-ups of ``on_late``, bottom_on and ``on`` widened (MPdl4 3 um,
          MPbo2 2 um, MPona and MPonb 2.4 um)
        - 1.3285 V
        - hold_sense kicked 8 mV above VDD by the faster fall of ``on``
      * - 3
        - attempt 1, with MPdl4 and MPbo2 at 3 um only
        - 1.3282 V
        - MNbo2, ``on_late`` still at 1.3305 V

   Attempt 1 gave 1.210 V at tt, 1.096 V at ss_hot and 1.092 V at ss_cold, a gate drive of
   0.957 to 1.030 V and a sampler SFDR of 81.4 to 101.9 dB, and it costs 4.6 uW. Once the boost
   capacitor's dip is gone, ordinary gates kicked past the rail set the figure near 1.328 V, and
   widening their pull-ups moves the kick to the next node. The row stays open at ff_cold with
   its best figure, 1.334 V in the cell as committed.

Sampler SFDR read through the comparator's input capacitance
   With the comparator in place of the 30 fF stand-ins the held top-plate samples gave 41.7 dB
   at tt, 42.1 dB at ss_hot, 50.4 dB at ss_cold and 40.5 dB at ff_cold (sampler bench, schematic
   leaves), against 105.8 dB at tt with the stand-ins and the same bootstrap. Each top plate
   swings from 0 to 0.89 V in hold, which turns one transistor of the preamplifier pair off, and
   the pair's input capacitance changes with it. The held differential voltage then carries the
   third harmonic of that charge-to-voltage curve. The cause was the reading, not the sampler.
   What the sampler holds is the charge that the top plates keep when their reset switches open,
   and the converter resolves that charge with the plates back near the level at which they were
   sampled, where both sides see the same capacitance. The bench now reads the sample as the
   differential bottom-plate voltage of C2 at the instant each top-plate switch opens (every
   finger is sized with its capacitor, so C2 stands for the array). With schematic leaves and the
   extracted array it gives 98.4 dB at tt, 92.9 dB at ss_hot and 102.8 dB at ff_cold (``signoff
   sim`` of the sampler bench at each corner; ss_cold was not run). The held top-plate reading is
   still printed as ``top_sfdr_db`` (42.5 dB at tt, 43.0 dB at ss_hot), and the model carries no
   term for it. The same load
   makes the held difference drift by 0.69 LSB at tt over 12 cycles, as the preamplifier's inner
   nodes settle after the hold step.

Measurement scripts accepted nan
   Tcl's ``string is double`` accepts nan and inf, so a failed simulation could have passed a
   garbled record to the SFDR. The wrdata reader and ``sfdr::check`` refuse both.

Sampler bench stopped at tt with the wider calibration resets
   In the CI run of commit 7f753c6 the sampler bench at tt stopped at 4.01 us, the rising edge
   of sample that starts the 40th track, with 'timestep too small' at vref, and the row had no
   value; the other three corners ran. The run had not been repeated at tt since the top-plate
   and bridge resets of the drawn core were widened to 4 um. Rerun alone, it stopped at the
   same instant. A largest step of 0.5 ns instead of 2 ns, and alternatively a 1 Tohm shunt at
   every node, each ran to the end (reltol 1e-4 without the bench's 1e-3, and trtol 1, were
   stopped unfinished). The bench now takes the 0.5 ns step and adds no element.

Drivers
-------

Break-before-make margin of 19 ps at ss_hot
   The NAND that drives the PMOS switch gate took gn_b, the node before the gn inverter, so when a
   bit fell the PMOS switch of C2 started to turn on while its NMOS gate was still falling through
   the inverter. The bpdrv bench gave 19.2 ps at ss_hot from the NMOS leaving to the PMOS
   conducting. The NAND now takes gn itself through a sense inverter with a weak PMOS, which
   switches near 0.35 V, and the drivers come in three sizes (bpdrv_large for C2, C3 and C8, bpdrv
   for C4, C5, C9 and C10, bpdrv_small for the rest). The smallest gap is now 52.5 ps (ff_cold) and
   the slowest launch 452 ps (ss_cold, large driver, bit falling).

Settling read on one top plate
   The first DAC step bench read C2's step on top_p alone and gave a time constant of 263 ps at
   ss_hot. The comparator pulls top_n along as top_p falls, through the preamplifier's tail, and
   that slow common part sat in the tail of the step. The 90 to 99 % tail also held a slow pull of
   about 0.4 % from the comparator, and a second calibration reset was too slow through its 0.15 um
   switch to bring the plates back to balance for C8. The bench now steps C8 first, from balance,
   reads top_p - top_n from 50 to 90 %, and prints the error left 1.6 ns after the midpoint apart.
   At ss_hot this gives 132 ps for C2 and 175 ps for C8.

Controller and co-simulation
----------------------------

DAC launch later than its budget at ss_hot
   With the co-simulated controller's delay taken from the kit's Liberty of each corner in place
   of a flat 200 ps, the driver inputs move 1.41 ns after the controller's falling clock edge at
   ss_hot and ss_cold, and the switch gates 1.78 ns after it, against 1.5 ns in the budget
   (convert, extracted core). The slow Liberty alone gives 1.08 ns for the clock tree, the clock
   inversion of the falling-edge registers and clock to Q, before the input and output cells. The
   converter still meets its linearity there, at 1.8 LSB, because the early steps have redundancy,
   but the late settled fractions fall to 0.85. The estimate was pessimistic. With the routed
   controller's delays (0.739 ns at the DAC lines' port buffers at slow, from ``make flow``) the
   switch gates move 1.441 ns after the edge at ss_hot and 1.427 ns at ss_cold, and the fallback
   of the plan's review (a step select registered a cycle ahead) is not needed.

Wide output vector stuck at 0
   A 37-bit output vector of the co-simulation wrapper left every output at 0 with no message,
   because the Icarus interface of ngspice's d_cosim carries at most 32 bits a port. The wrapper
   now has two output vectors of 25 and 12 bits.

Icarus rejected the weight tables
   Icarus 13 takes no array parameters, packed or unpacked. The nominal weights are flat vectors
   read with part-selects.

Planted errors in the last decision passed a code-only testbench
   With nominal weights the estimate is always an odd multiple of a quarter LSB, so decision 12
   and the fractional weight bits never reach the code. The Icarus testbench now also checks the
   internal estimate from all twelve decisions.

Icarus stopped on a list of reals
   Assigning a queue of reals from a literal list (``values = {-300.25, 0.3}``) stops Icarus 13
   with an internal assertion in elab_expr.cc. The logic bench builds its input lists with
   ``push_back``.

Valid came too early for the code reader
   The first controller raised ``valid`` 13.5 cycles after the sampling instant, which the
   measurement script would have paired with the wrong frame. ``data`` now loads at the end of
   cycle 3, so ``valid`` comes 16.5 cycles after its sampling instant.

Outputs to the macro late after the stock clock tree
   The second run of ``make flow`` missed setup by 0.300 ns at the slow corner with the 5 % derate:
   ``sample`` reached its port 1.300 ns and the DAC lines 1.245 ns after the clock edge, against the
   1.0 ns of the launch budget. The tree builder had balanced the ungated registers against the
   clock gates' insertion delay with two delay buffers (0.25 ns at slow). The tree is now built
   with ``-no_insertion_delay`` and the pins that face the analog macro sit on one edge, so the
   gated registers clock up to 0.45 ns later and hold is repaired for that. The third run met
   setup by 0.044 ns (``sample`` 0.956 ns, DAC lines 0.921 ns).

Controller power read 113 mW
   The first power script set the register activities from the VCD in transitions per second,
   where OpenSTA takes them per nanosecond, and the controller came out at 113 mW. They are now
   converted to OpenSTA's time unit, giving 750 uW.

Register activity lost between the RTL and the routed netlist
   OpenSTA's ``read_vcd`` matched only 50 of 2,478 pins, the ports and the gated clocks, because
   synthesis renames the registers' output nets, and the rest fell back to its default activity.
   The register bits are now put on each register's Q pin by its instance name
   (``cycle[3]$_DFF_PN1_``), which covers 66 of the 68 registers. The two that are left are state
   bits added by the synthesis of the state machine. The state is constant in the window, so they
   are static either way.

Controller power over the limit (open)
   The power bench gives 900.6 uW at tt against 800 uW (analog macro 150.6 uW, routed controller
   750.0 uW from OpenSTA at the typical Liberty with the routed parasitics and eight frames of the
   Icarus testbench's activity). The 33 registers clocked every cycle draw 339 uW, about 10 uW
   each, and the 35 behind clock gates 27 uW. The clock tree's 18 ``sg13g2_buf_8`` draw 185 uW.
   The count is within the 40 of the budget, but the registers and tree alone take 1.5 times the
   controller's 250 uW, so the budget's allowance per register is too large for this library. A
   tree of ``sg13g2_buf_4``
   was tried before routing only, where it moved the DAC lines 0.03 ns later at slow, and its power
   was not measured.

Controller power doubled with the calibration RTL (open)
   With the start-up calibration the routed controller has 245 registers, 211 of them behind
   four ``sg13g2_lgcp_1`` gates. The power bench at tt then gave 1777 uW against 800 uW (analog
   macro 150.5 uW, controller 1626.5 uW from OpenSTA at the typical Liberty with the routed
   parasitics and 15 frames after a calibration from the logic bench). The tree builder had
   picked ``sg13g2_buf_16`` for every clock buffer, and the 15 on the ungated clock drew 540 uW.
   The 34 registers clocked every cycle drew 345 uW and the logic 525 uW. The tree is now built
   from ``sg13g2_buf_2`` and ``sg13g2_buf_4`` (``CTS_BUF_LIST`` and ``CTS_ROOT_BUF`` in
   ``flow/config.mk``), and the builder took ``sg13g2_buf_4`` throughout. Estimated with the
   global-route parasitics, the ungated tree fell from 578 to 276 uW and the controller from
   1753 to 1395 uW. That run had not finished routing when this note was written, so no power
   bench figure exists for it yet. The weight registers are unpacked arrays, which Icarus does not
   dump, so 116 registers take OpenSTA's default activity. The DAC registers are left ungated,
   because a clock gate in front of them would add its delay to DAC lines that already miss
   their 1.0 ns at slow.

Calibration RTL misses setup at slow
   The first ``make flow`` with the calibration RTL left a setup slack of -3.565 ns at slow with
   the 5 % derate (``signoff sim signoff/ligaro.toml flow --corner tt``). The worst path runs
   from ``scale_step`` through the weight multiplexer, the 13 by 13 bit product and the
   correction into ``msb_weight``, 9.8 ns against 5.95 ns after placement. Before routing the
   other failing groups were ``residue_sum`` (the LSB search sum taken half a cycle after the
   falling-edge DAC register), ``lsb_weight``, ``remainder``, ``quotient``, ``excess_negative``
   and ``data``. The outputs to the macro also moved later (``sample`` 1.360 ns and the DAC
   lines 1.391 ns at slow). No fix has been made yet.

Weight registers missing from the activity
   Icarus leaves unpacked arrays out of ``$dumpvars`` of a scope, so the 113 weight registers
   had no activity in the VCD and OpenSTA gave them its default. The logic bench now dumps each
   word by name, ``measure/vcd.tcl`` reads the escaped word names (``\msb_weight[0] [12:0]``),
   and ``flow/routed_power.tcl`` maps word w, bit b to the register that synthesis made of the
   flattened array, ``msb_weight[(words - 1 - w) * width + b]``, word 0 at the top as
   ``1_1_yosys_canonicalize.rtlil`` shows. 318 of the 321 registers then took their activity
   from the VCD.

Controller power over the limit with the calibration RTL (open, fourth attempt)
   With the weights' activity and the routed tree of ``sg13g2_buf_4`` the power bench gave
   1182 uW at tt against 800 uW (analog macro 150.5 uW, controller 1031.5 uW:
   ``signoff sim signoff/ligaro.toml power --corner tt``). Summed by cell from OpenSTA, the 34
   registers clocked every cycle draw 343 uW, about 10 uW each at 160 MHz, and the clock
   buffers 260 uW; the 152 sequencer registers draw 89 uW and the 113 weight registers 2 uW. The
   registers clocked every cycle and the tree that feeds them take about 500 uW before any
   logic switches, against the controller's 650 uW share, so the limit needs fewer registers
   clocked every cycle: the 22 DAC registers would have to sit behind a clock gate, whose delay
   the lines to the analog macro cannot spare at slow. The earlier attempts are the two entries
   above (900.6 uW before the calibration RTL, 1777 uW with it) and the estimate with the
   ``sg13g2_buf_4`` tree (1395 uW with global-route parasitics and no weight activity).

Outputs to the macro late again with the calibration RTL
   With 321 registers the tree of ``sg13g2_buf_4`` had four levels between the clk port and the
   registers that drive the analog macro, 0.77 ns at slow, and ``sample`` reached its port
   1.343 ns after the edge with the 5 % derate, against 1.0 ns (setup slack -0.343 ns,
   ``signoff sim signoff/ligaro.toml flow``). Trials of the clock-tree settings on the placed
   design showed that the levels follow the distance between buffers, not the cluster size. The
   outputs now have no port buffer of their own, which saves 0.15 ns, and the tree is built from
   ``sg13g2_buf_4`` and ``buf_8``. With a buffer every 200 um it had three levels of ``buf_8``
   (0.55 ns) and the DAC lines missed by 0.015 ns after routing; with a buffer every 300 um it
   has two, and a trial run of the flow met setup at slow by 0.050 ns (DAC lines 0.938 ns,
   ``sample`` 0.943 ns). The roots of the two large gated trees, the weights' and the
   sequencer's, then drive 32 buffers each against the library's fanout limit of 8, which the
   flow reports (with a buffer every 200 um the weights' root did too); slew and capacitance
   stay within their limits. The ``sg13g2_buf_8`` tree
   costs power: the power bench gave 1260 uW with three levels of it and 1200.2 uW with two,
   against 1182 uW with the ``sg13g2_buf_4`` tree. In the design as committed the clock buffers
   draw 294 uW and the 34 registers clocked every cycle 346 uW.

Scaling write and weight sums missed setup
   With the faster tree the slow corner missed setup inside the controller: by 0.11 ns from a
   weight through the eleven-way select and the correction into the weight being written, and
   then by 0.07 ns from the weights to the sums ``below_held`` and ``total_held``, whose launch
   comes late through the weight gate's tree. The weight being scaled is now held from the
   product's first step. The sums below a weight are used only at the next write, a shot or more
   after the last write they add, and the total is now loaded a cycle later, so the constraints
   give the weights two cycles to these sums. Calibration takes 1,906 cycles (logic bench).

Output cell counted twice in the co-simulation
   With the routed controller's outputs taken at the port, which has no buffer any more, the
   co-simulation still drove the analog macro through a transistor ``sg13g2_buf_2`` for each
   line, so convert launched the DAC 1.64 ns after the falling edge at ss_hot and ss_cold,
   against the 1.5 ns of dac_launch (``signoff sim signoff/ligaro.toml convert -j 4``). The
   bridge now drives each line directly, scaled to the controller's supply so that the lines
   still follow a supply ramp, which gave 1.548 ns at ss_hot. The clock also passed a transistor
   input cell before the bridge, which the routed tree does not have either, since its delay
   counts from the clk port. Without it the launch is 1.377 ns at ss_hot.

Controller power rose with the weights in 1/32 LSB (open)
   The CI run of commit 7f753c6 gave 1411.8 uW at tt in the power bench (analog macro 156.2 uW,
   controller 1255.5 uW), 211.6 uW more than with the weights in 1/16 LSB. Summed by cell from
   OpenSTA on that run's routed design and activity, the 356 registers draw 495.8 uW, the clock
   buffers 288.8 uW and the combinational cells 422.8 uW, of which 370 uW lie in the cone from the
   decision snapshot and the weight registers to the code: the twelve-term sum of the estimate,
   now a bit wider on every term. The snapshot changes once a frame, but OpenSTA propagates
   transition densities through that tree of adders as if its inputs switched independently, so
   its figure for the sum is likely pessimistic; a gate-level simulation with delays would tell,
   and none has been run. Accumulating the estimate one decision a cycle would need 18 more registers clocked
   every cycle, about 10 uW each, so it was not tried. The DNL row needs the finer grid, and the
   power row stays open.

DAC registers missed setup from the sequencer's step
   With the weights in 1/32 LSB the routed controller missed setup at slow by 0.057 ns (``make
   flow``, then ``signoff sim signoff/ligaro.toml flow``). The path ran from the sequencer's
   ``step`` register, whose gated clock arrives 1.35 ns after the edge at the port, through the
   decode of the shot's setup, flip and search steps into the falling-edge DAC registers, half a
   cycle later. The RTL change had not touched it; the placement moved it by 0.1 ns. The three
   decodes are now registers loaded with ``step`` from its next value, so the DAC registers
   read one flag each. The next flow met setup at slow by 0.034 ns, the worst paths now being
   the DAC lines to their ports.

Calibration
-----------

Figures in this section come from the controller RTL around the analog macro model in Icarus,
the logic bench (``signoff sim signoff/ligaro.toml logic --corner tt``) or ``make cal-study``
over 100 draws, unless an entry says it is a calculation.

First-order scaling missed by 0.6 LSB on W2
   The sequence was first written to scale with W' = W - W (S - 511.5) / 512. A LSB segment 5 %
   light makes every measured MSB weight 5 % heavy against it, so S comes to about 538 LSB, and
   the first-order form then leaves a relative error of about (26.9 / 512) squared, 0.28 % or
   0.66 LSB on W2 (by calculation). The controller now divides the excess by the sum bit by bit
   in 16 cycles and takes W' = W - W (S - 511.5) / S, one weight a cycle.

Shots on C7 and C6 alone left the large weights noisy
   The plan put most shots on C7 and C6 because their errors reach every larger weight. After
   the scaling to 511.5 most of that propagation cancels, since the error it adds to each weight
   is close to proportional to the weight. By calculation an error in C7's mean residue moves
   the scaled W7 by 0.57 of it and W2 by 0.32, while C2's own moves W2 by 0.53, so C2 needs
   about as many shots as C7. Repeating the final comparison bought little, because the residue
   left after C12 lies anywhere within plus and minus 0.5 LSB, where a comparator with 0.2 LSB of
   noise saturates, so the error of a shot is set by its last search decision. We take two final
   decisions of 1/8 LSB and 10-cycle shots, 16 a side for C7 and C2 and 8 for the others. Over
   100 draws the stored weights are within 0.036 to 0.046 LSB rms (W4 the worst), 1760 cycles
   after reset release.

A search one step short passed every mismatch draw
   With the planted fault of ``tests/faults/ctrl_search_from_c9.patch`` (every search starting
   at C9, a window of plus and minus 6.75 LSB) all eight draws still calibrated within 0.2 LSB.
   The unswitched C8 adds the same constant to both sides' estimates, and the mirrored side
   takes it out again, so only a residue that no longer fits the window shows. The draws have
   at most 6 mV of offset, 4.5 LSB at the lowest attenuation, and fit. The bench now also
   calibrates with plus and minus 10.5 mV, three times the 3.5 mV sigma of comparator_offset at
   tt, at an attenuation of 0.68 (7.9 LSB), which the full window covers. With the patch those
   two cases fail 9 checks, without it none.

Neighbouring seeds gave the same draw
   Tcl's ``rand()`` is a multiplicative generator, so ``srand`` with seeds 1, 2, 3 gave first
   values nearly in proportion, and the draws' LSB segments came out 0.7, 1.3, 2.0 ... % light in
   a row. ``tests/cases/ctrl_draws.tcl`` now uses its own xorshift64 and drops its first 20
   values after seeding.

Calibration paths missed setup in the flow
   The first run of ``make flow`` with the calibration missed setup by 4.2 ns at the slow corner
   with the 5 % derate, on the weight registers. The scaling multiplied a weight by the quotient
   in one cycle (13 by 13 bits, behind an eleven-way select). It now builds the product by shift
   and add over 13 cycles a weight and writes it in the 14th, and the divider works on a held copy
   of the sum. The next run missed by 2.6 ns on the residue accumulator, which added the LSB
   search straight from the falling-edge DAC registers, half a cycle earlier. The search is now
   held at the end of the shot and added with the second final decision. A third run missed by
   1.7 ns on the measured weight, whose sum of up to eight weights was taken in the write cycle,
   and by 2.1 ns from the weights to the code. The sums below each weight and the total are now
   taken one and two cycles ahead, and the code, which has four cycles from the copied decisions
   to the output register, has a four-cycle path in the constraints. The search, added decision
   by decision from the falling-edge decision register, still had half a cycle and missed by
   0.3 ns, so it is added from a rising-edge copy a step later. Calibration takes 1,905 cycles
   instead of 1,760 (logic bench), within the 2,000 allowed.

Calibration reset too weak for the setup step (found on transistors)
   The first whole-circuit calibration at tt (``make calibration-whole CORNER=tt``, the
   controller RTL co-simulated with the analog macro and the extracted array) stored W7, W6, W5,
   W4 and W3 as 11.5, 25.6, 57.1, 106.0 and 186.4 LSB where the model at the same corner stored
   10.1, 20.0, 40.1, 70.1 and 119.9, and the residues of C4 and beyond sat at the window's edge.
   Each shot's setup moves the smaller capacitors of the measured side from VREF to ground, a
   step of about W(m) on its top plate, and the top-plate and bridge-node resets to vcal and vmid
   had minimum devices, which cannot settle it in the two reset cycles: a small bench of the
   array alone left 1.5 LSB between the top plates after C5's setup step at tt, and 200 LSB
   after C2's at ss_cold, where vcal leaves the device 0.7 V of gate drive. The model resets
   ideally, so it could not show this. Both resets are now 4 um in two fingers of 2 um, which
   leaves 0.012 LSB after C2's step at ss_cold and 0.00005 LSB at ss_hot, and the switch groups
   of the drawn core start 2.4 um further out to make room; the core still passes DRC and LVS
   with the same area.

C2's shots read low at ss_cold (found by calibration_shots, open)
   The first runs of the calibration_shots bench (C7 and then C2 measured on transistors by the
   controller, extracted core) agreed with the model within 0.25 LSB at tt, ss_hot and ff_cold,
   but at ss_cold C2 read -0.625 LSB against the model's 1.00 LSB. Over the six shots the
   reading fell from 1.25 to -0.75 LSB while vcal, pulled down to 0.33 V by C2's first setup
   step, recovered to 0.39 V. Copies of the deck showed the cause to be the top-plate
   calibration reset, which vcal leaves only 0.7 V of gate drive there. With vcal held by an
   ideal source at 0.33 V the shots read 0.5 LSB and at 0.39 V -3.25 LSB. Four times the bridge
   reset alone read -1.25 LSB, twice the top-plate reset with the bridge reset alone 0.25 LSB,
   and twice or four times both resets a steady 0.75 LSB. At the end of each reset the two top
   plates sat within 0.2 mV of each other, so the error is not a difference that the reset
   leaves behind, and we have not pinned down the path by which it enters. Attempts, all with
   the resized comparator:

   .. list-table::
      :header-rows: 1

      * - calibration resets
        - C2 at ss_cold, transistors against model
        - comparator_noise_input at ss_hot
      * - 4 um (first run, comparator before resizing)
        - -0.625 against 1.00 LSB
        - 0.240 LSB
      * - 8 um in four fingers
        - 0.31 against 1.08 LSB, still drifting
        - 0.247 LSB
      * - 16 um in eight fingers
        - 1.25 against 1.47 LSB, the same in every shot
        - 0.256 LSB

   The 16 um resets met the row at every corner in the CI run of commit a066882 (0.22 to
   0.31 LSB), but they add about 26 fF to each top plate, which lowered the attenuation from
   0.729 to 0.702, and in the same run the convert bench at ss_hot gave codes 360 and 663 at
   -30 and +30 % against the model's 358 and 665, 2 LSB apart against the specification's
   1 LSB. The resets are back at 4 um, which keeps both rows of the specification, and the row
   stays open at ss_cold. Had the whole calibration run at ss_cold with them, W2 would have been
   stored about 1.7 LSB heavy. A reset gate driven above VDD during the calibration, which adds
   no junction to the top plate, is the next step.

Comparator
----------

Late decisions repeated the early ones at ss_cold
   In the first cut the convert bench gave 43, 360, 663 and 980 at ss_cold for -90, -30, +30 and
   +90 %, a line error of 4.2 LSB. The bleed sinks take most of each branch current, so for an
   input above about 20 mV at ss_cold the off-side input device carries less than its bleed, that
   output falls to 0 V and its diode turns off. When the residue becomes small again the output
   climbs back on the little current left over, which takes several nanoseconds. Each fall of
   the comparator clock also pulls about 7 fC out of each preamplifier output through the
   StrongARM pair, which the diodes cannot return. The recovery bench (large first residues,
   then half-LSB residues of the other sign, DAC steps launched 1.5 ns after each falling edge)
   showed 4 wrong late decisions at ss_cold, always decision 5 after a 39.5 LSB residue.

   Attempt 1 put rhigh resistors in place of the diodes and bleeds. The recovery bench then
   passed at every corner, but the specification asks for a diode-loaded preamplifier, so it was
   not taken.

   Attempt 2 keeps the diode loads and adds the equaliser cell, a switch across outp and outn
   that is closed from just after the clock falls until the DAC has moved. The pulse comes from
   the comparator clock through an RC delay and a NOR gate. While it is on, neither output can
   run away, and the preamplifier starts every decision from a balanced state, so nothing of the
   previous residue is left. The recovery bench shows no wrong decision at any corner, and the
   convert bench gives 52, 358, 664 and 971 at ss_cold (0.41 LSB) and 52, 358, 665 and 971 at tt
   (0.30 LSB), schematic.

Latch kick onto the preamplifier
   The StrongARM's tail rises with the clock and lifts the preamplifier outputs by 20 to 85 mV
   while the latch integrates, which lowers the preamplifier's gain in that window. Dummy PMOS
   devices on the preamplifier outputs, driven by the latch's inverted clock, were tried to
   cancel this. They switch about 30 ps ahead of the tail, so the outputs dipped by 30 mV and were
   still moving through the window, and the dummies were left out. The equaliser removes the
   memory that the fall kick used to leave, and the noise bench measures the gain in the window
   instead of assuming the DC gain.

Clear pulse ended before the DAC moved at ff_cold
   With the slower, lower-noise preamplifier below, the first clear pulse ended 1.36 ns after the
   fall at ff_cold, ahead of the DAC step at 1.5 ns, and the recovery bench showed 4 wrong
   decisions there. The RC node was also not emptied while the clock was high, so with a longer
   resistor the pulse vanished at ss_cold. A reset device now empties the ramp capacitor while
   clk is high, a wide first inverter keeps the resistor in charge of the delay, and the pulse
   ends 1.6 ns (ff_cold) to 2.8 ns (ss_cold) after the fall. The spread comes mostly from the
   inverter threshold and the resistor over the corners.

Equaliser burned 25 uW
   A 100 fF ramp capacitor charged every cycle took 25 uW at tt. A 24 fF capacitor with a 62 kohm
   rppd resistor brings it to about 15 uW, much of which is the resistor's own capacitance and
   the crossing current of the inverter on the slow ramp.

Noise referred through the wrong gain, and too high at the converter's input
   The latch's noise used to be referred through the preamplifier's DC gain. The comparator_noise
   bench now also runs the clocked comparator at plus and minus 0.43 mV, takes the mean
   preamplifier output over the latch window, and refers the latch's part through that gain.
   It also puts the cdac cell on a second comparator and swaps C2 on both sides about 0 V, which
   gives the attenuation (0.72 to 0.79), and prints the noise at the converter's input.

   The first cut's comparator gave 533 uV and 0.363 LSB at ss_hot. The attempts, all at ss_hot
   with the schematic:

   .. list-table::
      :header-rows: 1

      * - attempt
        - change
        - noise at the input
      * - 1
        - bleed of ten bias units instead of nine, gain 2.2
        - 0.326 LSB
      * - 2
        - and 30 fF of MIM capacitance on each preamplifier output
        - 0.288 LSB
      * - 3
        - and 45 fF, latch tail switch 2 um, latch pair 12 um
        - 0.243 LSB, but the clear pulse then ends too early at ff_cold
      * - 4
        - clear pulse lengthened to hold ff_cold
        - 0.271 LSB
      * - 5
        - small ramp capacitor, pulse ends 0.13 ns earlier at ss_hot
        - 0.262 LSB

   Attempt 5 is the design. It meets 0.25 LSB at tt (0.206), ss_cold (0.178) and ff_cold
   (0.184) but not at ss_hot, where the preamplifier (tau 0.68 ns) has the least time between
   the end of the clear pulse and the latch window and keeps 67 % of its DC gain there. Doubling
   the latch's integration capacitors gave 0.25 LSB in attempt 3 but costs about 9 uW in the
   latch, which is already over its share. A clear pulse whose end tracks the clock period
   rather than a fixed delay would give ss_hot back its time. In the end a sixth change met the
   row: the bleed resized against the offset raised the preamplifier's gain, and the noise at
   ss_hot fell to 0.240 LSB (entry on the offset below).

Decision slower at ss_hot
   The narrower latch tail switch lengthens the integration window for less noise, and the
   decision at half an LSB now takes 1.29 ns at ss_hot (1.60 ns at ss_cold) against 1.2 ns in the step budget. The
   controller still captures 1.8 ns later, on the falling edge.

Bias kicked by the hold step
   The hold step lifts the preamplifier's tail node by 0.44 V, which pulls vbp up through the
   tail device and lowered the tail current by about 18 % at tt, recovering over 150 ns.
   A 0.85 pF MOS capacitor from vbp to vdd limits the drop to 7 to 18 % over the corners (recovered within 2 % after 210 to 460 ns); with
   1.7 pF the start-up at ss_cold took 1.93 us, too close to its 2 us limit. The start-up bench
   now loads the preamplifier with the StrongARM and the equaliser, applies the hold step and
   bounds the final tail current.

Comparator offset above 5 mV
   Over 8 mismatch seeds at tt the offset ranged from -5.7 to +5.8 mV (sigma 3.5 mV,
   comparator_offset, schematic). The kit draws threshold and length mismatch once per device
   from its whole gate area, so the bleed's narrow fingers did not matter, only its 4 um2 of
   gate. With mismatch left on one part at a time, the preamplifier gave about 1.5 mV, most of it
   the bleed, the latch's input pair about 2.0 mV and the rest of the latch 0.7 mV. The bleed is
   now eleven units of 0.8 um by 2 um instead of ten of 0.4 um by 1 um, and the bias cell's MN1,
   MN2 and MS2 use the same unit. The diodes then carry about 16 % of the branch, and the DC gain
   rises from 2.4 to 3.3 at tt and from 2.2 to 2.7 at ss_hot, which divides the latch's part by
   as much. The output capacitors shrink from 45 fF to 19 fF to keep the pole at 0.70 ns at
   ss_hot. We kept the latch pair at 12 um by 0.13 um, because the comparator_noise bench holds
   its own copy of it. The offset is now -3.9 to +3.9 mV over the 8 seeds (sigma 2.5 mV,
   schematic). On a second draw of 8 seeds (``--seed 2``) it is -6.0 to +3.4 mV (sigma 3.2 mV),
   against -8.2 to +5.4 mV (sigma 4.6 mV) before, so the row holds on its seeds but not on every
   draw. A longer latch pair, with the noise bench's copy changed alike, is the next step. First
   attempt on the row.

   The noise at the converter's input falls at every corner, because the window gain rises
   (1.78 at ss_hot). comparator_noise gives 0.240 LSB at ss_hot, 0.183 at tt, 0.155 at ss_cold
   and 0.161 at ff_cold (schematic comparator, extracted DAC core), so that row is now met at
   ss_hot as well. Decisions at half an LSB take
   1.27 ns at ss_hot and 1.51 ns at ss_cold (comparator_hold, schematic). The tail current at
   ss_cold falls from 16.5 to 16.1 uA (startup, schematic) because the constant-gm core now uses
   2 um long NMOS, and the latch still draws 33.1 uW at tt.

Bleed ratio drifted over corners
   The bleed sources had 3 um fingers against a bias reference of one 1 um finger, so at ss_cold
   the diode loads kept only 16 % of the branch current. The tail and bleed sources are now
   built from fingers identical to the bias units.

Preamplifier too slow at ss_hot
   A 2.5 um long bleed device went into triode and added about 17 fF to the output, giving a time
   constant of 0.34 ns at ss_hot. Bleed and bias NMOS are now 1 um long and the core was resized,
   which gives 0.2485 ns. Since the equaliser balances the outputs before every decision, the
   preamplifier no longer has to forget the last residue within the step, and it is now slower
   on purpose (0.68 ns at ss_hot, 45 fF on each output) for a lower noise bandwidth.

Noise too high at ss_hot with an rppd bias resistor
   The constant-gm current barely rose with temperature. The bias resistor was then made an
   rhigh, whose negative temperature coefficient raises the current when hot. It is an rppd again
   since the preamplifier's diodes were changed (entry on noise at 125 C below).

Noise integral dominated by induced gate noise
   Integrating the .noise output to 200 GHz let the induced gate noise of the PSP model, which
   rises with frequency squared, dominate. The spectrum is now weighted by the latch's
   integration window, a sinc squared over the time the latch's internal node takes to rise
   from 0.02 V to 0.4 V, measured in the same deck.

Bias start-up stalled at ss_cold
   The start-up device turned off while vbn was still near 0.3 V, and the pull-down was too weak
   against the 75 um tail gate, so the start-up took 912 ns. Resizing both brought it to 447 ns.

Latch too slow with large NOR gates
   Large NOR gates loaded the StrongARM outputs and the decision took 1.28 ns at ss_hot. Smaller
   NOR gates give 1.07 ns.

Hold bench applied the wrong input
   The first hold bench took its operating point with the bottom plates at the positive step, so
   half its cycles saw about 0 V, and a 10 Gohm bias path let 15 pA of gate leakage lift the
   common mode to 0.18 V. The bench now starts the bottom plates at zero, uses a 100 Mohm path,
   and prints the input it applied.

Noise at 125 C with fast and typical transistors (found by the model rows at 125 C)
   The sign-off corners reach 125 C only with slow transistors at 1.08 V. With fast and typical
   transistors at 125 C the model gave 9.05 to 9.24 bits (row ``enob_hot``, the circuit of
   commit bfcc88d), and comparator_noise gave 0.407 LSB at the converter's input at ff, 1.32 V,
   125 C against 0.183 at tt. The bias resistor was an rhigh, whose fast corner and heat both
   lower it, so the tail rose from 41 uA at tt to 134 uA there. The larger cause was the bleed.
   At 125 C the diode's VGS falls to 0.21 V while the bleed's saturation voltage rises to 0.33 V,
   so the bleed went into triode, its drain conductance loaded the outputs and the diodes took
   27 % of the branch. The preamplifier's gain fell from 3.34 to 1.50, and the latch's noise
   reached the input nearly undivided (op points of bias and preamplifier, and comparator_noise,
   schematic with the extracted core).

   Attempt 1 lowered the tail alone, with the rhigh 27, 36 and 48 um long. At ff, 1.32 V, 125 C
   the tail fell to 82, 55 and 38 uA, but the gain stayed at 1.66 to 1.80 and the noise at the
   input at 0.369 to 0.377 LSB, and ss_hot went to 0.249 to 0.307 LSB. Attempt 2 tied the pair's
   bulks to vdd, whose body effect lifts the tail node by about 0.1 V, and used 4/0.5 um diodes,
   whose higher VGS keeps the bleed saturated. That gave 0.277 LSB with the rhigh bias and 0.263
   with an rppd of 100 um, the gain still 2.9 at ff, 125 C. Attempt 3 is the design: diodes of
   4/2 um, whose VGS moves little with temperature, output capacitors of 10 fF for the slower
   diodes, and an rppd of 1/220 um, whose spread is the kit's smallest. The tail is now 24 to 48
   uA over the sign-off corners and 56 to 74 uA at 125 C with fast or typical transistors (startup),
   the DC gain 4.9 to 6.1 everywhere, and the noise at the input 0.117 to 0.166 LSB on the
   sign-off corners and 0.170 to 0.194 LSB at 125 C (comparator_noise). The decision at half an
   LSB takes 1.63 ns at ss_cold against 1.51 ns before (comparator_hold), because the higher
   output common mode gives the latch's PMOS pair less drive. The offset over the 8 seeds at tt
   is now -2.45 to 2.42 mV, against -3.9 to 3.9 (comparator_offset). The model gives 9.38 to
   9.45 bits at 125 C (``enob_hot``) and 9.44 to 9.56 over the sign-off corners. Note that the
   rppd bias was tried once before and dropped (entry above): the earlier preamplifier needed
   the current to rise with heat, which the present one does not.

'Timestep too small' on clock edges
   Bare sources on supply pins stopped the comparator benches at ff_cold and tt. The comparator
   benches feed their supplies through 0.5 ohm with 20 pF of decoupling, as a chip's supply net
   would.

Layout
------

The capacitive DAC core is drawn by ``layout/cdac.tcl`` in Magic and signed off on its own by
``signoff/cdac.toml``. Figures below come from its ``dac`` bench on the extracted array
(capacitance only), except where a schematic is named.

No Via4 under a MIM plate
   The first unit tapped its bottom plate with a Via4 inside the Metal5 margin. The kit's rule
   MIM.i keeps Via4 0.81 um from the MIM, further than the generator's 0.6 um margin, so each
   unit now has a Metal5 tab on its outer side with the via on it, and the column pitch went from
   4.0 to 4.4 um.

Generated switches below 1 um failed DRC
   The device generator puts the gate contact 0.22 um from the channel, which on the narrow
   devices left Metal1, Metal2 and Via1 too close to the dog-bone diffusion contacts (M1.b, M2.b,
   V1.b) and their Metal1 under the minimum area (M1.d). Devices under 1 um are now generated
   with the gate contact 0.42 um out, the source and drain stripes are lengthened away from the
   gate, and the Via2 to each rail sits 0.25 um from the device centre so that Metal2 covers its
   ends (V2.c1).

Sub-array with the wrong unit counts
   The first placement table of the LSB sub-array was written out by hand and LVS found C8 with
   8 units, C9 with 4 and C11 with 1, against 10, 6 and 2, and 20 termination units. The table
   was written again as one half and that half's point reflection, which gives every count.

Bottom-plate lines far heavier than estimated
   The schematic allowed 2 fF of routing a unit (14 fF for C2). Extracted, the C2 line carries
   169 fF, 78 fF of it to the C3 line beside it, because every line of a row runs under the row's
   plates at the minimum Metal4 spacing, and the C12 line carried 43 fF. The LSB lines now sit
   0.6 um apart (0.47 um in the main array, where eight lines share a plate) and the bus and stair
   lines 1.1 um apart, which brought C8 from 118 to 96 fF and C12 to 30 fF. The load on the
   bottom-plate switches is still several times the estimate, so their settling must be judged in
   the whole converter. There the worst DAC residue at an evaluation edge is 0.456 LSB at tt and
   0.368 LSB at ss_hot, and the power bench at tt shows VREF drawing 22.2 uW against 14.8 uW with
   the schematic's estimates, the wiring charged at every switching (convert and power on the
   extracted core).

LSB segment lighter after extraction
   The bridge node carries 66 fF of wiring, 31 fF of it to ground, and the LSB weights come out
   about 5 % light (C8 4.76 LSB at tt against 5). The segment then covers 1.44 LSB beyond C7
   instead of 2. The LSB lines themselves have no extracted capacitance to either top plate,
   because the sub-array's top plates are the bridge node and the top-plate risers run at least
   6 um from the nearest LSB line.

Comparator load bent the measured weights
   With the comparator's input pair on the top plates during the weight steps, its gate
   capacitance followed the 0.33 V step of C2, and C2 came out at 236.8 LSB at ss_cold against
   241 at tt. The converter decides on charge with equal loads on both sides, so the weight run
   now biases the pair off, and the residue of the line run is read against a step of the spare
   C12 at the end of the search, where the comparator load is that of the last decisions.

Vector files written from a transient plot
   ``wrdata`` with ``wr_singlescale`` refused vectors made in a transient plot, and without it
   wrote the time scale and memory past the vectors' end. The bench keeps its results in the
   constant plot and writes them from a plot of their own. ``compose`` also read the input list
   -0.9 -0.3 as one difference, so the inputs are set element by element.

C8's step slow on the extracted core at ss_hot
   The dac_step bench read 262 ps for C8 at ss_hot on the extracted core, and 3.1 % of the step
   was still left 1.6 ns after its midpoint. Copies of the deck with one thing changed at a time
   ruled out the driver (an ideal 20 ps gate edge read 263 ps), the comparator's input (286 ps
   without it), the bridge node's 31.6 fF to ground (259 ps) and the calibration resets (262 ps).
   The cause is the switches. C8's bottom plate took 420 ps from 50 to 90 %, because its 0.8 um
   NMOS drives about 96 fF of extracted line besides its share of C8, and the top plate ran
   ahead of it and overshot by 11 %. C8's line also kicks its neighbours (37.7 fF to C9's line,
   5.3 fF to C7's), which pulled C7's plate down by 42 mV behind its 0.24 um PMOS, and their slow
   return was the 3.1 %. C8's NMOS is now 1.6 um and C7's PMOS 0.48 um on both sides. At ss_hot
   C8's plate settles with 191 ps and 0.14 % is left at 1.6 ns. The row reads 217 ps at ss_hot
   and 186 ps at ss_cold, both set by C2 (dac_step, extracted core). Note that C8's top-plate
   step now overshoots by about 46 % and is back within 0.1 % a nanosecond after its midpoint, so
   the bench's 50 to 90 % reading for C8 (32 ps) is no time constant. First attempt on the row.

LSB segment light against the MSB segment (open)
   With no mismatch the dac_weights bench gives the LSB segment 0.951 of its nominal weight
   against the MSB segment at tt (0.948 to 0.954 over 8 seeds), about 0.56 LSB over the segment,
   which calibration does not measure. The bridge node's 15 fF of wiring and the junctions of its
   reset switches load the node. The bench scales each segment by its own sum, so its weight
   errors show mismatch only, and prints the segment's gain apart.

Model
-----

Figures below come from the real-number model (``doc/model.rst``) with its parameters from the
block simulations of the ``model`` bench on the extracted array.

Uncalibrated weights cost 0.5 bit
   With the controller's nominal weights (the calibration sequence is not built yet) the model
   gives ENOB 9.03 bits at tt (``signoff sim signoff/ligaro.toml model --corner tt``). The same
   parameters give 9.19 bits with the noise off and 9.51 bits with ideal weights and the noise
   on, so the weights cost about half a bit. The LSB segment is 4.2 % light
   (``lsb_segment_gain`` 0.958, C8 4.79 LSB against 5) and the extracted MSB weights sit up to
   0.23 LSB from nominal on the 511.5 scale. Calibration must therefore scale the LSB segment as
   well as measure C2 to C7.

Model bench decided nothing under mismatch
   In five of eight mismatch seeds at tt every code was 1023. comparator_hold drives half an LSB,
   which cannot flip a comparator with several mV of offset, so its failed measure printed a
   decision time of 1e9 ns, and the model's comparator output never changed. In one more seed
   dac_step found no operating point. Both timing benches now run on the corner's header without
   the mismatch libraries, and ``model/blocks.tcl`` refuses a decision or launch time outside
   its half of the cycle. The first run also lacked refgen in the bench's cell list, which
   dac_step needs.

Parameter lines read as garbled in Verilator
   Verilator's ``$sscanf`` returns -1 when the format asks for more fields than a line holds,
   where Icarus returns the count matched. The parameter reader now asks for two fields and
   counts the words of the line itself, so both simulators refuse a third field alike.

Full-scale ends one code short after scaling to 511.5
   Charge conservation makes the true weights on the input's scale add up to 512, because the
   input is sampled on the same capacitors that the DAC switches. Weights scaled to add up to
   511.5 give the converter a gain of 511.5 / 512, so an input at -99.9 % of full scale converts
   to code 1 and +99.9 % to 1022 in the model with ideal weights and no noise (codes 0 and 1023
   need -99.95 % and +99.95 %). The model bench prints both codes (``code_minus_999``,
   ``code_plus_999``) for the calibration to be judged against.

DNL over mismatch at tt after calibration (found when the model took each side's weights, open)
   On the circuit of commit c6eabd4 row ``dnl`` reads 0.442 to 0.623 LSB over the 8 mismatch
   seeds at tt, 0.6234 at seed 4, all of it at the thresholds of C4 (``dnl_c4_lsb``; model, CI
   run of commit c6eabd4). It had missed at seed 1 on the circuit of
   commit bfcc88d (0.602) once the model switched each side with its own weights.

   The cause first given, that the calibration stores the mean of a capacitor's P and N shots,
   does not hold. A conversion switches every capacitor on one side only, P for a decision of 1
   and N for 0, so the estimate takes -Wp or +Wn of it; with the mean stored, both are off by the
   same (Wp - Wn) / 2, and every code moves by the same sum whatever the decisions. A replay of
   the search in Python (written for this study, not kept in the project) on seed 4's parameter
   file gives 0.440 LSB with the mean of the true weights and with each side's own.

   The cause is the conversion's inner step. C12, the last switched step, is 0.48 LSB on the
   input's scale (the LSB segment is 4.5 % light), so even with exact weights each code edge lies
   up to 0.24 LSB from its place, and the replay gives 0.40 to 0.51 LSB over the 8 seeds. A code
   edge whose two neighbouring intervals sit nearly across a code boundary then moves half a step
   for an error of a few hundredths of an LSB in a stored weight. At seed 4 the stored W5 is
   40.1875 against a true 40.242. With every other weight at its true value the replay gives
   0.440 for W5 at 40.21875 and 0.624 at 40.1875; with the others as stored (W3 1/32 LSB heavy)
   W5 must reach 40.25 to come down to 0.536. W5 is the mean of 16 shots with 0.13 LSB of comparator
   noise a decision and 0.08 LSB of kT/C noise a shot, and the model's own calibration at seed 4
   stored it at 40.1875 for one of its noise seeds 1 to 12 (the bench's is 4). Replaying the
   shots with the seeds' own noise, offset and weights over 50 noise draws each, 28 % of the
   calibrations at seed 4 and 5.5 % over the 8 seeds read above 0.6 LSB.

   Attempts, each judged by that replay (50 noise draws at each of the 8 seeds at tt, 400
   calibrations; today 5.5 % above 0.6 LSB, and 1.5 % at ss_hot), and the two built in the
   controller also by the model bench at tt and ss_hot over the 8 seeds (``signoff sim
   signoff/ligaro.toml model --corner tt,ss_hot --samples 8``):

   .. list-table::
      :header-rows: 1

      * - attempt
        - replay, calibrations above 0.6 LSB at tt
        - built
      * - 1. each side's weights, the comparator offset from a shot of its own
        - the same codes shifted by one constant; 0.440 at seed 4 either way
        - no
      * - 2. 16 shots a side on C6 and 8 on C2, the same calibration length
        - 5.0 %
        - model 0.444 to 0.623 at tt (seed 4 unchanged, its W5 the same) and 0.442 to 0.551 at
          ss_hot; ENOB 9.41 to 9.56
      * - 3. the last decision weighing half of C12's stored weight instead of 1/4 LSB
        - 3.8 % (1.0 % at ss_hot)
        - with attempt 2, model 0.444 to 0.623 at tt and 0.442 to 0.551 at ss_hot, seed 4
          failing with its W5 whatever the last weight; ``make flow`` missed setup at slow by
          0.67 ns (target to below_held, through 45 buffers that the repair put on target), and
          without attempt 2 the repair
          after clock-tree synthesis left the code register 0.97 ns short, where the run was
          stopped
      * - 4. the LSB segment's termination at 13, 17 or 19 units instead of 15 (segment gain
          1.00, 0.91 or 0.87)
        - 3.5, 5.2 and 2.8 %
        - no

   None moved seed 4, whose W5 draw fails whatever the rest, and the best lowered the share
   from 5.5 to 2.8 % (22 and 11 of 400 calibrations, about twice the replay's own scatter), so
   none was kept and the controller is as it was. A finer inner step, a thirteenth decision or a smaller C12, would lower the floor
   of 0.48 LSB, but the specification fixes twelve steps; four times the shots would halve the
   weights' noise but do not fit in 2,000 cycles. The row stays in ``signoff/pending`` with its
   figure. At ss_hot the 8 seeds give 0.442 to 0.569 LSB (``dnl_hot_mismatch``, met).

DNL above 0.6 LSB at two mismatch seeds after calibration
   After the calibration was built, the model's ramp gave 0.59 LSB at tt without mismatch and
   0.45 to 0.63 LSB over 8 mismatch seeds, 0.602 and 0.631 at seeds 2 and 3 (``signoff sim
   signoff/ligaro.toml model --corner tt``), although every stored MSB weight was within 0.05
   LSB of the true one. The conversion resolves 0.5 LSB inside (C12 and the last decision), so
   each code edge sits on a threshold up to 0.25 LSB from its ideal place, and with any weights
   off the nominal grid the ramp's DNL reaches about 0.44 LSB even when the stored weights
   equal the true ones (a static replay of the search in Python on the bench's tt parameter
   file, which gives the model's 0.592 from its stored weights). The rest came from the LSB
   segment: its weights are not measured but scaled, and on a grid of 1/16 LSB they rounded by
   up to 1/32 LSB (C10 1.9375 for 1.911), which alone lifted the replay to 0.51 LSB. The
   weights, the residues and the estimate are now held in 1/32 LSB. A model built from that RTL,
   run on the bench's parameter files of tt and of mismatch seeds 1 to 8, gave 0.44 LSB at tt
   and at most 0.52 LSB at any seed, with the model then taking side P's weights for both sides.
   First attempt on the row.
