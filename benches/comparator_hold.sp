Ligaro comparator: decision time and hold through the low phase at 160 MHz

.include $ROOT/spice/comparator.spice

.param period=6.25n
* Half an LSB at the ADC input is 0.86 mV at the comparator, split over both sides. The
* bottom-plate step is scaled up for the DAC's own divider and for the comparator's input
* capacitance (cin, about 180 fF a side as the DAC sees it). The deck prints the input it
* really got, as input_uv.
.param vhalf=0.43m
.param cser=440f cpar=60f cin=180f
.param vbot={vhalf*(cser+cpar+cin)/cser}
.param vcm=0.025

* Supplies with on-chip decoupling, one each for the comparator, the clock buffer and the
* loads. The series resistance also keeps the solver out of 'timestep too small' on the
* clock edges, which a bare source on the supply pin runs into.
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Cdec vdd 0 20p
Vcmp vdd_cmp_src 0 {vdd}
Rcmp vdd_cmp_src vdd_cmp 0.5
Cdcmp vdd_cmp 0 20p
Vclb vdd_clk_src 0 {vdd}
Rclb vdd_clk_src vdd_clk 0.5
Cdclb vdd_clk 0 20p

* clock from the pad side through 100 ohm with 100 ps edges, comp_en held high
Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclk clk_src clk_in 100
Ven en_src 0 {vdd}
Ren en_src comp_en 1k

xclk clk_in comp_en clk comp_clk vdd_clk 0 clkbuf
xclkload clk_load clk vdd 0 sg13g2_buf_2

* DAC seen from the top plates: bottom plates switched through 500 ohm, 440 fF series,
* 60 fF to ground, DC set through 100 Mohm, which also drains the input pair's gate leakage.
* The input flips sign every cycle, 0.4 ns after the falling edge. The operating point is
* taken with the bottom plates at zero, so the steps are symmetric about the common mode.
Vsqp sqp 0 pulse({vbot} {-vbot} {period/2+0.5n+0.4n} 100p 100p {period-100p} {2*period})
Vsqn sqn 0 pulse({-vbot} {vbot} {period/2+0.5n+0.4n} 100p 100p {period-100p} {2*period})
Vofp botp sqp pwl(0 {-vbot} 0.1n {-vbot} 0.2n 0)
Vofn botn sqn pwl(0 {vbot} 0.1n {vbot} 0.2n 0)
Rswp botp bpp 500
Rswn botn bpn 500
Csp bpp inp {cser}
Csn bpn inn {cser}
Cpp inp 0 {cpar}
Cpn inn 0 {cpar}
Vcm cm 0 {vcm}
Rdcp cm inp 100meg
Rdcn cm inn 100meg

* The comparator's cells as its subcircuit joins them, the latch and the equaliser on supplies
* of their own so that their power can be read
Vlat vdd_lat_src 0 {vdd}
Rlat vdd_lat_src vdd_lat 0.5
Cdlat vdd_lat 0 20p
Vclr vdd_clr_src 0 {vdd}
Rclr vdd_clr_src vdd_clr 0.5
Cdclr vdd_clr 0 20p
xbias vbp vbn vdd_cmp 0 bias
xpre inp inn vbp vbn outp outn vdd_cmp 0 preamp
xlatch outp outn comp_clk comp compb vdd_lat 0 strongarm
xclear outp outn comp_clk vdd_clr 0 equaliser
xwp outp 0 cparasitic c=2f
xwn outn 0 cparasitic c=2f
xcompload comp_load comp vdd 0 sg13g2_buf_2
xcompbload compb_load compb vdd 0 sg13g2_buf_2

.control
set num_threads=1
save v(comp) v(comp_clk) v(vdd_src) v(inp) v(inn) i(vcmp) i(vclb) i(vlat) i(vclr)
tran 2p 76n 0 2p

* cycle k is positive for even k, so comp must be 1 after its high phase
let half = v(vdd_src)[0]/2
let high = v(comp) ge half
let vdiff = v(inp) - v(inn)
let errors = 0
let worst = 0
let checked = 0
let smallest = 1
let k = 2
while k < 12
  let tr = 0
  let tf = 0
  let tn = 0
  let edge = k + 1
  let next = k + 2
  meas tran tr when v(comp_clk)=$&half rise=$&edge
  meas tran tf when v(comp_clk)=$&half fall=$&edge
  meas tran tn when v(comp_clk)=$&half rise=$&next
  if tr = 0 or tf = 0 or tn = 0
    echo "comparator_hold: a comp_clk edge of cycle $&k is missing"
    let errors = errors + 100
  end
  let expect = 1 - k + 2 * floor(k / 2)
  let tin = tr - 0.1n
  meas tran vin find vdiff at=$&tin
  if abs(vin) < smallest
    let smallest = abs(vin)
  end
  if (vin > 0) ne expect
    echo "comparator_hold: the input before cycle $&k has the wrong sign"
    let errors = errors + 100
  end
  let inhigh = (time ge tr) * (time le tf)
  let reached = inhigh * (high eq expect)
  let first = vecmin(time * reached + 1 * (1 - reached))
  let decision = first - tr
  if decision > worst
    let worst = decision
  end
  let inlow = (time ge tf) * (time le tn)
  let lowest = vecmin(v(comp) * inlow + 2 * v(vdd_src)[0] * (1 - inlow))
  let highest = vecmax(v(comp) * inlow)
  if expect = 1
    if lowest < 0.9 * v(vdd_src)[0]
      let errors = errors + 1
    end
  else
    if highest > 0.1 * v(vdd_src)[0]
      let errors = errors + 1
    end
  end
  let checked = checked + 1
  let k = k + 1
end

let hold_errors = errors
let phases_checked = checked
let decision_ns = worst * 1e9
let input_uv = smallest * 1e6
let icmp = 0
let iclk = 0
let ilat = 0
let iclr = 0
meas tran icmp avg i(vcmp) from=12.5n to=75n
meas tran iclk avg i(vclb) from=12.5n to=75n
meas tran ilat avg i(vlat) from=12.5n to=75n
meas tran iclr avg i(vclr) from=12.5n to=75n
if icmp ge 0 or iclk ge 0 or ilat ge 0 or iclr ge 0
  echo "comparator_hold: a supply current was not measured"
  let hold_errors = hold_errors + 100
end
let comparator_uw = -icmp * v(vdd_src)[0] * 1e6
let clkbuf_uw = -iclk * v(vdd_src)[0] * 1e6
let preamp_bias_uw = comparator_uw
let latch_uw = -ilat * v(vdd_src)[0] * 1e6
let clear_uw = -iclr * v(vdd_src)[0] * 1e6
let comparator_uw = preamp_bias_uw + latch_uw + clear_uw
print hold_errors phases_checked decision_ns input_uv comparator_uw clkbuf_uw latch_uw clear_uw preamp_bias_uw
.endc

.end
