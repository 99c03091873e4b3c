* Ligaro DAC step: settling of the top plate after C2 and after C8 go to ground through their NMOS

.include $ROOT/spice/comparator.spice

* The samplers stay in hold. The calibration reset puts the top plates at vcal and the bridge nodes at
* vmid until 20 ns. C8 goes to ground at 30 ns, from balance, and C2 at 45 ns.
.param trelease = 20n
.param tc8 = 30n
.param tc2 = 45n
.param tsettled = 10n

* error left 1.6 ns after the top plate's midpoint, the settling time that the step timing allows
.param tbudget = 1.6n
.param tstop = {tc2 + tsettled + 1n}

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
XCref1 vref 0 cap_cmim w=36.5u l=36.5u
XCref2 vref 0 cap_cmim w=36.5u l=36.5u
XCref3 vref 0 cap_cmim w=36.5u l=36.5u
XCref4 vref 0 cap_cmim w=36.5u l=36.5u
XCref5 vref 0 cap_cmim w=36.5u l=36.5u

* mid-scale input, 100 ohm per side
vin in_src 0 0.5
rinp in_src inp 100
rinn in_src inn 100

* sample held low through the controller's output cell, so every bottom plate sits at VREF
vsample sample_src 0 0
rsample sample_src sample_a 100
xbuf_sample sample sample_a vdd_bench 0 sg13g2_buf_2

vcal cal_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
rcal cal_src cal_a 100
xbuf_cal cal_reset cal_a vdd_bench 0 sg13g2_buf_2

* C2's and C8's bits through the controller's output cells; the others stay low
vbit2 bit2_src 0 pwl(0 0 {tc2} 0 {tc2+100p} {vdd})
rbit2 bit2_src bit2_a 100
xbuf_bit2 bit_p2 bit2_a vdd_bench 0 sg13g2_buf_2
vbit8 bit8_src 0 pwl(0 0 {tc8} 0 {tc8+100p} {vdd})
rbit8 bit8_src bit8_a 100
xbuf_bit8 bit_p8 bit8_a vdd_bench 0 sg13g2_buf_2
vlow low_src 0 0
rlow low_src low 100
xbuf_bits_p bits_p low vdd_bench 0 sg13g2_buf_2
xbuf_bits_n bits_n low vdd_bench 0 sg13g2_buf_2

* samplers
xbsp inp sample top_rst_p hold_p bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 vdd 0 bootstrap
xbsn inn sample top_rst_n hold_n bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 vdd 0 bootstrap

* bottom-plate drivers, sized with their switches as in the macro
xdrv_p2 bit_p2 hold_p gp_p2 gn_p2 vdd 0 bpdrv_large
xdrv_p3 bits_p hold_p gp_p3 gn_p3 vdd 0 bpdrv_large
xdrv_p4 bits_p hold_p gp_p4 gn_p4 vdd 0 bpdrv
xdrv_p5 bits_p hold_p gp_p5 gn_p5 vdd 0 bpdrv
xdrv_p6 bits_p hold_p gp_p6 gn_p6 vdd 0 bpdrv_small
xdrv_p7 bits_p hold_p gp_p7 gn_p7 vdd 0 bpdrv_small
xdrv_p8 bit_p8 hold_p gp_p8 gn_p8 vdd 0 bpdrv_large
xdrv_p9 bits_p hold_p gp_p9 gn_p9 vdd 0 bpdrv
xdrv_p10 bits_p hold_p gp_p10 gn_p10 vdd 0 bpdrv
xdrv_p11 bits_p hold_p gp_p11 gn_p11 vdd 0 bpdrv_small
xdrv_p12 bits_p hold_p gp_p12 gn_p12 vdd 0 bpdrv_small
xdrv_n2 bits_n hold_n gp_n2 gn_n2 vdd 0 bpdrv_large
xdrv_n3 bits_n hold_n gp_n3 gn_n3 vdd 0 bpdrv_large
xdrv_n4 bits_n hold_n gp_n4 gn_n4 vdd 0 bpdrv
xdrv_n5 bits_n hold_n gp_n5 gn_n5 vdd 0 bpdrv
xdrv_n6 bits_n hold_n gp_n6 gn_n6 vdd 0 bpdrv_small
xdrv_n7 bits_n hold_n gp_n7 gn_n7 vdd 0 bpdrv_small
xdrv_n8 bits_n hold_n gp_n8 gn_n8 vdd 0 bpdrv_large
xdrv_n9 bits_n hold_n gp_n9 gn_n9 vdd 0 bpdrv
xdrv_n10 bits_n hold_n gp_n10 gn_n10 vdd 0 bpdrv
xdrv_n11 bits_n hold_n gp_n11 gn_n11 vdd 0 bpdrv_small
xdrv_n12 bits_n hold_n gp_n12 gn_n12 vdd 0 bpdrv_small

* DAC, references and the comparator on the top plates, its clock idle low
xdac top_p top_n
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12
+ gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12
+ gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12
+ gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12
+ top_rst_p top_rst_n cal_reset vmid vcal vref vdd 0 cdac
xref vref vmid vcal 0 refgen
vcomp_clk comp_clk_src 0 0
rcomp_clk comp_clk_src comp_clk_a 100
xbuf_comp_clk comp_clk comp_clk_a vdd_bench 0 sg13g2_buf_2
xcmp top_p top_n comp_clk comp compb vdd 0 comparator
xcomp_load comp_load comp vdd_bench 0 sg13g2_buf_2
xcompb_load compb_load compb vdd_bench 0 sg13g2_buf_2

* control lines along the driver row
XCw_hold_p hold_p 0 cparasitic C=20f
XCw_hold_n hold_n 0 cparasitic C=20f
XCw_sample sample 0 cparasitic C=15f
XCw_comp_clk comp_clk 0 cparasitic C=10f

* The operating point needs more Newton iterations than the default before gmin stepping takes over.
* The C8 step is about 8 mV at the top plate, so the solver tolerance is tightened.
.option itl1=1000 reltol=1e-5

.tran 10p {tstop} 0 50p

.csparam tc2_cs = {tc2}
.csparam tc8_cs = {tc8}
.csparam tsettled_cs = {tsettled}
.csparam tbudget_cs = {tbudget}
.csparam vdd_cs = {vdd}

.control
set num_threads=1
save top_p top_n bit_p2 bit_p8 bp_p2 bp_p8
run
let top = v(top_p) - v(top_n)

* Time constant from 50 to 90 % of the step, tau = (t90 - t50)/ln(5), which still holds some of the
* driver's edge and so reads long. Past 99 % the comparator pulls both plates over several ns, which
* the error at 1.6 ns shows apart. The delay runs from the bit's midpoint to the top plate's. Steps are
* read on top_p - top_n, which takes out the comparator's common-mode pull.
* A failed meas keeps its old value, so each one starts from a value no node can have.
let unset = -1e9
let failed = 0
let half = vdd_cs/2
let taus = vector(2)
let delays = vector(2)
let errors = vector(2)
let starts = vector(2)
let starts[0] = tc2_cs
let starts[1] = tc8_cs
set bits = ( bit_p2 bit_p8 )
let d = 0
while d lt 2
  let index = d + 1
  set position = "$&index"
  set bit = $bits[$position]
  let t_start = starts[d]
  let t_end = t_start + tsettled_cs
  let top_start = unset
  let top_end = unset
  meas tran top_start find top at=$&t_start
  meas tran top_end find top at=$&t_end
  let level50 = top_start + 0.5*(top_end - top_start)
  let level90 = top_start + 0.9*(top_end - top_start)
  let t_bit = unset
  let t50 = unset
  let t90 = unset
  let top_late = unset
  meas tran t_bit when v($bit)=$&half rise=1 from=$&t_start
  meas tran t50 when top=$&level50 fall=1 from=$&t_start
  meas tran t90 when top=$&level90 fall=1 from=$&t_start
  let t_late = t50 + tbudget_cs
  meas tran top_late find top at=$&t_late
  let failed = failed + (top_start eq unset) + (top_end eq unset) + (t_bit eq unset)
  let failed = failed + (t50 eq unset) + (t90 eq unset) + (top_late eq unset)
  let taus[d] = (t90 - t50)/ln(5)*1e12
  let errors[d] = abs((top_end - top_late)/(top_end - top_start))*100
  let delays[d] = (t50 - t_bit)*1e12
  let d = d + 1
end
if failed gt 0
  echo "Error: $&failed step measures found nothing"
  quit 1
end

let tau_c2_ps = taus[0]
let tau_c8_ps = taus[1]
let delay_c2_ps = delays[0]
let delay_c8_ps = delays[1]
let error_c2_pct = errors[0]
let error_c8_pct = errors[1]
let tau_max_ps = vecmax(taus)
print tau_c2_ps tau_c8_ps tau_max_ps delay_c2_ps delay_c8_ps error_c2_pct error_c8_pct
.endc
.end
