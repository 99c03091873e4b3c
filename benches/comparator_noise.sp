Ligaro comparator input-referred noise, estimated from .noise

* ngspice has no periodic steady-state or periodic noise analysis, so the clocked latch
* cannot be analysed while it runs. This deck estimates the noise from .noise instead. The
* preamplifier is biased at the final common mode of the search, and its outputs drive a
* copy of the latch's tail and input pair as they stand while integrating (clock high, drains
* held near the middle of their ramp). The output is the pair's differential drain current.
* The post script weights its spectrum with the latch's integration window, a sinc squared
* of length T, and divides by the low-frequency gain. T is the time the latch's da node takes
* from 0.02 V to 0.4 V, where the cross-coupled pair turns on, measured in the transient
* below at the same corner.

.include $ROOT/spice/comparator.spice

* KLU breaks .noise, so the Sparse solver is asked for
.options sparse

.param vcm=0.025
.param vhalf=0.43m
.param cser=440f cpar=60f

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
* that schematic.
Vsupl vddl_src 0 {vdd}
Rsupl vddl_src vddl 0.5 noisy=0
Cdecl vddl 0 20p
XLT ltail 0 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XL1 lda poutn ltail vddl sg13_lv_pmos w=6u l=0.13u ng=2 m=1 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XL2 ldb poutp ltail vddl sg13_lv_pmos w=6u l=0.13u ng=2 m=1 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* drains held at 0.2 V through noiseless 100 ohm, whose voltage difference reads the current
Vldr ldr 0 0.2
Rlda lda ldr 100 noisy=0
Rldb ldb ldr 100 noisy=0

* window path: the whole comparator clocked through the clock buffer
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
Vtp tp_src cmt {vhalf}
Vtn tn_src cmt {-vhalf}
Rtpt tp_src tinpt 1k
Rtnt tn_src tinnt 1k
Ctpt tinpt 0 500f
Ctnt tinnt 0 500f
xcmp tinpt tinnt comp_clk comp compb vddt 0 comparator
xcompload comp_load comp vddt 0 sg13g2_buf_2
xcompbload compb_load compb vddt 0 sg13g2_buf_2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(poutp) v(poutn) v(tinp) v(tinn) v(xpren.tail) v(vddn) i(vsupn) v(xcmp.xlatch.da) onoise_spectrum inoise_spectrum onoise_total inoise_total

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
meas ac fpole when gain=$&corner fall=1
let preamp_tau_ns = 1e9 / (2 * 3.141592653589793 * fpole)
print preamp_tau_ns
alter vcmn dc=0.44
op
let vsg_pair_044 = v(xpren.tail) - v(tinp)
let vsd_tail_044 = v(vddn) - v(xpren.tail)
print vsg_pair_044 vsd_tail_044

tran 2p 16n 0 2p
meas tran tstart when v(xcmp.xlatch.da)=0.02 rise=3
meas tran tend when v(xcmp.xlatch.da)=0.4 rise=3
let window = tend - tstart
echo "window $&window" > noise_window.txt
.endc

.end
