Crossings
=========

The sign-off corners hold the supply and temperature ends together with the process (tt, ss_hot,
ss_cold, ff_cold). The crossings below take the other combinations that the specification's ranges
allow, and are run outside CI with ``make crossings``, which runs each block's shortest bench on
the corners of ``crossings/crossings.toml``. That configuration includes ``signoff/ligaro.toml``,
so every row of our own and of the specification is judged there too. All figures are from the
schematic of every leaf cell with the extracted DAC core, and each section says on which circuit
its run was made.

.. list-table:: Crossing corners
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_hv
     - slow
     - 1.32 V
     - -40 C
     - slow
   * - ff_hot_lv
     - fast
     - 1.08 V
     - 125 C
     - fast
   * - ff_hot_hv
     - fast
     - 1.32 V
     - 125 C
     - fast
   * - ss_passives_bcs
     - slow
     - 1.08 V
     - 125 C
     - fast
   * - ff_passives_wcs
     - fast
     - 1.32 V
     - -40 C
     - slow

Slow and cold at the low supply is the sign-off corner ss_cold.

Block benches
-------------

Command: ``signoff sim crossings/crossings.toml comparator_hold comparator_recovery comparator_noise
startup bootstrap_stress bpdrv dac_step --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ss_passives_bcs,ff_passives_wcs
-j 3 --out build/crossings/blocks`` (the first line of ``make crossings``). The figures come from
its run on the commit that brought in the rppd bias and the present preamplifier.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - limit
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_hv
     - ss_passives_bcs
     - ff_passives_wcs
   * - hold errors (comparator_hold)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decision time (comparator_hold)
     - 
     - 0.80 ns
     - 0.74 ns
     - 0.52 ns
     - 1.33 ns
     - 0.50 ns
   * - comparator power with its clock buffer (comparator_hold)
     - 
     - 97 uW
     - 125 uW
     - 180 uW
     - 114 uW
     - 110 uW
   * - wrong late decisions (comparator_recovery)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator input noise, from .noise (comparator_noise)
     - at most 586 uV rms
     - 180
     - 237
     - 238
     - 217
     - 182
   * - comparator noise at the converter's input (comparator_noise)
     - at most 0.25 LSB rms
     - 0.115
     - 0.191
     - 0.194
     - 0.158
     - 0.122
   * - preamplifier DC gain (comparator_noise)
     - 
     - 6.07
     - 4.88
     - 5.09
     - 5.64
     - 5.87
   * - bias start-up (startup)
     - at most 2000 ns
     - 784
     - 349
     - 267
     - 550
     - 571
   * - preamplifier tail current (startup)
     - 15 to 58 uA
     - 28.5
     - 67.3 (missed)
     - 73.6 (missed)
     - 62.2 (missed)
     - 30.5
   * - largest held gate-source or gate-drain voltage (bootstrap_stress)
     - at most 1.32 V
     - 1.332 (missed)
     - 1.093
     - 1.336 (missed)
     - 1.096
     - 1.335 (missed)
   * - lowest boosted gate drive (bootstrap_stress)
     - at least 0.75 V
     - 1.084
     - 0.832
     - 1.032
     - 0.847
     - 1.071
   * - DAC time constant, worst of C2 and C8 (dac_step)
     - at most 250 ps
     - 64
     - 126
     - 66
     - 167
     - 57
   * - smallest break-before-make gap (bpdrv)
     - at least 30 ps
     - 81
     - 78
     - 59
     - 131
     - 54
   * - slowest driver launch (bpdrv)
     - at most 500 ps
     - 264
     - 282
     - 202
     - 446
     - 183

What the crossings showed:

- The comparator's noise at the converter's input stays within 0.194 LSB. It is highest fast and
  hot, where the fast capacitors and the larger gate capacitance of the pair lower the attenuation
  to 0.63 and the latch integrates for only 85 ps. The model's ENOB at 125 C with fast and typical
  transistors at both supply ends is held in CI by the row ``enob_hot``.
- The preamplifier's tail current follows the constant-gm bias, which rises with heat and with
  the fast resistor corner. With fast resistors at 125 C it runs at 62 to 74 uA against 24 to
  48 uA on the sign-off corners, above the 58 uA of ``bias_tail_current``, and the comparator
  draws up to 180 uW. It decides, holds and recovers without error there, and its noise is
  within its row. It is listed in ``signoff/pending`` (``crossing_bias_current``).
- The bootstrap's held gate voltage misses 1.32 V at the three crossings with the 1.32 V supply,
  by the same mechanism as at ff_cold (``ligaro:spec:bootstrap_stress`` and
  ``crossing_bootstrap_stress`` in ``signoff/pending``).
- The slowest DAC step (167 ps) and driver (446 ps) are slow transistors with fast passives, hot,
  both within their rows.

Whole converter, fast and hot at the low supply
-----------------------------------------------

Command: ``signoff sim crossings/crossings.toml convert --corner ff_hot_lv --out build/crossings/convert``,
run on the circuit of the rppd bias and the present preamplifier. Leakage of the top-plate and
bridge resets is largest here. The codes for -90, -30, +30 and +90 % are 52, 359, 664 and 971
(line error 0.604 LSB), the full-scale ends give 0 and 1023, the bridge nodes keep 0.123 V of
margin and the model agrees within 1 LSB, all as at tt. The top-plate drift in the last low phase,
scaled to the hold, is 1.31 LSB against 1.69 at tt in the same circuit. That reading includes the
comparator's input charge moving as the equaliser releases, so it bounds the leakage droop from
above, and the codes show no droop. The DAC launch reads 1.275 ns, within the 1.5 ns of
``dac_launch``.

Whole circuit starting up at ss_cold
------------------------------------

Command: ``signoff sim crossings/crossings.toml startup_whole --corner ss_cold --out
build/crossings/startup_whole`` (``benches/startup_whole.sp``). VDD, VREF and the inputs ramp up
in 1 us, the clock runs from the start with its level following the supply, rst_n is released at
90 % of VDD (0.9 us) and calibration is not skipped, so the controller waits 336 cycles before the
first frame. The input is +30 % of full scale.

The first sampling instant came 2139 ns after the release, but the comparator bias (vbp within
5 mV of its final 0.607 V) settled only 2546 ns after it, 407 ns too late. The first code was 542,
and the three after it were 663, the right code. The wait of 336 cycles is therefore not enough at
ss_cold when the supply ramps slowly, which is the case of the plan's review finding 6. A longer
wait, or a wait released by the bias itself, is needed before the calibration is built. It is
listed in ``signoff/pending`` (``startup_crossing``). The run took about 40 minutes. These
figures are from the circuit before the calibration was built, with the rhigh bias and the
earlier preamplifier.

The deck was run again on the circuit of the rppd bias and the present preamplifier. The
controller now waits 448 cycles, while the deck still stops 336 cycles and five frames after the
release, so the run ended before the first sampling instant. Its measures found no sample and
printed no bias figure, and the case stays open under ``startup_crossing``.

Calibration on the whole circuit at tt
--------------------------------------

Command: ``make calibration-whole CORNER=tt``. It runs the model bench at tt without mismatch into
``build/crossings/calibration_model_tt``, then ``signoff sim crossings/crossings.toml
calibration_whole --corner tt --out build/crossings/calibration_whole_tt``
(``benches/calibration_whole.sp``). The deck is the analog macro with the extracted array and the
controller RTL co-simulated in Icarus through ``benches/ctrl_probe.sv``, a copy of the
co-simulation wrapper that also prints each shot's residue and each stored weight. VDD, VREF and
the inputs ramp up in 1 us, rst_n is released at 90 % of VDD, calibration runs, and four frames
convert +30 % of full scale. The post script compares the stored weights with the model's at the
same corner (row ``calibration_weight_agreement``, at most 0.25 LSB) and prints the residues of
each capacitor on both sides next to the model's expectation. The transistor run has no noise
source, so every shot of a capacitor gives the same residue. A run takes about 65 minutes on one
core.

First run, on the commit that added the bench (calibration resets of minimum width, weights in
1/16 LSB): the residues of C4, C3 and C2 sat at the window's edge, -11.75 LSB, the measured
weights before scaling were W7 to W3 11.5, 25.6, 57.1, 106.0 and 186.4 LSB, the scaling was held
to its limit of an eighth, and the stored W2 came out 85.9 LSB above the model's. The codes after
calibration were 724 for an input whose code is 665. The cause, a top-plate reset too weak to
settle each shot's setup step, and its fix are in the design notes (Calibration).

Second run, on commit 3f8df56 (calibration resets of 4 um, weights in 1/16 LSB): calibration
ended 1,906 cycles after the release, and the four codes were all 665. The row
``calibration_weight_agreement`` is met, with 0.125 LSB (W4 and W5).

.. list-table:: Stored weights, transistors against the model at tt (LSB)
   :header-rows: 1

   * - weight
     - W2
     - W3
     - W4
     - W5
     - W6
     - W7
   * - transistors
     - 240.3125
     - 119.9375
     - 70.0000
     - 40.3125
     - 20.1250
     - 10.0625
   * - model
     - 240.2500
     - 119.8750
     - 70.1250
     - 40.1875
     - 20.0625
     - 10.0625

Third run, on commit 7f753c6 (weights in 1/32 LSB): the shots gave the same residues as in the
second run, calibration again ended 1,906 cycles after the release, and the four codes were all
665. The row is met, with 0.156 LSB (W5). The stored LSB segment sits 0.03 to 0.09 LSB below the
model's, because the larger measured MSB weights make the scaling factor about 2 % smaller.

.. list-table:: Stored weights on commit 7f753c6, transistors against the model at tt (LSB)
   :header-rows: 1

   * - weight
     - W2
     - W3
     - W4
     - W5
     - W6
     - W7
   * - transistors
     - 240.2812
     - 119.9062
     - 70.0312
     - 40.2812
     - 20.1562
     - 10.0625
   * - model
     - 240.2500
     - 119.8750
     - 70.1250
     - 40.1250
     - 20.0625
     - 10.0625

In both runs the residues were the same on the P and the N side for every capacitor: 0.75 LSB for C7, C6, C5
and C2 and 1.25 LSB for C4 and C3, where the model expects 0.97, 1.03, 1.03, 0.97, 1.17 and 1.36
LSB from the weights of its parameter file. Without noise each shot resolves the residue only to
the search's last step with the two final decisions, a quarter of an LSB, so the transistor
figures are those values on that grid; the model's calibration averages its comparator noise
below it. In the second run the stored LSB segment (C8 to C12) differed from the model's by at
most 1/16 LSB.

The bias-settling measure of the deck gives no valid figure in the second or third run: it asks
for vbp within 5 mV of its final value, and vbp ripples by 8.7 mV while the comparator runs, so
the measure found its last excursion, at 12.5 us, rather than the start-up. The bias wait ended,
with the first fall of sample, 2,810 ns after the release (450 cycles) in both. Calibration is recorded at tt
only; the other corners have not been run, and it has not been run on the circuit of the rppd
bias and the present preamplifier.
