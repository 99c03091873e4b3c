Ligaro datasheet
================

Ligaro is a 10-bit, 10 MS/s fully differential SAR ADC for IHP SG13G2. It converts a 2.0 Vppd
input against a 1.0 V reference, runs from the 1.2 V core supply (1.08 to 1.32 V) over -40 to
125 C, and takes a 160 MHz clock, one conversion every 16 cycles. It searches in twelve
non-binary steps with redundancy on a two-segment DAC of cap_cmim units, and at start-up it
measures its own MSB capacitor weights, so no trim is needed. The analog macro and the controller
are two blocks that the integrator places side by side.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - analog in
     - 2.0 Vppd differential full scale, each input 0 to 1.0 V around a 0.5 V common mode set
       by the driver, which must settle the sampling network (about 0.5 pF a side) within the
       3.5-cycle track
   * - vref
     - supply in
     - 1.0 V reference, decoupled on chip by 11 pF; the bench drives it through 10 ohm
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground
   * - clk
     - in
     - 160 MHz, 100 ps edges
   * - rst_n
     - in
     - asynchronous reset, active low; calibration starts when it is released
   * - cal_skip
     - in
     - convert with the nominal weights and no calibration (test mode)
   * - data[9:0]
     - out
     - offset-binary code, one frame of latency
   * - valid
     - out
     - high for one cycle when data changes
   * - cal_done
     - out
     - the measured weights are in use

Frame timing
------------

A frame is 16 cycles of 6.25 ns, counted from the rising edge that starts the track. The
converter tracks from the rising edge of cycle 0 to the falling edge of cycle 3, which is the
sampling instant. The twelve decisions fall on the falling edges of cycles 4 to 15: the comparator
evaluates while clk is high, the controller takes the decision on the falling edge, and the DAC
settles while clk is low. The code of a frame is loaded at the end of cycle 3 of the next frame,
and valid is high for the cycle after it, so a reader takes data on the rising edge that ends the
valid cycle.

.. list-table::
   :header-rows: 1

   * - event
     - clock edge
     - time after the sampling instant
   * - track starts
     - rising edge of cycle 0
     - -21.9 ns
   * - sampling instant (sample falls)
     - falling edge of cycle 3
     - 0
   * - decisions 1 to 12
     - falling edges of cycles 4 to 15
     - 6.25 to 75 ns
   * - data loaded, valid high
     - rising edge of cycle 4, next frame
     - 103.1 ns

Start-up
--------

When rst_n is released the controller waits 448 cycles (2.8 us) for the comparator's bias, then
measures the six MSB capacitors C7 to C2 against the smaller ones, alternately on the P and the
mirrored N side, so that the comparator's offset cancels. Each shot resets the top plates to
vcal, flips one capacitor against the smaller ones and converts the residue with the LSB segment
in a window of plus and minus 11.75 LSB. The weights are stored with 5 fractional bits (1/32 LSB) and scaled
so that all eleven add up to 511.5 LSB, and cal_done rises 1,906 cycles (11.9 us) after the
release (logic bench, controller RTL). Codes are valid from the first valid pulse after cal_done. The sampling input is not
used during calibration, so the driver may be live. With cal_skip high the controller skips the
measurement, keeps cal_done low and converts with the nominal weights; its first sampling instant
falls 6 clock edges after the release (logic bench).

The bias must be up within the wait. The bias start-up row gives at most 1,046 ns after a 1 us
supply ramp over the corners, and a whole-circuit start-up at ss_cold with rst_n released at 90 %
of VDD needed 2.55 us (recorded in the crossings, outside CI).

Results
-------

Every row of the specification and of the project's own, from the CI run named in the table's
caption: transistor simulations of the schematic leaf cells with the DAC core drawn and
extracted, the real-number model with its parameters from the same block decks, and the
controller's RTL and routed netlist. A row marked missed is open in the project's pending list
with its reason; a stretch row gates nothing. The columns after the four corners hold the model at
125 C and the supply named, with the transistors and passives of the corner named (ff_cold's are
fast, tt's typical).

Four rows of the specification are missed in that run: the power at tt, the held gate voltage
of the sampler at ff_cold, the calibration shots on transistors at ss_cold, and the DNL over the
mismatch seeds at tt, which exceeds 0.6 LSB at one of the 8 seeds (model, 0.623 LSB at seed 4, where
the calibration's noise leaves one stored weight 0.055 LSB light). Over the seeds at ss_hot the
DNL is within the limit.

.. include:: datasheet_table.rst

Power and area
--------------

At tt and 10 MS/s the power bench gives 1412.4 uW (CI run of commit c6eabd4), against the
specification's 800 uW, which it misses:

.. list-table::
   :header-rows: 1

   * - part
     - power
     - source
   * - analog macro, VDD
     - 134.6 uW
     - schematic leaf cells with the extracted DAC core, averaged over three frames
   * - analog macro, VREF
     - 22.2 uW
     - same run
   * - controller
     - 1255.5 uW
     - routed netlist in OpenSTA, typical Liberty, routed parasitics, register activity from the
       logic bench over 15 frames after a calibration; the combinational activity is OpenSTA's
       propagation

Of the controller's figure, the 34 registers clocked every cycle and the clock tree take about
630 uW, and the estimate's twelve-term sum about 370 uW in OpenSTA's propagated activity, a
figure likely pessimistic that no gate-level simulation has checked.

The controller occupies 77,424 um2 of standard cells on a die of 500.3 um square (36 %,
``make flow``). The drawn DAC core measures 13,858 um2; the other analog cells exist as
schematics only and have no layout.

Plots
-----

From the model at tt in the CI run (the model's parameters from the block decks on the extracted
array, calibration on):

.. image:: model_spectrum.png
   :alt: Spectrum of the 8,192-point tone at 4.9 MHz and -1 dBFS

.. image:: model_dnl_inl.png
   :alt: DNL and INL from the ramp with 512 hits a code

.. image:: model_weights.png
   :alt: Stored minus true weights over the mismatch seeds

The drawn DAC core, from the GDS that ``layout/cdac.tcl`` draws:

.. image:: cdac_layout.png
   :alt: Drawn DAC core
