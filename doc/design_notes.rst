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

Controller and co-simulation
----------------------------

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

Valid came too early for the code reader
   The first controller raised ``valid`` 13.5 cycles after the sampling instant, which the
   measurement script would have paired with the wrong frame. ``data`` now loads at the end of
   cycle 3, so ``valid`` comes 16.5 cycles after its sampling instant.

Comparator
----------

Bleed ratio drifted over corners
   The bleed sources had 3 um fingers against a bias reference of one 1 um finger, so at ss_cold
   the diode loads kept only 16 % of the branch current. The tail and bleed sources are now
   built from fingers identical to the bias units.

Preamplifier too slow at ss_hot
   A 2.5 um long bleed device went into triode and added about 17 fF to the output, giving a time
   constant of 0.34 ns at ss_hot. Bleed and bias NMOS are now 1 um long and the core was resized,
   which gives 0.2485 ns.

Noise too high at ss_hot with an rppd bias resistor
   The constant-gm current barely rose with temperature. The bias resistor is now rhigh, whose
   negative temperature coefficient raises the current when hot.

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

'Timestep too small' on clock edges
   Bare sources on supply pins stopped the comparator benches at ff_cold and tt. The comparator
   benches feed their supplies through 0.5 ohm with 20 pF of decoupling, as a chip's supply net
   would.
