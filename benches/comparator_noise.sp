Ligaro comparator input-referred noise, estimated from .noise

* ngspice has no periodic steady-state or periodic noise analysis, so the clocked latch
* cannot be analysed while it runs. This deck estimates the noise from .noise instead. The
* preamplifier is biased at the final common mode of the search, and its outputs drive a
* copy of the latch's tail and input pair as they stand while integrating (clock high, drains
* held near the middle of their ramp). The output is the pair's differential drain current.
* The post script weights its spectrum with the latch's integration window, a sinc squared
* of length T, where T is the time the latch's da node takes from 0.02 V to 0.4 V in the
* clocked comparator below at the same corner.
*
* The .noise runs refer the latch's noise through the preamplifier's DC gain. While the latch
* integrates, its tail edge lifts the preamplifier outputs and lowers that gain, so the
* clocked comparator also gives the gain over the window, from two runs of opposite input.
* The post script refers the latch's part of the noise through that gain instead.
*
* A third part puts the DAC cell on a clocked comparator and steps C2 on both sides around
* 0 V, which gives the DAC's attenuation with the comparator's real input capacitance, and
* so the noise at the converter's input.

.include $ROOT/spice/comparator.spice

* KLU breaks .noise, so the Sparse solver is asked for
.options sparse

.param vcm=0.025
.param vsig=0.43m

* Noise path: bias and preamplifier from their own supply. Every supply here has a small
* series resistance and decoupling, as a bare source on the supply pins stops the transient
* with 'timestep too small'.
Vsupn vddn_src 0 {vdd}
Rsupn vddn_src vddn 0.5 noisy=0
Cdecn vddn 0 20p
Vcmn cmn 0 {vcm}
Vdiff vd 0 dc 0 ac 1
Einp inp_src cmn vd 0 0.5
Einn inn_src cmn vd 0 -0.5
* the top plates, driven through a noiseless resistor so that only the comparator is counted
Rtp inp_src tinp 1k noisy=0
Rtn inn_src tinn 1k noisy=0
Ctp tinp 0 500f
Ctn tinn 0 500f
xbiasn vbp vbn vddn 0 bias
xpren tinp tinn vbp vbn poutp poutn vddn 0 preamp
xwpn poutp 0 cparasitic c=2f
xwnn poutn 0 cparasitic c=2f

* Copy of the strongarm cell's MT, M1 and M2 with the tail switch on. Its sizes must follow
* that schematic. The equaliser's switch is off while the latch integrates, so only its
* drain junctions load the outputs.
Vsupl vddl_src 0 {vdd}
Rsupl vddl_src vddl 0.5 noisy=0
Cdecl vddl 0 20p
XLT ltail 0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL1 lda poutn ltail vddl sg13_lv_pmos w=12u l=0.13u ng=4 m=1 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XL2 ldb poutp ltail vddl sg13_lv_pmos w=12u l=0.13u ng=4 m=1 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XLS poutp 0 poutn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drains held at 0.2 V through noiseless 100 ohm, whose voltage difference reads the current
Vldr ldr 0 0.2
Rlda lda ldr 100 noisy=0
Rldb ldb ldr 100 noisy=0

* Window path: the whole comparator clocked through the clock buffer, input vsig a side
Vsupt vddt_src 0 {vdd}
Rsupt vddt_src vddt 0.5
Cdect vddt 0 20p
Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p 3.025n 6.25n)
Rclk clk_src clk_in 100
Ven en_src 0 {vdd}
Ren en_src comp_en 1k
xclk clk_in comp_en clk comp_clk vddt 0 clkbuf
xclkload clk_load clk vddt 0 sg13g2_buf_2
Vcmt cmt 0 {vcm}
Vtp tp_src cmt {vsig}
Vtn tn_src cmt {-vsig}
Rtpt tp_src tinpt 1k
Rtnt tn_src tinnt 1k
Ctpt tinpt 0 500f
Ctnt tinnt 0 500f
xcmp tinpt tinnt comp_clk comp compb vddt 0 comparator
xcompload comp_load comp vddt 0 sg13g2_buf_2
xcompbload compb_load compb vddt 0 sg13g2_buf_2

* Attenuation path: the DAC cell on a second comparator clocked by the same buffer. The top
* plates are reset to ground with C2 at ground on the P side and at VREF on the N side. After
* reset both C2 swap, each through its own bottom-plate switches, so the top plates move
* apart about 0 V, where a conversion ends. All other bottom plates stay at VREF.
Vrefa vref_src 0 {vref}
Rrefa vref_src vref 10
Cref vref 0 10p
Vmida vmid_src 0 {vref/2}
Rmida vmid_src vmid 100
Cmida vmid 0 2p
Vcala vcal_src 0 {0.4*vref}
Rcala vcal_src vcal 1k
Vrsta rst_src 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
Rrsta rst_src top_rst 200
* The extracted array couples the reset gates to its plates, so they are held through 100 ohm
Vcalr calr_src 0 0
Rcalr calr_src calr 100
Von gon 0 0
* C2 gate drives: the P side goes from ground to VREF, the N side from VREF to ground,
* with 0.1 ns between the two switches of a side
.param tstep=10.0n
Vgpp2 gpp2_src 0 pwl(0 {vdd} {tstep+0.1n} {vdd} {tstep+0.2n} 0)
Vgnp2 gnp2_src 0 pwl(0 {vdd} {tstep} {vdd} {tstep+0.1n} 0)
Vgpn2 gpn2_src 0 pwl(0 0 {tstep} 0 {tstep+0.1n} {vdd})
Vgnn2 gnn2_src 0 pwl(0 0 {tstep+0.1n} 0 {tstep+0.2n} {vdd})
Rgpp2 gpp2_src gp_p2 200
Rgnp2 gnp2_src gn_p2 200
Rgpn2 gpn2_src gp_n2 200
Rgnn2 gnn2_src gn_n2 200
xdac atop_p atop_n
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ gp_p2 0 0 0 0 0 0 0 0 0 0
+ gn_p2 0 0 0 0 0 0 0 0 0 0
+ gp_n2 0 0 0 0 0 0 0 0 0 0
+ gn_n2 0 0 0 0 0 0 0 0 0 0
+ top_rst top_rst calr vmid vcal vref vddt 0 cdac
xcmpa atop_p atop_n comp_clk compa compab vddt 0 comparator
xcompaload compa_load compa vddt 0 sg13g2_buf_2
xcompabload compab_load compab vddt 0 sg13g2_buf_2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(poutp) v(poutn) v(tinp) v(tinn) v(xpren.tail) v(vddn) i(vsupn) v(xcmp.xlatch.da)
+ v(xcmp.outp) v(xcmp.outn) v(tinpt) v(tinnt) v(atop_p) v(atop_n) v(comp_clk) v(vddt_src)
+ onoise_spectrum inoise_spectrum onoise_total inoise_total

op
let preamp_ua = -i(vsupn) * 1e6
let vsg_pair = v(xpren.tail) - v(tinp)
let out_cm = v(poutp)
print preamp_ua vsg_pair out_cm

noise v(lda,ldb) vdiff dec 20 1e5 2e11
setplot noise1
wrdata noise_latch.txt onoise_spectrum inoise_spectrum
noise v(poutp,poutn) vdiff dec 20 1e5 2e11
setplot noise3
wrdata noise_preamp.txt onoise_spectrum inoise_spectrum

* preamplifier pole, and its headroom at the common mode the search starts from
ac dec 40 1e5 1e11
let gain = mag((v(poutp) - v(poutn)) / (v(tinp) - v(tinn)))
let corner = gain[0] / sqrt(2)
let fpole = 0
meas ac fpole when gain=$&corner fall=1
if fpole = 0
  echo "comparator_noise: the preamplifier's gain never falls by 3 dB"
end
let preamp_tau_ns = 1e9 / (2 * 3.141592653589793 * fpole)
print preamp_tau_ns
alter vcmn dc=0.44
op
let vsg_pair_044 = v(xpren.tail) - v(tinp)
let vsd_tail_044 = v(vddn) - v(xpren.tail)
print vsg_pair_044 vsd_tail_044

* Window, window gain and attenuation, from the third evaluation. The window is where da
* rises from 0.02 V to 0.4 V, and the gain is the mean preamplifier output over it. Figures
* shared between the two transients are kept in the const plot, which every plot can see.
setplot const
let bad = 0
let window = 0
let attenuation = 0
let top_cm_mv = 0
let out0 = 0
let out1 = 0
let in0 = 0
let in1 = 0
let run = 0
while run < 2
  if run = 1
    alterparam vsig=-0.43m
    reset
  end
  tran 2p 16n 0 2p
  let tstart = 0
  let tend = 0
  meas tran tstart when v(xcmp.xlatch.da)=0.02 rise=3
  meas tran tend when v(xcmp.xlatch.da)=0.4 rise=3
  if tstart = 0 or tend le tstart
    echo "comparator_noise: no latch window in run $&run"
    let bad = bad + 1
  end
  let vout = v(xcmp.outp) - v(xcmp.outn)
  let vin = v(tinpt) - v(tinnt)
  let outmean = 1
  let inmean = 0
  meas tran outmean avg vout from=$&tstart to=$&tend
  meas tran inmean avg vin from=$&tstart to=$&tend
  if outmean = 1 or inmean = 0
    echo "comparator_noise: the window gain was not measured in run $&run"
    let bad = bad + 1
  end
  if run = 0
    let out0 = outmean
    let in0 = inmean
    let window = tend - tstart

    * attenuation, top-plate difference at the ends of the low phases around the step
    let half = v(vddt_src)[0] / 2
    let tbefore = 0
    let tafter = 0
    meas tran tbefore when v(comp_clk)=$&half rise=2
    meas tran tafter when v(comp_clk)=$&half rise=3
    let tbefore = tbefore - 50p
    let tafter = tafter - 50p
    let vtop = v(atop_p) - v(atop_n)
    let before = 1
    let after = 1
    meas tran before find vtop at=$&tbefore
    meas tran after find vtop at=$&tafter
    if before = 1 or after = 1 or tbefore ge tstep_cs or tafter le tstep_cs
      echo "comparator_noise: the DAC step was not measured"
      let bad = bad + 1
    end
    let attenuation = (after - before) / (2 * 240 * 2 * vref_cs / 1024)
    let top_cm_mv = (v(atop_p)[length(time) - 1] + v(atop_n)[length(time) - 1]) / 2 * 1e3
  else
    let out1 = outmean
    let in1 = inmean
  end
  let run = run + 1
end

setplot const
let window_gain = (out0 - out1) / (in0 - in1)
let window_ps = window * 1e12
print window_ps top_cm_mv

* The post script reads these. A failed measure writes nothing, so the post script fails.
if bad = 0
  echo "window $&window" > noise_window.txt
  echo "window_gain $&window_gain" > noise_gain.txt
  echo "attenuation $&attenuation" > noise_attenuation.txt
end
.endc

.csparam tstep_cs = {tstep}
.csparam vref_cs = {vref}

.end
