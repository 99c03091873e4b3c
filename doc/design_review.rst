Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second
reading of the plan and the specification added five cases later. The table keeps each finding
with its failing case, its severity, the fix that went into the design, and the test or run that
covers it. Where that test or run does not exist yet, the table says so, and the item stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A comparator pair sized for low noise adds 50 to 330 fF to each top plate. With top-plate
       sampling the full scale would shrink to 1.6 to 1.75 Vppd, so the plus and minus 90 % inputs
       clip.
     - serious
     - Bottom-plate sampling, so input and DAC steps are attenuated alike and the full scale
       stays 2 VREF whatever the top-plate parasitic.
     - ``convert`` at every corner on the extracted DAC core, with its extra frames at plus and
       minus 100 % that must give codes 0 and 1023 (rows ``full_scale_low`` and
       ``full_scale_high``). ``sampler`` prints the top-plate capacitance.
   * - 2
     - At +90 % input the bridge node falls below ground and turns its reset switch on, moving
       about 25 LSB of charge.
     - serious
     - Bridge nodes reset to vmid (VREF/2) during track, and must stay within -0.1 V and
       VDD + 0.1 V.
     - ``convert`` prints the bridge nodes' lowest and highest voltage over conversions at
       -90 to +100 % at every corner, ff_cold and ss_hot included (row ``bridge_range``).
   * - 3
     - About 150 flip-flops clocked at 160 MHz burn 0.56 to 0.96 mW before any data toggles.
     - serious
     - Weights, calibration state and output register behind sg13g2_lgcp_1 gates, at most 40
       flip-flops clocked every cycle.
     - The controller instantiates the gates. ``make synth-ctrl`` (Yosys) counts 34 flip-flops
       clocked every cycle and 323 behind the gates, and fails above 40; the ``flow`` bench
       prints the same counts for the routed controller. The ``power`` row adds the routed
       controller from OpenSTA and misses (pending).
   * - 4
     - Sixteen readings on a 1 LSB grid leave a grid bias of up to 0.14 LSB, and all 8 seeds pass
       DNL together only about 30 % of the time.
     - serious
     - Half-LSB search resolution, windowed searches, the last comparison repeated on the held
       residue, most repetitions on C7 and C6.
     - The ``logic`` bench (row ``logic_bench``) calibrates eight mismatch draws of the model
       with noise, offsets of both signs and at three sigma, and holds every stored weight within
       0.2 LSB of the model's. Its noise-free case, with every residue 0.25 LSB from a threshold,
       must store the weights exactly. ``make cal-study`` gives 0.032 to 0.041 LSB rms for the
       MSB weights and 0.010 to 0.018 for the scaled LSB segment over 100 draws, with the
       weights held in 1/32 LSB. The model's ENOB and DNL rows judge the result after
       calibration (in the CI run of commit c6eabd4 ENOB is met and DNL misses at one seed at tt).
       The ``model`` bench prints stored minus true weights of C2 to C7 (``weight_error_c2_lsb``
       and so on) at every corner and seed, and ``tests/cases/afe_c7_near_threshold.txt`` is a
       noise-free model case with C7 off its nominal weight.
   * - 5
     - Rounding calibrated weights to a 1 LSB grid makes codes 511 and 512 up to 1.45 LSB wide.
     - serious
     - Redundancy vector resolving half an LSB (240 ... 1, 1/2), rounded only at the output.
     - The controller computes the code from weights with five fractional bits. The model ramp
       runs with the noise off and prints the largest DNL at the thresholds of each MSB
       capacitor (``dnl_c2_lsb`` to ``dnl_c7_lsb``). After calibration it reads 0.44 to 0.62 LSB
       over 8 mismatch seeds at tt (model, CI run of commit c6eabd4; row ``dnl``), missing 0.6 LSB at
       seed 4 (``signoff/pending``).
   * - 6
     - Calibration starting 800 ns after reset, before the bias has started, stores W7 as 19
       instead of 12.
     - serious
     - The controller waits 448 cycles (2.8 us) after reset before it measures anything.
     - ``startup`` shows the bias settling at every corner. The ``logic`` bench calibrates with
       the model's comparator dead for the first 2 us and checks the first top-plate reset comes
       after the wait. The whole-circuit start-up at ss_cold with rst_n released at 90 % of VDD
       (Crossings) found the bias settling 2.55 us after the release, longer than the old wait
       of 336 cycles. That crossing has not been run again with the 448-cycle wait (pending).
   * - 7
     - On slow Liberty the DAC moves about 1.6 ns after the falling edge and has 1.5 ns left to
       settle.
     - moderate
     - DAC launch at most 1.5 ns after the falling edge, DAC and preamplifier tau at most 0.25 ns
       at ss_hot.
     - ``convert`` prints the settled fraction of the top plates at each evaluation edge for
       every capacitor and the DAC launch at every corner (row ``dac_launch``, findings of the
       review of the first cut, 14). With the routed controller's delays the launch is 1.408 ns
       at ss_hot and at ss_cold (CI run of commit c6eabd4), so the fallback is not
       needed.
   * - 8
     - A NAND SR latch behind a PMOS-input StrongARM loses the decision 0.3 ns after clk falls.
     - moderate
     - NOR SR latch.
     - ``comparator_hold`` at plus and minus 0.5 LSB, at every corner (row ``comparator_hold``).
   * - 9
     - Cross-coupled dummies on the top plates leak 10 to 20 LSB over the hold when fast and hot.
     - moderate
     - Bottom-plate sampling leaves no input-connected device on a top plate, and the top-plate
       switches are short and narrow.
     - ``sampler`` prints the top-plate drift over a 12-cycle hold at every corner. With the real
       comparator on the top plates it reads 0.65 to 5.2 LSB, which is the comparator's input
       charge moving rather than leakage (it read 0.001 to 0.004 LSB with a linear stand-in). At
       the fast, 125 C, 1.08 V crossing convert gives the same codes as at tt (Crossings).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Rule for the design
     - Status
   * - 1
     - The model has no comparator offset, so calibration windows sized for the residue alone
       clip on a part with a few LSB of offset and store W7 too high.
     - The model takes each seed's comparator offset from the block simulation, and every
       calibration window covers the residue plus that offset in both signs.
     - Every window is plus and minus 11.75 LSB. The ``logic`` bench calibrates with offsets of
       up to 6 mV of both signs in its draws and with plus and minus 10.5 mV at an attenuation of
       0.68 (7.9 LSB), and the planted fault that starts the search at C9 fails those two cases.
       The model reads ``offset_uv`` from comparator_offset at each corner and seed.
   * - 2
     - No bench runs calibration on transistors, and nothing orders cal_reset against the
       capacitor flip, so the residue could drain into vcal.
     - cal_reset falls at least half a cycle before the flip. A short transistor bench with the
       real controller measures C2 and C7 on both sides and compares the residues with the model.
     - cal_reset falls a whole cycle before the flip, which the ``logic`` bench checks for every
       shot. The ``calibration_shots`` bench runs the shots on C7 and then C2 on transistors with
       the real controller at every corner, three pairs each, and row
       ``calibration_shot_agreement`` holds the mean residue of each within 0.375 LSB of the
       model's from the block decks at the same corner. It misses at ss_cold, where the
       top-plate calibration reset is too weak (pending, design notes, Calibration). ``calibration_whole`` in the crossings
       runs the whole calibration on transistors at tt, prints each capacitor's residues on both
       sides next to the model's, and holds the stored weights within 0.25 LSB of the model's
       (0.156 LSB on commit 7f753c6, outside CI, Crossings).
   * - 3
     - The routed controller's clock-to-output delay is in no bench, so DAC settling can fail hot
       and slow while every row passes.
     - The 1.5 ns launch budget is split between the controller and bpdrv, the flow constrains
       clock-to-output with the clock tree, and convert applies the routed slow-corner delays to
       the co-simulated outputs.
     - The ``flow`` bench prints each output group's clock-to-output delay at the slow, typical
       and fast corners (DAC lines 0.966 ns at slow, within 1.0 ns), and ``make flow`` writes the
       co-simulation's delay of each supply from them. convert launches the DAC 1.408 ns after
       the falling edge at ss_hot and at ss_cold (CI run of commit c6eabd4).
   * - 4
     - Calibration measures the MSB weights against a light LSB segment, so they grow and codes
       saturate at about 0.964 V.
     - After calibration every weight, the LSB segment's included, is scaled so that the
       weights add up to 511.5, and the model checks calibrated codes near both ends.
     - The controller scales all eleven weights to 511.5 LSB. The ``logic`` bench calibrates a
       model with a LSB segment 5 % light and no offset, and plus and minus 99.9 % of full scale
       must give codes 1023 and 0.
       The ``model`` bench prints the codes at -99.9 and +99.9 % of full scale after calibration
       at every corner (Design notes, Model).
   * - 5
     - Benches use the schematic DAC with an estimated bridge wire load while the acceptance
       depends on the extracted one.
     - convert, sampler, power and the model's block simulations use the extracted cdac at every
       corner, and a configuration of kind analog holds its DRC, LVS and extracted weights.
     - ``signoff/cdac.toml``: DRC, LVS and the ``dac`` bench on the extracted core at every
       corner (row ``dac_linearity``, with the weights, the LSB segment's redundancy and the
       wiring printed). Every bench of ``signoff/ligaro.toml`` simulates the extracted core. The
       model's block simulations run on the extracted core too.

Findings of the review of the first cut
---------------------------------------

The first cut was read again with the recorded waveforms of its CI run. Each finding below has its
fix and the row or run that covers it. Figures are from the schematic with the extracted DAC core
unless the row says otherwise, and the runs are named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss_cold decision 5 read a residue of -10 LSB as positive and the later steps repeated it
       (line error 4.197 LSB). The bleed sinks pulled an overdriven diode load off, and each fall
       of the comparator clock drew about 7 fC from each preamplifier output.
     - serious
     - The diode loads stay. A new leaf cell, ``equaliser``, shorts the preamplifier outputs from
       the fall of the comparator clock until after the latest DAC launch, and the bleed share and
       output capacitance were raised. Dummies against the latch kick were tried and made it
       worse (design notes, Comparator).
     - ``comparator_recovery`` (zero wrong late decisions at every corner) and ``linearity`` on
       ``convert`` at every corner.
   * - 11
     - The latch's noise was referred through the preamplifier's DC gain, while the latch kick
       halves the gain inside the window at ss_hot.
     - serious
     - ``comparator_noise`` refers it through the gain measured over the latch window at the final
       common mode, and prints the noise at the converter's input through the attenuation measured
       with ``cdac`` on the comparator.
     - ``comparator_noise`` and ``comparator_noise_input`` (at most 0.25 LSB) at every corner.
   * - 12
     - With the real comparator on the top plates a C2 step gives 0.75 to 0.83 of its weight, so
       the comparator noise costs more at the input than planned.
     - serious
     - The attenuation is measured, not assumed, in ``comparator_noise`` and ``sampler``, and the
       noise budget is held at the converter's input.
     - ``comparator_noise`` prints the attenuation per corner, ``sampler`` the top-plate
       capacitance with the real comparator as load.
   * - 13
     - At ff_cold MNstart saw 1.70 V gate to drain and MNcasc 1.55 V, because boost_bot dipped to
       -0.37 V at track start.
     - serious
     - MNbottom has its own late-falling gate signal, so boost_bot stays at ground while the
       switch gate charges, and most of that charge comes from VDD.
     - ``bootstrap_stress`` (largest held gate-source and gate-drain voltage at most 1.32 V at
       every corner, peaks and drain-source printed). 1.334 V remains at ff_cold, pending.
   * - 14
     - The co-simulation put every controller output 200 ps after the clock at every corner.
     - serious
     - The co-simulated controller's delay came from the kit's Liberty of each corner (1.08, 0.75
       and 0.53 ns) and now comes from the routed controller, and convert prints the DAC launch at the driver inputs and at the switch gates.
     - ``convert`` prints ``launch_ctrl_ns`` and ``launch_dac_ns``; row ``dac_launch`` holds the
       switch gates to 1.5 ns after the falling edge. The co-simulation now takes the routed
       delays at the DAC lines' ports, 0.966, 0.607 and 0.400 ns at slow, typical and fast.
   * - 15
     - The DAC time constant was read on the hold-start edge, where every bottom plate rises
       together.
     - moderate
     - A short bench steps C2 and C8 alone through their drivers and NMOS switches, with the real
       comparator as load.
     - ``dac_step`` and row ``dac_tau`` (at most 250 ps) at every corner.
   * - 16
     - The start-up row compared the tail with its own final value, so a bias stuck at a wrong
       point passed, and the hold step lowered the tail by 15 %.
     - moderate
     - vbp is decoupled by a 0.85 pF MOS capacitor, and the bench carries the StrongARM and the
       equaliser as load and applies the hold step.
     - ``startup`` with rows ``bias_startup`` and ``bias_tail_current`` (15 to 58 uA).
   * - 17
     - A top-plate wire over an LSB bottom-plate line bypasses the bridge, about 0.1 LSB for every
       0.1 fF.
     - serious
     - The LSB segment with its bridge and termination is a sub-array of its own, and no top-plate
       wire passes an LSB line.
     - ``signoff/cdac.toml``: the extraction finds no capacitance between them, and the ``dac``
       bench prints each extracted weight and the LSB segment's redundancy.
   * - 18
     - The sampler bench stood in 30 fF for a comparator input of 110 to 180 fF whose gate
       capacitance moves with the top-plate voltage.
     - moderate
     - The sampler bench carries the real comparator with its clock idle.
     - ``sampler`` prints the top-plate capacitance and attenuation. Its SFDR row reads the
       charge held when the top-plate switches open, and prints the held top-plate reading,
       which carries the comparator's changing input capacitance, apart (design notes, Sampler).
   * - 19
     - One driver size served switches of 0.15 to 5.76 um, and the break-before-make gap was thin
       at ss_hot.
     - moderate
     - Three driver sizes scaled with the weight, and the PMOS gate's NAND senses the NMOS gate
       itself.
     - ``bpdrv`` with rows ``bpdrv_break_before_make`` and ``bpdrv_launch`` at every corner.
   * - 20
     - power.sp repeated the whole converter's set-up, and the planted bootstrap fault needed the
       long sampler bench.
     - minor
     - convert, convert_fast and power share ``benches/converter.inc``, and the bootstrap fault
       fails the gate-drive row of ``bootstrap_stress``.
     - The fault entry in ``signoff/ligaro.toml``, and the CI run time given in the README.

Findings of the review of the built specification
-------------------------------------------------

The converter as it stood at commit bfcc88d was reviewed by reading and by runs of its own. None
of these fixes is built yet; each item stands in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The power bench reads the controller from OpenSTA's propagated activity and its Liberty
       reading of a flip-flop with static data, both likely high, and the clock tree is oversized.
     - serious
     - Not built.
     - Nothing yet: no gate-level activity and no transistor check of OpenSTA's figure for a
       cell (``review_power_reading``).
   * - 22
     - The 4 um calibration resets leak into the held top plates at fast, 125 C.
     - serious
     - Not built.
     - Nothing yet: no top-plate leakage figure (``review_reset_leakage``).
   * - 23
     - The sampler row reads C2's bottom plate when the top plates open, not the charge held.
     - serious
     - Not built.
     - Nothing yet: ``sampler`` still reads that plate (``review_sampler_held_charge``).
   * - 24
     - A comparator still dead after the 448-cycle wait is calibrated as if it answered.
     - serious
     - Not built.
     - Nothing yet: the logic bench's dead comparator recovers within the wait
       (``review_comparator_alive``).
   * - 25
     - CI is too slow to land safely on two cores.
     - serious
     - Not built.
     - Nothing yet: the two-core run took over 195 minutes (README, Results; ``bench_time``).

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - At 125 C with fast or typical transistors the bleeds left saturation, the preamplifier gain
       fell to 1.5 and ENOB to 9.05 bits.
     - serious
     - rppd bias resistor, pair bulks on vdd, 4/2 um diodes.
     - Rows ``enob_hot`` and, at ss_hot over 8 seeds, ``dnl_hot_mismatch``.
   * - 27
     - At tt seed 4 calibration noise leaves W5 0.055 LSB light and DNL reaches 0.62 LSB
       (model, CI run of commit c6eabd4).
     - serious
     - None kept: four attempts (design notes) left seed 4 failing.
     - Row ``dnl``, open in ``signoff/pending``.
