Crossings
=========

The sign-off corners hold the supply and temperature ends together with the process (tt, ss_hot,
ss_cold, ff_cold). The crossings below take the other combinations that the specification's ranges
allow, and are run outside CI with ``make crossings``, which runs each block's shortest bench on
the corners of ``crossings/crossings.toml``. That configuration includes ``signoff/ligaro.toml``,
so every row of our own and of the specification is judged there too. All figures are from the
schematic of every leaf cell with the extracted DAC core, on the commit that added this record.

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

Command: ``signoff sim crossings/crossings.toml comparator_hold comparator_recovery startup
bootstrap_stress bpdrv dac_step --corner ss_cold_hv,ff_hot_lv,ff_hot_hv,ss_passives_bcs,ff_passives_wcs
-j 3 --out build/crossings/blocks`` (the first line of ``make crossings``).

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
     - 0.76 ns
     - 0.54 ns
     - 1.33 ns
     - 0.50 ns
   * - comparator power with its clock buffer (comparator_hold)
     -
     - 84 uW
     - 191 uW
     - 268 uW
     - 176 uW
     - 96 uW
   * - wrong late decisions (comparator_recovery)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias start-up (startup)
     - at most 2000 ns
     - 869
     - 191
     - 130
     - 403
     - 598
   * - preamplifier tail current (startup)
     - 15 to 58 uA
     - 19.3
     - 120.0 (missed)
     - 133.1 (missed)
     - 105.6 (missed)
     - 21.1
   * - largest held gate-source or gate-drain voltage (bootstrap_stress)
     - at most 1.32 V
     - no result
     - 1.093
     - 1.336 (missed)
     - 1.096
     - 1.335 (missed)
   * - lowest boosted gate drive (bootstrap_stress)
     - at least 0.75 V
     - no result
     - 0.833
     - 1.034
     - 0.848
     - 1.073
   * - DAC time constant, worst of C2 and C8 (dac_step)
     - at most 250 ps
     - 65
     - 170
     - 86
     - 240
     - 58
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

- The preamplifier's tail current follows the constant-gm bias resistor, an rhigh whose fast
  corner and heat both lower its value. With fast resistors at 125 C the tail runs at 106 to 133 uA
  against 16.5 to 54 uA on the sign-off corners, so the comparator draws up to 268 uW. It still
  decides, holds and recovers without error there, but the row ``bias_tail_current`` misses and
  the power budget of the comparator is exceeded. It is listed in ``signoff/pending``
  (``crossing_bias_current``).
- The bootstrap's held gate voltage misses 1.32 V at both crossings with the 1.32 V supply, by the
  same mechanism as at ff_cold (``ligaro:spec:bootstrap_stress`` in ``signoff/pending``).
- bootstrap_stress has no result at ss_cold_hv: its operating point failed ('timestep too
  small'). It is listed in ``signoff/pending`` (``crossing_bootstrap_op``).
- The slowest DAC step (240 ps) and driver (446 ps) are slow transistors with fast passives, hot,
  both within their rows.

Whole converter, fast and hot at the low supply
-----------------------------------------------

Command: ``signoff sim crossings/crossings.toml convert --corner ff_hot_lv --out build/crossings/convert``.
Leakage of the top-plate and bridge resets is largest here. The codes for -90, -30, +30 and +90 %
are 52, 358, 665 and 971 (line error 0.297 LSB), the full-scale ends give 0 and 1023, and the
bridge nodes keep 0.114 V of margin, all as at tt. The top-plate drift in the last low phase,
scaled to the hold, is 1.32 LSB against 0.82 at tt. That reading includes the comparator's input
charge moving as the equaliser releases, so it bounds the leakage droop from above, and the codes
show no droop at all. The controller's delay takes the slow Liberty figure at 1.08 V, so the DAC
launch reads 1.542 ns, above the 1.5 ns of ``dac_launch`` (listed in ``signoff/pending``).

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
listed in ``signoff/pending`` (``startup_crossing``). The run took about 40 minutes.
