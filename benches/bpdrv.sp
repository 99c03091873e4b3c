* Ligaro bottom-plate drivers: break-before-make gaps and launch delay of the largest and smallest driver

.include $ROOT/spice/comparator.spice

* frame timing at 10 MS/s; the drivers are read in the second frame
.param fs = 10e6
.param frame = {1/fs}
.param tclk = {frame/16}
.param ttrack = {3.5*tclk}
.param tfirst = 10n
.param thold = {tfirst + frame + ttrack}
.param tstop = {thold + 60n}

* C2 (largest driver) and C12 (smallest) go to ground and back during the hold, at different times
.param trise_large = {thold + 10n}
.param tfall_large = {thold + 30n}
.param trise_small = {thold + 20n}
.param tfall_small = {thold + 40n}

* A switch counts as on once its gate is 0.3 V past its source: gn above 0.3 V, gp below VREF - 0.3 V.
.param von = 0.3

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

* sample, 100 ps edges, through the controller's output cell
vsample sample_src 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {ttrack-100p} {frame})
rsample sample_src sample_a 100
xbuf_sample sample sample_a vdd_bench 0 sg13g2_buf_2

* calibration reset for the first 5 ns, so the floating top plates and bridge nodes start defined
vcal cal_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rcal cal_src cal_a 100
xbuf_cal cal_reset cal_a vdd_bench 0 sg13g2_buf_2

* bits through the controller's output cells; the others stay low
vbit_large large_src 0 pwl(0 0 {trise_large} 0 {trise_large+100p} {vdd} {tfall_large} {vdd} {tfall_large+100p} 0)
rbit_large large_src large_a 100
xbuf_large bit_p2 large_a vdd_bench 0 sg13g2_buf_2
vbit_small small_src 0 pwl(0 0 {trise_small} 0 {trise_small+100p} {vdd} {tfall_small} {vdd} {tfall_small+100p} 0)
rbit_small small_src small_a 100
xbuf_small bit_p12 small_a vdd_bench 0 sg13g2_buf_2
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
xdrv_p8 bits_p hold_p gp_p8 gn_p8 vdd 0 bpdrv_large
xdrv_p9 bits_p hold_p gp_p9 gn_p9 vdd 0 bpdrv
xdrv_p10 bits_p hold_p gp_p10 gn_p10 vdd 0 bpdrv
xdrv_p11 bits_p hold_p gp_p11 gn_p11 vdd 0 bpdrv_small
xdrv_p12 bit_p12 hold_p gp_p12 gn_p12 vdd 0 bpdrv_small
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

* wire loads: control lines along the driver row and the gate lines from each driver to its switches
XCw_hold_p hold_p 0 cparasitic C=20f
XCw_hold_n hold_n 0 cparasitic C=20f
XCw_sample sample 0 cparasitic C=15f
XCw_comp_clk comp_clk 0 cparasitic C=10f

* The operating point needs more Newton iterations than the default before gmin stepping takes over.
.option itl1=1000

.tran 10p {tstop} 0 200p

.csparam thold_cs = {thold}
.csparam trise_large_cs = {trise_large}
.csparam tfall_large_cs = {tfall_large}
.csparam trise_small_cs = {trise_small}
.csparam tfall_small_cs = {tfall_small}
.csparam von_cs = {von}
.csparam vdd_cs = {vdd}
.csparam vref_cs = {vref}

.control
set num_threads=1
save bit_p2 bit_p12 gp_p2 gn_p2 gp_p12 gn_p12 hold_p bp_p2 bp_p12
run

* For each driver: the PMOS switch turns off before the NMOS turns on as the bit rises, and the NMOS
* turns off before the PMOS turns on as it falls. A failed meas keeps its old value, so each starts unset.
let unset = -1e9
let failed = 0
let half = vdd_cs/2
let pmos_on = vref_cs - von_cs
let gaps = vector(4)
let launches = vector(4)
set bits = ( bit_p2 bit_p12 )
set pgates = ( gp_p2 gp_p12 )
set ngates = ( gn_p2 gn_p12 )
let rises = vector(2)
let falls = vector(2)
let rises[0] = trise_large_cs - 1e-9
let rises[1] = trise_small_cs - 1e-9
let falls[0] = tfall_large_cs - 1e-9
let falls[1] = tfall_small_cs - 1e-9
let d = 0
while d lt 2
  let index = d + 1
  set position = "$&index"
  set bit = $bits[$position]
  set gp = $pgates[$position]
  set gn = $ngates[$position]
  let t_rise = rises[d]
  let t_fall = falls[d]
  let j = 2*d
  let j1 = j + 1
  let bit_up = unset
  let pmos_off = unset
  let nmos_on = unset
  let gn_up = unset
  let bit_down = unset
  let nmos_off = unset
  let pmos_back = unset
  let gp_down = unset
  meas tran bit_up when v($bit)=$&half rise=1 from=$&t_rise
  meas tran pmos_off when v($gp)=$&pmos_on rise=1 from=$&t_rise
  meas tran nmos_on when v($gn)=$&von_cs rise=1 from=$&t_rise
  meas tran gn_up when v($gn)=$&half rise=1 from=$&t_rise
  meas tran bit_down when v($bit)=$&half fall=1 from=$&t_fall
  meas tran nmos_off when v($gn)=$&von_cs fall=1 from=$&t_fall
  meas tran pmos_back when v($gp)=$&pmos_on fall=1 from=$&t_fall
  meas tran gp_down when v($gp)=$&half fall=1 from=$&t_fall
  let failed = failed + (bit_up eq unset) + (pmos_off eq unset) + (nmos_on eq unset) + (gn_up eq unset)
  let failed = failed + (bit_down eq unset) + (nmos_off eq unset) + (pmos_back eq unset) + (gp_down eq unset)
  let gaps[j] = (nmos_on - pmos_off)*1e12
  let gaps[j1] = (pmos_back - nmos_off)*1e12
  let launches[j] = (gn_up - bit_up)*1e12
  let launches[j1] = (gp_down - bit_down)*1e12
  let d = d + 1
end
if failed gt 0
  echo "Error: $&failed driver measures found nothing"
  quit 1
end

let gap_to_ground_large_ps = gaps[0]
let gap_to_vref_large_ps = gaps[1]
let gap_to_ground_small_ps = gaps[2]
let gap_to_vref_small_ps = gaps[3]
let launch_to_ground_large_ps = launches[0]
let launch_to_vref_large_ps = launches[1]
let launch_to_ground_small_ps = launches[2]
let launch_to_vref_small_ps = launches[3]
let gap_min_ps = vecmin(gaps)
let launch_max_ps = vecmax(launches)
print gap_to_ground_large_ps gap_to_vref_large_ps gap_to_ground_small_ps gap_to_vref_small_ps gap_min_ps
print launch_to_ground_large_ps launch_to_vref_large_ps launch_to_ground_small_ps launch_to_vref_small_ps launch_max_ps
.endc
.end
