* Ligaro bootstrap stress: device voltages of both samplers and the boosted gate drive over the input range

.include $ROOT/spice/comparator.spice

* frame timing at 10 MS/s, one input level a frame after a first frame from the operating point
.param fs = 10e6
.param frame = {1/fs}
.param tclk = {frame/16}
.param ttrack = {3.5*tclk}
.param tfirst = {frame}
.param nlevels = 6
.param tstop = {tfirst + nlevels*frame}

* P steps up from 0 V to 1.0 V and N down from 1.0 V to 0 V, each move halfway through a hold
.param vstep = 0.2
.param tmove = {0.6*frame}
.param vlow = 0
.param vhigh = {vlow + (nlevels-1)*vstep}

* gate drive is read over the last 2 ns of each track, once the bottom plates have settled
.param tsettle = 2n

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
XCref1 vref 0 cap_cmim w=36.5u l=36.5u
XCref2 vref 0 cap_cmim w=36.5u l=36.5u
XCref3 vref 0 cap_cmim w=36.5u l=36.5u
XCref4 vref 0 cap_cmim w=36.5u l=36.5u
XCref5 vref 0 cap_cmim w=36.5u l=36.5u

* input staircases, 100 ohm per side
vinp inp_src 0 pwl(0 {vlow}
+ {tfirst+0*frame+tmove} {vlow+0*vstep} {tfirst+0*frame+tmove+1n} {vlow+1*vstep}
+ {tfirst+1*frame+tmove} {vlow+1*vstep} {tfirst+1*frame+tmove+1n} {vlow+2*vstep}
+ {tfirst+2*frame+tmove} {vlow+2*vstep} {tfirst+2*frame+tmove+1n} {vlow+3*vstep}
+ {tfirst+3*frame+tmove} {vlow+3*vstep} {tfirst+3*frame+tmove+1n} {vlow+4*vstep}
+ {tfirst+4*frame+tmove} {vlow+4*vstep} {tfirst+4*frame+tmove+1n} {vlow+5*vstep})
vinn inn_src 0 pwl(0 {vhigh}
+ {tfirst+0*frame+tmove} {vhigh-0*vstep} {tfirst+0*frame+tmove+1n} {vhigh-1*vstep}
+ {tfirst+1*frame+tmove} {vhigh-1*vstep} {tfirst+1*frame+tmove+1n} {vhigh-2*vstep}
+ {tfirst+2*frame+tmove} {vhigh-2*vstep} {tfirst+2*frame+tmove+1n} {vhigh-3*vstep}
+ {tfirst+3*frame+tmove} {vhigh-3*vstep} {tfirst+3*frame+tmove+1n} {vhigh-4*vstep}
+ {tfirst+4*frame+tmove} {vhigh-4*vstep} {tfirst+4*frame+tmove+1n} {vhigh-5*vstep})
rinp inp_src inp 100
rinn inn_src inn 100

* sample, 100 ps edges, through the controller's output cell
vsample sample_src 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {ttrack-100p} {frame})
rsample sample_src sample_a 100
xbuf_sample sample sample_a vdd_bench 0 sg13g2_buf_2

* calibration reset for the first 5 ns, so the floating top plates and bridge nodes start defined
vcal cal_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rcal cal_src cal_a 100
xbuf_cal cal_reset cal_a vdd_bench 0 sg13g2_buf_2

* every bit low, so every bottom plate goes to VREF in hold
vlow low_src 0 0
rlow low_src low 100
xbuf_bits_p bits_p low vdd_bench 0 sg13g2_buf_2
xbuf_bits_n bits_n low vdd_bench 0 sg13g2_buf_2

* samplers
xbsp inp sample top_rst_p hold_p bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 vdd 0 bootstrap
xbsn inn sample top_rst_n hold_n bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 vdd 0 bootstrap

* bottom-plate drivers
xdrv_p2 bits_p hold_p gp_p2 gn_p2 vdd 0 bpdrv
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
xdrv_n2 bits_n hold_n gp_n2 gn_n2 vdd 0 bpdrv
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

* control lines along the driver row, as in the macro
XCw_hold_p hold_p 0 cparasitic C=20f
XCw_hold_n hold_n 0 cparasitic C=20f
XCw_sample sample 0 cparasitic C=15f

* The operating point needs more Newton iterations than the default before gmin stepping takes
* over, and the top plates and bridge nodes, which float on the extracted array's capacitors, a
* starting point for it alone.
.option itl1=1000
.ic v(top_p)=0 v(top_n)=0 v(xdac.bridge_p)=0.5 v(xdac.bridge_n)=0.5

* The 10 ps print step is the grid on which the held voltages are read, the step ceiling is 100 ps.
.tran 10p {tstop} 0 100p

.csparam frame_cs = {frame}
.csparam tfirst_cs = {tfirst}
.csparam ttrack_cs = {ttrack}
.csparam tsettle_cs = {tsettle}
.csparam tstop_cs = {tstop}
.csparam nlevels_cs = {nlevels}
.csparam vdd_cs = {vdd}

.control
set num_threads=1
save inp inn sample top_rst_p top_rst_n hold_p hold_n vdd
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ xbsp.sample_b xbsp.top_rst_b xbsp.hold_b xbsp.hold_sense xbsp.on_1 xbsp.on xbsp.on_b xbsp.hold_x xbsp.hx_1
+ xbsp.boost_top xbsp.boost_bot xbsp.gate xbsp.gate_ctl xbsp.gate_mid
+ xbsp.on_d1 xbsp.on_d2 xbsp.on_d3 xbsp.on_late xbsp.bottom_on xbsp.bo_1
+ xbsn.sample_b xbsn.top_rst_b xbsn.hold_b xbsn.hold_sense xbsn.on_1 xbsn.on xbsn.on_b xbsn.hold_x xbsn.hx_1
+ xbsn.boost_top xbsn.boost_bot xbsn.gate xbsn.gate_ctl xbsn.gate_mid
+ xbsn.on_d1 xbsn.on_d2 xbsn.on_d3 xbsn.on_late xbsn.bottom_on xbsn.bo_1
run

* boosted gate drive in the settled end of each track; P is at level j in frame j, N at level nlevels-1-j
* A failed meas keeps its old value, so each one starts from a value no node can have.
let unset = -1e9
let failed = 0
let drive_p = v(xbsp.gate) - v(inp)
let drive_n = v(xbsn.gate) - v(inn)
let drive = vector(nlevels_cs)*0 + 1e9
let j = 0
while j lt nlevels_cs
  let t_end = tfirst_cs + j*frame_cs + ttrack_cs
  let t_begin = t_end - tsettle_cs
  let drive_p_min = unset
  let drive_n_min = unset
  meas tran drive_p_min min drive_p from=$&t_begin to=$&t_end
  meas tran drive_n_min min drive_n from=$&t_begin to=$&t_end
  let failed = failed + (drive_p_min eq unset) + (drive_n_min eq unset)
  if drive_p_min lt drive[j]
    let drive[j] = drive_p_min
  end
  let level_n = nlevels_cs - 1 - j
  if drive_n_min lt drive[level_n]
    let drive[level_n] = drive_n_min
  end
  let j = j + 1
end
if failed gt 0
  echo "Error: $&failed gate-drive measures found nothing"
  quit 1
end
let boost_bot_min_v = vecmin(v(xbsp.boost_bot))
if vecmin(v(xbsn.boost_bot)) lt boost_bot_min_v
  let boost_bot_min_v = vecmin(v(xbsn.boost_bot))
end
let gate_drive_0v0_v = drive[0]
let gate_drive_0v2_v = drive[1]
let gate_drive_0v4_v = drive[2]
let gate_drive_0v6_v = drive[3]
let gate_drive_0v8_v = drive[4]
let gate_drive_1v0_v = drive[5]
let gate_drive_min_v = vecmin(drive)
print gate_drive_0v0_v gate_drive_0v2_v gate_drive_0v4_v gate_drive_0v6_v gate_drive_0v8_v gate_drive_1v0_v
print gate_drive_min_v boost_bot_min_v

* every device of the bootstrap cell as drain, gate, source
set device = ( MPs1 MNs1 MPtr MNtr MPd1 MNd1 MPhs1 MNhs1 MPhs2 MNhs2
+ MPona MPonb MNona MNonb MPob MNob MPhxa MPhxb MNhxa MNhxb MPho MNho
+ MPcharge MNbottom MPgate MPctl MNstart MNkeep MNin MNcasc MNoff
+ MPdl1 MNdl1 MPdl2 MNdl2 MPdl3 MNdl3 MPdl4 MNdl4 MPbo1 MPbo2 MNbo1 MNbo2
+ MNfinger2 MNfinger3 MNfinger4 MNfinger5 MNfinger6 MNfinger7 MNfinger8 MNfinger9 MNfinger10 MNfinger11 MNfinger12 )
set drain = ( sample_b sample_b top_rst top_rst top_rst_b top_rst_b hold_b hold_b hold_sense hold_sense
+ on_1 on on on on_b on_b hold_x hold_x hold_x hx_1 hold hold
+ boost_top boost_bot gate gate_ctl gate_ctl gate_ctl boost_bot gate gate_mid
+ on_d1 on_d1 on_d2 on_d2 on_d3 on_d3 on_late on_late bottom_on bottom_on bottom_on bo_1
+ bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 )
set gate = ( sample sample sample_b sample_b top_rst top_rst hold hold hold_b hold_b
+ top_rst_b hold_sense top_rst_b hold_sense on on sample_b on_b sample_b on_b hold_x hold_x
+ gate bottom_on gate_ctl gate on gate gate vdd on_b
+ on on on_d1 on_d1 on_d2 on_d2 on_d3 on_d3 on on_late on on_late
+ gate gate gate gate gate gate gate gate gate gate gate )
set source = ( vdd vss vdd vss vdd vss vdd vss vdd vss
+ vdd on_1 vss vss vdd vss vdd vdd hx_1 vss vdd vss
+ vdd vss boost_top boost_top boost_bot boost_bot vin gate_mid vss
+ vdd vss vdd vss vdd vss vdd vss vdd vdd bo_1 vss
+ vin vin vin vin vin vin vin vin vin vin vin )

* Device voltages on a 10 ps grid. The peak is the largest instant value. The held value is the
* largest level that a device keeps for 100 ps or longer: the edge kicks of a few tens of ps that every
* gate shows at ff_cold, the bench's own standard-cell buffers included, do not count in it.
linearize
let grid = length(time)
let window = 10
let last = grid - 1 - window
let xbsp.vin = v(inp)
let xbsn.vin = v(inn)
let xbsp.vdd = v(vdd)
let xbsn.vdd = v(vdd)
let xbsp.vss = 0*v(vdd)
let xbsn.vss = 0*v(vdd)
let xbsp.sample = v(sample)
let xbsn.sample = v(sample)
let xbsp.top_rst = v(top_rst_p)
let xbsn.top_rst = v(top_rst_n)
let xbsp.hold = v(hold_p)
let xbsn.hold = v(hold_n)
foreach bit 2 3 4 5 6 7 8 9 10 11 12
  let xbsp.bp$bit = v(bp_p$bit)
  let xbsn.bp$bit = v(bp_n$bit)
end

let peak_gs = -1
let peak_gd = -1
let peak_ds = -1
let held_oxide = -1
let count = 0
let ndevices = $#device
foreach side xbsp. xbsn.
  let k = 1
  while k le ndevices
    set kk = "$&k"
    set name = $device[$kk]
    set nd = $drain[$kk]
    set ng = $gate[$kk]
    set ns = $source[$kk]
    let gs = abs(v($side$ng) - v($side$ns))
    let gd = abs(v($side$ng) - v($side$nd))
    let ds = abs(v($side$nd) - v($side$ns))
    let oxide = (gs + gd + abs(gs - gd))/2
    let held = oxide[0,last]
    let shift = 1
    while shift le window
      let top = last + shift
      let later = oxide[shift,top]
      let held = (held + later - abs(held - later))/2
      let shift = shift + 1
    end
    let held_max = vecmax(held)
    if vecmax(gs) gt peak_gs
      let peak_gs = vecmax(gs)
      set gs_name = "$side$name"
    end
    if vecmax(gd) gt peak_gd
      let peak_gd = vecmax(gd)
      set gd_name = "$side$name"
    end
    if vecmax(ds) gt peak_ds
      let peak_ds = vecmax(ds)
      set ds_name = "$side$name"
    end
    if held_max gt held_oxide
      let held_oxide = held_max
      set held_name = "$side$name"
    end
    let peak_max = vecmax(oxide)
    if peak_max gt vdd_cs
      echo "above VDD: $side$name peak $&peak_max held $&held_max"
    end
    let count = count + 1
    let k = k + 1
  end
end
echo "largest gate-source on $gs_name, gate-drain on $gd_name, drain-source on $ds_name, held on $held_name"

let devices_checked = count
let gate_source_peak_v = peak_gs
let gate_drain_peak_v = peak_gd
let drain_source_peak_v = peak_ds
let oxide_held_v = held_oxide
print devices_checked gate_source_peak_v gate_drain_peak_v drain_source_peak_v oxide_held_v

.endc
.end
