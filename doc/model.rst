Real-number model
=================

The model stands in for the analog macro around the real controller RTL, so that calibration, an
8,192-point tone and a code-density ramp can run in seconds instead of days of transistor time.
``model/ligaro_afe.sv`` is the macro and ``model/ligaro_model.sv`` the harness around
``rtl/ligaro_ctrl.sv``. Both run in Verilator (``make model``), and ``ligaro_afe`` also runs in
Icarus.

Analog macro
------------

We keep one state, the top-plate difference d = top_p - top_n, as a first-order step response.
It heads for a target with the DAC's time constant, so at time t

   d(t) = target + (d0 - target) exp(-(t - t0) / tau_dac)

from the value d0 that it had at the last event t0. One LSB is 2 VREF / 1024 = 1.953125 mV at the
input. Each side has its own weights, Wp(k) for side P and Wn(k) for side N, in LSB.

Sampler
   While ``sample`` is high the top plates sit at ground (d = 0) and the bottom plates follow the
   input through a first-order filter with ``tau_track_ps`` (0 by default, which passes the input
   straight through). When ``sample`` falls the top plates open with kT/C, a Gaussian draw of
   ``kt_c_uv`` rms on d, and the bottom plates go to VREF, so the target becomes
   -attenuation x vin plus that draw.

DAC
   A bit of ``dac_p`` going high moves C(i+2) of side P from VREF to ground and lowers top_p by
   attenuation x Wp(i+2) LSB, and a bit of ``dac_n`` lowers top_n by attenuation x Wn(i+2) LSB.
   A conversion switches each capacitor on one side only, whichever top plate is higher, and
   the calibration stores the mean of the two sides' weights; each capacitor's estimate is then
   off by half its P-to-N difference with the same sign whichever side it switched, so the codes
   all move by the same sum. For example, with Wp(2) = 240.2 and Wn(2) = 239.8, setting bit 0 of
   both sides lowers d by attenuation x 0.4 LSB. The move starts ``launch_ns``
   after the falling clock edge on which the bit changed (at once if the bit changed later than
   that) and settles with ``tau_dac_ps``. Calibration resets hold d at 0 while ``cal_reset`` is
   high, and when it falls both plates keep their charge plus a kT/C draw, so every later move
   changes d by its weight.

Comparator
   On each rising edge of clk & comp_en the comparator reads d as it will be ``decision_ns``
   later, subtracts ``offset_uv`` and adds a Gaussian draw of ``noise_uv`` rms, and drives
   ``comp`` high for a positive result at that time. It holds the result until the next
   decision. For the first ``dead_ns`` of the run it decides 0 whatever the input, which stands
   for a bias that has not started.

The Gaussian draws come from a xorshift64 generator through Box-Muller, seeded by
``+afe_seed=N``, so a run repeats exactly. ``+afe_noise=0`` turns kT/C and comparator noise off.

Parameters
----------

The parameter file is named by ``+afe=FILE`` and holds one ``name value`` pair a line, with ``#``
comments. A missing file, an unknown name, a garbled line or a missing parameter stops the run.
The weights come either as ``w2`` .. ``w12`` for both sides alike, or as ``wp2`` .. ``wp12`` and
``wn2`` .. ``wn12``. A file that gives only part of a set, or the common set beside the sides'
ones, stops the run too.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - name
     - unit
     - meaning, and where ``model/blocks.tcl`` takes it from
   * - wp2 .. wp12, wn2 .. wn12
     - LSB
     - True weights of C2 to C12 of side P and of side N on the input's scale, where each
       side's eleven add up to 512 on their own. From ``dac_weights`` on the extracted array,
       which steps every capacitor of side P and then of side N, each side's LSB segment put
       back on its MSB segment's scale with its own gain (``lsb_segment_gain``,
       ``lsb_segment_gain_n``).
   * - w2 .. w12
     - LSB
     - One set for both sides, in place of the two above. The test cases use it.
   * - attenuation
     -
     - Top-plate difference per volt of input. From ``comparator_noise`` (C2's step on both sides
       with the comparator on the top plates), referred to the mean of Wp2 and Wn2.
   * - offset_uv
     - uV
     - Comparator offset on the top plates, from ``comparator_offset``.
   * - noise_uv
     - uV rms
     - Comparator noise on the top plates, from ``comparator_noise`` and its post script, an
       estimate from .noise.
   * - tau_dac_ps
     - ps
     - DAC time constant, ``tau_max_ps`` of ``dac_step``.
   * - launch_ns
     - ns
     - Switch instant after the falling edge: the co-simulated controller's output delay at the
       corner (the routed delays that ``make flow`` writes into ``build/flow/ctrl_delay.spice``) plus the later of C2's and C8's bit-to-plate delay in
       ``dac_step``, less tau ln 2 because that delay is taken at the step's midpoint.
   * - decision_ns
     - ns
     - Decision time after the rising edge, ``decision_ns`` of ``comparator_hold``.
   * - kt_c_uv
     - uV rms
     - sqrt(2 kT / C) on d, with C the top plate's capacitance: the switched units (one
       cap_cmim unit simulated at the corner, 51.15 units, the mean of the two sides) over the
       attenuation.
   * - dead_ns
     - ns
     - Optional, 0 by default.
   * - tau_track_ps
     - ps
     - Optional, 0 by default. No block run gives it yet.

Harness
-------

``build/model/ligaro_model`` runs the controller on a 160 MHz clock, resets it, and waits for
``cal_done`` (at most 4,000 cycles) unless ``+cal_skip=1``. It then prints the stored weights
from the controller's registers (``stored_w2 240.0000`` and so on) and converts what the plusargs
ask for, in this order:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - plusarg
     - stimulus and output
   * - ``+levels=-90,-30,30,90``
     - DC inputs in percent of full scale, one printed line ``code PERCENT CODE`` each
   * - ``+tone=FILE``
     - 8,192 codes of a 4.8987 MHz tone (4,013 cycles) at -1 dBFS, one a line
   * - ``+ramp=FILE``
     - a ramp from -101 % to +101 % of full scale with 512 hits a code on average
       (``+hits=N``), noise off unless ``+ramp_noise=1``
   * - ``+cal_skip=1``
     - nominal weights, no calibration

For the model-agreement check of the convert bench, the DC codes at a corner come from

::

   tclsh model/blocks.tcl afe.txt
   build/model/ligaro_model +afe=afe.txt +afe_noise=0 +cal_skip=1 +levels=-90,-30,30,90

inside the bench's ``$SIGNOFF_DIR``.

Model bench
-----------

The ``model`` command bench (``model/bench.tcl``) runs ``model/blocks.tcl`` at the corner and
seed, then one model run with calibration, the tone and the ramp, and prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``enob_bits``, ``sinad_db``
     - from the FFT of the tone record (``measure/enob.tcl``), ENOB = (SINAD - 1.76) / 6.02
       with no correction of the -1 dBFS level to full scale (that would add 0.17 bit)
   * - ``dnl_lsb``, ``missing_codes``
     - largest absolute DNL and codes never hit in the ramp, codes 0 and 1023 left out
       (``measure/dnl.tcl``)
   * - ``dnl_c2_lsb`` .. ``dnl_c7_lsb``
     - largest absolute DNL of the codes either side of the thresholds of the decision that
       switches that capacitor (C2 at mid-scale, C3 at 272 and 752, and so on)
   * - ``weight_error_c2_lsb`` .. ``weight_error_c7_lsb``
     - stored minus true weight, the true weight being the mean of the two sides' own because
       calibration stores that mean, all eleven scaled to add up to 511.5 as the stored ones do
   * - ``cal_cycles``
     - clock cycles from reset release to ``cal_done``

The bench fails when a block run or the model fails, a figure is missing, or ``cal_done`` never
rises.
