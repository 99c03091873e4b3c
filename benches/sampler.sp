* Ligaro sampler: both bootstrapped samplers into the DAC, coherent full-scale 4.9 MHz tone, 100 held samples

.include $ROOT/spice/comparator.spice

* frame timing at 10 MS/s: track from the rising edge of cycle 0 to the falling edge of cycle 3
.param fs = 10e6
.param frame = {1/fs}
.param tclk = {frame/16}
.param ttrack = {3.5*tclk}
.param warmup = 2
.param nsamples = 100
.param tfirst = {warmup*frame + 10n}
.param tstop = {tfirst + nsamples*frame}

* 49 cycles in 100 samples, 2.0 Vppd around 0.5 V
.param cycles = 49
.param fin = {cycles*fs/nsamples}
.param vcm = 0.5
.param vpeak = 1.0

* The sample is the charge that the top plates keep when their reset switches open. The bottom plates of
* C2 are read at that instant, since every finger is sized with its capacitor. The top plates are read
* as well once the bottom plates sit at VREF, and again at the end of a 12-cycle conversion.
.param tread = 2.5n
.param tdroop = {12*tclk}

* The first warm-up frame samples a mid-scale input and C2 goes to ground on both sides 40 ns into its
* hold, for the attenuation. The tone then enters at a zero crossing, with the phase that a tone started
* at 30 degrees at t = 0 would have there.
.param ttone = {(0.5 - 30/360)/fin}
.param tstep_c2 = {tfirst - 2*frame + ttrack + 40n}
.param tstep_read = 5n

* the bench's own buffers sit on a supply of their own, so vdd and vref carry the blocks alone;
* VREF comes through 10 ohm onto 10 pF of decoupling
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
XCref1 vref 0 cap_cmim w=36.5u l=36.5u
XCref2 vref 0 cap_cmim w=36.5u l=36.5u
XCref3 vref 0 cap_cmim w=36.5u l=36.5u
XCref4 vref 0 cap_cmim w=36.5u l=36.5u
XCref5 vref 0 cap_cmim w=36.5u l=36.5u

* input tone, 100 ohm per side
vinp inp_src 0 sin({vcm} {vpeak/2} {fin} {ttone} 0 180)
vinn inn_src 0 sin({vcm} {-vpeak/2} {fin} {ttone} 0 180)
rinp inp_src inp 100
rinn inn_src inn 100

* sample, 100 ps edges, through the controller's output cell
vsample sample_src 0 pulse(0 {vdd} {tfirst-warmup*frame-50p} 100p 100p {ttrack-100p} {frame})
rsample sample_src sample_a 100
xbuf_sample sample sample_a vdd_bench 0 sg13g2_buf_2

* The calibration reset is held for the first 5 ns. Without it the top plates and bridge nodes rest on
* leakage alone at the operating point, and ngspice finds no operating point.
vcal cal_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rcal cal_src cal_a 100
xbuf_cal cal_reset cal_a vdd_bench 0 sg13g2_buf_2

* every bit low, so every bottom plate goes to VREF in hold; the bits of a side share one buffer
vlow low_src 0 0
rlow low_src low 100
xbuf_bits_p bits_p low vdd_bench 0 sg13g2_buf_2
xbuf_bits_n bits_n low vdd_bench 0 sg13g2_buf_2

* C2's bits, high once for the step and low again before the next track
vc2 c2_src 0 pwl(0 0 {tstep_c2} 0 {tstep_c2+100p} {vdd} {tstep_c2+20n} {vdd} {tstep_c2+20.1n} 0)
rc2 c2_src c2_a 100
xbuf_c2_p bit_p2 c2_a vdd_bench 0 sg13g2_buf_2
xbuf_c2_n bit_n2 c2_a vdd_bench 0 sg13g2_buf_2

* samplers
xbsp inp sample top_rst_p hold_p bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 vdd 0 bootstrap
xbsn inn sample top_rst_n hold_n bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 vdd 0 bootstrap

* bottom-plate drivers
xdrv_p2 bit_p2 hold_p gp_p2 gn_p2 vdd 0 bpdrv
xdrv_p3 bits_p hold_p gp_p3 gn_p3 vdd 0 bpdrv
xdrv_p4 bits_p hold_p gp_p4 gn_p4 vdd 0 bpdrv
xdrv_p5 bits_p hold_p gp_p5 gn_p5 vdd 0 bpdrv
xdrv_p6 bits_p hold_p gp_p6 gn_p6 vdd 0 bpdrv
xdrv_p7 bits_p hold_p gp_p7 gn_p7 vdd 0 bpdrv
xdrv_p8 bits_p hold_p gp_p8 gn_p8 vdd 0 bpdrv
xdrv_p9 bits_p hold_p gp_p9 gn_p9 vdd 0 bpdrv
xdrv_p10 bits_p hold_p gp_p10 gn_p10 vdd 0 bpdrv
xdrv_p11 bits_p hold_p gp_p11 gn_p11 vdd 0 bpdrv
xdrv_p12 bits_p hold_p gp_p12 gn_p12 vdd 0 bpdrv
xdrv_n2 bit_n2 hold_n gp_n2 gn_n2 vdd 0 bpdrv
xdrv_n3 bits_n hold_n gp_n3 gn_n3 vdd 0 bpdrv
xdrv_n4 bits_n hold_n gp_n4 gn_n4 vdd 0 bpdrv
xdrv_n5 bits_n hold_n gp_n5 gn_n5 vdd 0 bpdrv
xdrv_n6 bits_n hold_n gp_n6 gn_n6 vdd 0 bpdrv
xdrv_n7 bits_n hold_n gp_n7 gn_n7 vdd 0 bpdrv
xdrv_n8 bits_n hold_n gp_n8 gn_n8 vdd 0 bpdrv
xdrv_n9 bits_n hold_n gp_n9 gn_n9 vdd 0 bpdrv
xdrv_n10 bits_n hold_n gp_n10 gn_n10 vdd 0 bpdrv
xdrv_n11 bits_n hold_n gp_n11 gn_n11 vdd 0 bpdrv
xdrv_n12 bits_n hold_n gp_n12 gn_n12 vdd 0 bpdrv

* DAC and references
xdac top_p top_n
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12
+ gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12
+ gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12
+ gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12
+ top_rst_p top_rst_n cal_reset vmid vcal vref vdd 0 cdac
xref vref vmid vcal 0 refgen

* comparator on the top plates, its clock held low through the clock line's buffer
vcomp_clk comp_clk_src 0 0
rcomp_clk comp_clk_src comp_clk_a 100
xbuf_comp_clk comp_clk comp_clk_a vdd_bench 0 sg13g2_buf_2
xcmp top_p top_n comp_clk comp compb vdd 0 comparator
xcomp_load comp_load comp vdd_bench 0 sg13g2_buf_2
xcompb_load compb_load compb vdd_bench 0 sg13g2_buf_2
XCw_comp_clk comp_clk 0 cparasitic C=10f

* control lines along the driver row, as in the macro
XCw_hold_p hold_p 0 cparasitic C=20f
XCw_hold_n hold_n 0 cparasitic C=20f
XCw_sample sample 0 cparasitic C=15f

* The operating point needs more Newton iterations than the default before gmin stepping takes over.
.option itl1=1000 reltol=1e-3

.save v(top_p) v(top_n) v(bp_p2) v(bp_n2) v(top_rst_p) v(top_rst_n) v(vmid) v(xdac.bridge_p) v(xdac.bridge_n) i(vdd) i(vref_src)
* A largest step of 0.5 ns: with 2 ns the run at tt stopped at 4.01 us, a track start, with 'timestep too
* small' at vref (design notes, Sampler).
.tran 1n {tstop} 0 0.5n

.csparam frame_cs = {frame}
.csparam tfirst_cs = {tfirst}
.csparam ttrack_cs = {ttrack}
.csparam tread_cs = {tread}
.csparam tdroop_cs = {tdroop}
.csparam tstop_cs = {tstop}
.csparam tstep_c2_cs = {tstep_c2}
.csparam tstep_read_cs = {tstep_read}
.csparam vpeak_cs = {vpeak}
.csparam unit_cs = {cap_carea*2.5*2.5 + 40e-18*2*(2.5+2.5)}
.csparam nsamples_cs = {nsamples}
.csparam vdd_cs = {vdd}
.csparam vref_cs = {vref}

.control
set num_threads=1
run

* sampled bottom plates, held differential top-plate voltage, and its drift over a conversion
* A failed meas keeps the value that its vector had, so each one starts from a value no node can have.
let unset = -1e9
let failed = 0
let nheld = nsamples_cs
let held = vector(nheld)
let sampled = vector(nheld)
let droop = vector(nheld)
let vhalf = vdd_cs/2
let k = 0
while k < nheld
  let t_frame = tfirst_cs + k*frame_cs
  let t_open_p = unset
  let t_open_n = unset
  meas tran t_open_p when v(top_rst_p)=$&vhalf fall=1 td=$&t_frame
  meas tran t_open_n when v(top_rst_n)=$&vhalf fall=1 td=$&t_frame
  let failed = failed + (t_open_p eq unset) + (t_open_n eq unset)
  let sampled_p = unset
  let sampled_n = unset
  if t_open_p ne unset
    meas tran sampled_p find v(bp_p2) at=$&t_open_p
  end
  if t_open_n ne unset
    meas tran sampled_n find v(bp_n2) at=$&t_open_n
  end
  let failed = failed + (sampled_p eq unset) + (sampled_n eq unset)
  let sampled[k] = sampled_p - sampled_n
  let t_held = tfirst_cs + k*frame_cs + ttrack_cs + tread_cs
  let t_late = tfirst_cs + k*frame_cs + ttrack_cs + tdroop_cs
  let held_p = unset
  let held_n = unset
  let late_p = unset
  let late_n = unset
  meas tran held_p find v(top_p) at=$&t_held
  meas tran held_n find v(top_n) at=$&t_held
  meas tran late_p find v(top_p) at=$&t_late
  meas tran late_n find v(top_n) at=$&t_late
  let failed = failed + (held_p eq unset) + (held_n eq unset) + (late_p eq unset) + (late_n eq unset)
  let held[k] = held_p - held_n
  let droop[k] = (late_p - late_n) - (held_p - held_n)
  let k = k + 1
end

* bridge nodes over the whole record, vmid over the last frame
let bridge_p_min = unset
let bridge_p_max = unset
let bridge_n_min = unset
let bridge_n_max = unset
let vmid_pp = unset
let vmid_avg = unset
meas tran bridge_p_min min v(xdac.bridge_p) from=$&tfirst_cs to=$&tstop_cs
meas tran bridge_p_max max v(xdac.bridge_p) from=$&tfirst_cs to=$&tstop_cs
meas tran bridge_n_min min v(xdac.bridge_n) from=$&tfirst_cs to=$&tstop_cs
meas tran bridge_n_max max v(xdac.bridge_n) from=$&tfirst_cs to=$&tstop_cs
let t_last = tstop_cs - frame_cs
meas tran vmid_pp pp v(vmid) from=$&t_last to=$&tstop_cs
meas tran vmid_avg avg v(vmid) from=$&t_last to=$&tstop_cs
let failed = failed + (bridge_p_min eq unset) + (bridge_p_max eq unset) + (bridge_n_min eq unset)
let failed = failed + (bridge_n_max eq unset) + (vmid_pp eq unset) + (vmid_avg eq unset)

* attenuation from C2's step on each side, and the top-plate capacitance that it gives
let t_before = tstep_c2_cs
let t_after = tstep_c2_cs + tstep_read_cs
let c2_top_p0 = unset
let c2_top_p1 = unset
let c2_bot_p0 = unset
let c2_bot_p1 = unset
let c2_top_n0 = unset
let c2_top_n1 = unset
let c2_bot_n0 = unset
let c2_bot_n1 = unset
meas tran c2_top_p0 find v(top_p) at=$&t_before
meas tran c2_top_p1 find v(top_p) at=$&t_after
meas tran c2_bot_p0 find v(bp_p2) at=$&t_before
meas tran c2_bot_p1 find v(bp_p2) at=$&t_after
meas tran c2_top_n0 find v(top_n) at=$&t_before
meas tran c2_top_n1 find v(top_n) at=$&t_after
meas tran c2_bot_n0 find v(bp_n2) at=$&t_before
meas tran c2_bot_n1 find v(bp_n2) at=$&t_after
let failed = failed + (c2_top_p0 eq unset) + (c2_top_p1 eq unset) + (c2_bot_p0 eq unset) + (c2_bot_p1 eq unset)
let failed = failed + (c2_top_n0 eq unset) + (c2_top_n1 eq unset) + (c2_bot_n0 eq unset) + (c2_bot_n1 eq unset)
* C2 is 24 of the 51.9 units that the array puts on its top plate (50 MSB units, and 38 LSB-node units
* through the 2-unit bridge), so with no other load its step would be 24/51.9 of the bottom plate's.
let ratio_p = (c2_top_p1 - c2_top_p0)/(c2_bot_p1 - c2_bot_p0)
let ratio_n = (c2_top_n1 - c2_top_n0)/(c2_bot_n1 - c2_bot_n0)
let ratio = (ratio_p + ratio_n)/2
let attenuation = ratio*51.9/24
let top_plate_ff = 24*unit_cs/ratio*1e15
let c2_step_from_v = (c2_top_p0 + c2_top_n0)/2
let c2_step_to_v = (c2_top_p1 + c2_top_n1)/2
print attenuation top_plate_ff c2_step_from_v c2_step_to_v

let lsb_in = 2*vpeak_cs/1024
let extremes = vector(4)
let extremes[0] = bridge_p_min
let extremes[1] = bridge_n_min
let extremes[2] = bridge_p_max
let extremes[3] = bridge_n_max
let bridge_min_v = vecmin(extremes)
let bridge_max_v = vecmax(extremes)
let vmid_pp_mv = vmid_pp*1e3
let vmid_v = vmid_avg
let droop_lsb = vecmax(abs(droop))/(attenuation*lsb_in)
print bridge_min_v bridge_max_v vmid_pp_mv vmid_v droop_lsb

* power over the record, the bench's buffers excluded
let vdd_avg = unset
let vref_avg = unset
meas tran vdd_avg avg i(vdd) from=$&tfirst_cs to=$&tstop_cs
meas tran vref_avg avg i(vref_src) from=$&tfirst_cs to=$&tstop_cs
let failed = failed + (vdd_avg eq unset) + (vref_avg eq unset)
let vdd_uw = -vdd_avg*vdd_cs*1e6
let vref_uw = -vref_avg*vref_cs*1e6
print vdd_uw vref_uw

* one row per held sample for the post script, written only when every measure ran
if failed gt 0
  echo "Error: $&failed measures found nothing"
  quit 1
end
let peak_column = vpeak_cs + 0*held
setplot new
let sample = vector(length(tran1.held))
let held = tran1.held
let sampled = tran1.sampled
let input_peak_v = tran1.peak_column
setscale sample
set wr_vecnames
set wr_singlescale
wrdata sampler_held.txt held sampled input_peak_v
.endc
.end
