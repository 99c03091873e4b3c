Ligaro comparator: input offset of preamplifier and latch, by a binary search

* Each step of the search is a short clocked run at one DC input, and the third decision is
* read. The input moves toward the threshold, so after 12 steps the threshold is known to
* 10 uV. With mismatch on, each run is one seed. The top plates sit at the common mode
* where a conversion ends, behind the DAC's capacitance.

.include $ROOT/spice/comparator.spice

.param period=6.25n
.param vcm=0.025
.param vin=0

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Cdec vdd 0 20p
Vcmp vdd_cmp_src 0 {vdd}
Rcmp vdd_cmp_src vdd_cmp 0.5
Cdcmp vdd_cmp 0 20p

* clock from the pad side through 100 ohm with 100 ps edges, comp_en held high
Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclk clk_src clk_in 100
Ven en_src 0 {vdd}
Ren en_src comp_en 1k
xclk clk_in comp_en clk comp_clk vdd 0 clkbuf
xclkload clk_load clk vdd 0 sg13g2_buf_2

* top plates, 500 fF each, set through 1 kohm
Vcm cm 0 {vcm}
Vtp tp_src cm {vin/2}
Vtn tn_src cm {-vin/2}
Rtp tp_src inp 1k
Rtn tn_src inn 1k
Ctp inp 0 500f
Ctn inn 0 500f

xcmp inp inn comp_clk comp compb vdd_cmp 0 comparator
xcompload comp_load comp vdd 0 sg13g2_buf_2
xcompbload compb_load compb vdd 0 sg13g2_buf_2

.control
set num_threads=1
save v(comp) v(comp_clk) v(vdd_src)

* Decision of the third cycle at input vin, in decided: 1, 0, or -1 when it was not read or
* did not reach a rail
setplot const
let faults = 0
let low = -20e-3
let high = 20e-3
let decided = -1
let step = 0
while step < 14

  * the two ends first, which must decide 0 and 1, then the search
  if step = 0
    let probe = low
  else
    if step = 1
      let probe = high
    else
      let probe = (low + high) / 2
    end
  end
  alterparam vin=$&probe
  reset
  tran 5p 19n 0 5p

  let half = v(vdd_src)[0] / 2
  let tdecide = 0
  meas tran tdecide when v(comp_clk)=$&half fall=3
  let level = -1
  if tdecide > 0
    meas tran level find v(comp) at=$&tdecide
  end
  let decided = -1
  if level ge 0.9 * v(vdd_src)[0]
    let decided = 1
  end
  if level > -0.05 and level le 0.1 * v(vdd_src)[0]
    let decided = 0
  end
  if decided < 0
    echo "comparator_offset: no clear decision at $&probe V"
    let faults = faults + 1
  end

  if step = 0 and decided ne 0
    echo "comparator_offset: the offset is below $&low V"
    let faults = faults + 1
  end
  if step = 1 and decided ne 1
    echo "comparator_offset: the offset is above $&high V"
    let faults = faults + 1
  end
  if step > 1 and decided = 1
    let high = probe
  end
  if step > 1 and decided = 0
    let low = probe
  end
  let step = step + 1
end

* Offset with its sign: comp goes high for inputs above it. A search that could not run
* prints 99 mV, which no row accepts.
let offset_mv = (low + high) / 2 * 1e3
if faults > 0
  let offset_mv = 99
end
let resolution_uv = (high - low) * 1e6
print offset_mv resolution_uv
.endc

.end
