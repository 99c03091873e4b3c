Ligaro comparator: recovery from large early inputs to half-LSB late residues

.include $ROOT/spice/comparator.spice

.param period=6.25n
.func tr(c) {0.5n + c*period}
.func tf(c) {0.5n + c*period + period/2}

* One LSB at the input is 1.953 mV. At the top plates it is smaller by the DAC's attenuation,
* cser over cser + cpar + the comparator's own input, which the deck measures on the late
* one-LSB steps, as the comparator's input capacitance depends on the corner and common mode.
.param lsb={2*vref/1024}
.param vcm=0.5
.param cser=500f cpar=40f

* One conversion, chosen by the parameters below. The top-plate difference before decision k,
* in LSB, starts at s*d1 and follows the high side's cumulative drops h1..h4 and the low side's
* l1..l4 over decisions 1 to 4, all of sign s. Decisions 5 to 8 then see -0.5*s, decisions 9 to
* 12 alternate +0.5*s and -0.5*s. After decisions 5 to 7 both sides fall together by 10, 5 and
* 3 LSB, so that the common mode ends near 0 V as in the converter.
.param s=1 d1=469.5
.param h1=240 h2=360 h3=430 h4=470
.param l1=0 l2=0 l3=0 l4=0
.param hi={(1+s)/2} lo={(1-s)/2}

* Supplies with decoupling, one each for the comparator, the clock buffer and the loads
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Cdec vdd 0 20p
Vcmp vdd_cmp_src 0 {vdd}
Rcmp vdd_cmp_src vdd_cmp 0.5
Cdcmp vdd_cmp 0 20p
Vclb vdd_clk_src 0 {vdd}
Rclb vdd_clk_src vdd_clk 0.5
Cdclb vdd_clk 0 20p

* Clock from the pad side through 100 ohm with 100 ps edges. comp_en rises and falls in the
* low phases of cycles 3 and 15, as the controller's falling-edge register drives it.
Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclk clk_src clk_in 100
Ven en_src 0 pwl(0 0 {tf(3)+0.3n} 0 {tf(3)+0.4n} {vdd} {tf(15)+0.3n} {vdd} {tf(15)+0.4n} 0)
Ren en_src comp_en 1k

xclk clk_in comp_en clk comp_clk vdd_clk 0 clkbuf
xclkload clk_load clk vdd 0 sg13g2_buf_2
Xwclk comp_clk 0 cparasitic C=10f

* Top plates held at ground through the DAC's reset NMOS until the sampling instant
Vrst rst_src 0 pwl(0 {vdd} {tf(3)+0.1n} {vdd} {tf(3)+0.2n} 0)
Rrst rst_src top_rst 500
XMrp top_p top_rst 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMrn top_n top_rst 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* DAC seen from the top plates: one switched capacitor a side whose bottom plate follows the
* input in track, goes to VREF after the sampling instant and then falls by the weights that
* the decisions switch, through 400 ohm. The steps start 1.5 ns after each falling edge, the
* latest launch the controller and bottom-plate drivers are allowed.
.param tdac=1.5n
Vbotp botp_src 0 pwl(0 {vcm-s*d1/2*lsb} {tf(3)+0.5n} {vcm-s*d1/2*lsb} {tf(3)+0.6n} {vref}
+ {tf(4)+tdac} {vref} {tf(4)+tdac+100p} {vref-(hi*h1+lo*l1)*lsb}
+ {tf(5)+tdac} {vref-(hi*h1+lo*l1)*lsb} {tf(5)+tdac+100p} {vref-(hi*h2+lo*l2)*lsb}
+ {tf(6)+tdac} {vref-(hi*h2+lo*l2)*lsb} {tf(6)+tdac+100p} {vref-(hi*h3+lo*l3)*lsb}
+ {tf(7)+tdac} {vref-(hi*h3+lo*l3)*lsb} {tf(7)+tdac+100p} {vref-(hi*h4+lo*l4)*lsb}
+ {tf(8)+tdac} {vref-(hi*h4+lo*l4)*lsb} {tf(8)+tdac+100p} {vref-(hi*h4+lo*l4+10)*lsb}
+ {tf(9)+tdac} {vref-(hi*h4+lo*l4+10)*lsb} {tf(9)+tdac+100p} {vref-(hi*h4+lo*l4+15)*lsb}
+ {tf(10)+tdac} {vref-(hi*h4+lo*l4+15)*lsb} {tf(10)+tdac+100p} {vref-(hi*h4+lo*l4+18)*lsb}
+ {tf(11)+tdac} {vref-(hi*h4+lo*l4+18)*lsb} {tf(11)+tdac+100p} {vref-(hi*h4+lo*l4+18+lo)*lsb}
+ {tf(12)+tdac} {vref-(hi*h4+lo*l4+18+lo)*lsb} {tf(12)+tdac+100p} {vref-(hi*h4+lo*l4+19)*lsb}
+ {tf(13)+tdac} {vref-(hi*h4+lo*l4+19)*lsb} {tf(13)+tdac+100p} {vref-(hi*h4+lo*l4+19+lo)*lsb}
+ {tf(14)+tdac} {vref-(hi*h4+lo*l4+19+lo)*lsb} {tf(14)+tdac+100p} {vref-(hi*h4+lo*l4+20)*lsb})
Vbotn botn_src 0 pwl(0 {vcm+s*d1/2*lsb} {tf(3)+0.5n} {vcm+s*d1/2*lsb} {tf(3)+0.6n} {vref}
+ {tf(4)+tdac} {vref} {tf(4)+tdac+100p} {vref-(lo*h1+hi*l1)*lsb}
+ {tf(5)+tdac} {vref-(lo*h1+hi*l1)*lsb} {tf(5)+tdac+100p} {vref-(lo*h2+hi*l2)*lsb}
+ {tf(6)+tdac} {vref-(lo*h2+hi*l2)*lsb} {tf(6)+tdac+100p} {vref-(lo*h3+hi*l3)*lsb}
+ {tf(7)+tdac} {vref-(lo*h3+hi*l3)*lsb} {tf(7)+tdac+100p} {vref-(lo*h4+hi*l4)*lsb}
+ {tf(8)+tdac} {vref-(lo*h4+hi*l4)*lsb} {tf(8)+tdac+100p} {vref-(lo*h4+hi*l4+10)*lsb}
+ {tf(9)+tdac} {vref-(lo*h4+hi*l4+10)*lsb} {tf(9)+tdac+100p} {vref-(lo*h4+hi*l4+15)*lsb}
+ {tf(10)+tdac} {vref-(lo*h4+hi*l4+15)*lsb} {tf(10)+tdac+100p} {vref-(lo*h4+hi*l4+18)*lsb}
+ {tf(11)+tdac} {vref-(lo*h4+hi*l4+18)*lsb} {tf(11)+tdac+100p} {vref-(lo*h4+hi*l4+18+hi)*lsb}
+ {tf(12)+tdac} {vref-(lo*h4+hi*l4+18+hi)*lsb} {tf(12)+tdac+100p} {vref-(lo*h4+hi*l4+19)*lsb}
+ {tf(13)+tdac} {vref-(lo*h4+hi*l4+19)*lsb} {tf(13)+tdac+100p} {vref-(lo*h4+hi*l4+19+hi)*lsb}
+ {tf(14)+tdac} {vref-(lo*h4+hi*l4+19+hi)*lsb} {tf(14)+tdac+100p} {vref-(lo*h4+hi*l4+20)*lsb})
Rswp botp_src botp 400
Rswn botn_src botn 400
Csp botp top_p {cser}
Csn botn top_n {cser}
Cpp top_p 0 {cpar}
Cpn top_n 0 {cpar}

xcmp top_p top_n comp_clk comp compb vdd_cmp 0 comparator
Xwcomp comp 0 cparasitic C=10f
xcompload comp_load comp vdd 0 sg13g2_buf_2
xcompbload compb_load compb vdd 0 sg13g2_buf_2

.control
set num_threads=1
save v(comp) v(comp_clk) v(vdd_src) v(top_p) v(top_n)

let errors = 0
let bench_faults = 0
let worst_kick = 0
let worst_late_kick = 0
let smallest = 1
let steps = 0
let last = 0
let conversion = 0
while conversion < 4

  * about 0.75 V and 0.25 V at the first decision, in both signs
  if conversion = 1 or conversion = 3
    alterparam s=-1
  else
    alterparam s=1
  end
  if conversion = 2
    alterparam d1=154.5
    alterparam h1=120
    alterparam h2=200
    alterparam h3=260
    alterparam h4=301
    alterparam l1=40
    alterparam l2=80
    alterparam l3=120
    alterparam l4=146
  end
  reset
  tran 2p 101n 0 2p

  let half = v(vdd_src)[0]/2
  let vdiff = v(top_p) - v(top_n)
  let sign = 1 - 2 * (conversion - 2 * floor(conversion / 2))
  let k = 1
  while k le 12

    * designed sign of the residue before decision k
    if k < 5
      let expect = sign
    else
      if k < 9
        let expect = -sign
      else
        let expect = sign * (2 * (k - 2 * floor(k / 2)) - 1)
      end
    end
    let want = (expect + 1) / 2

    let tr = 0
    let tf = 0
    meas tran tr when v(comp_clk)=$&half rise=$&k
    meas tran tf when v(comp_clk)=$&half fall=$&k
    if tr = 0 or tf = 0
      echo "comparator_recovery: no comp_clk edge for decision $&k of conversion $&conversion"
      let bench_faults = bench_faults + 1
    end

    let tin = tr - 50p
    let vin = 0
    meas tran vin find vdiff at=$&tin
    if (vin > 0) ne want
      echo "comparator_recovery: the residue before decision $&k of conversion $&conversion has the wrong sign"
      if k < 5
        let bench_faults = bench_faults + 1
      end
    end
    if k > 8
      let steps = steps + abs(vin - last)
    end
    let last = vin
    if k > 4
      if vin * expect < smallest
        let smallest = vin * expect
      end
    end

    let inhigh = (time ge tr) * (time le tf)
    let kick = vecmax(abs(vdiff - vin) * inhigh)
    if kick > worst_kick
      let worst_kick = kick
    end
    if k > 4
      if kick > worst_late_kick
        let worst_late_kick = kick
      end
    end

    let decided = -1
    meas tran decided find v(comp) at=$&tf
    if (decided > half) ne want
      if k < 5
        echo "comparator_recovery: decision $&k of conversion $&conversion is wrong at a large input"
        let bench_faults = bench_faults + 1
      else
        echo "comparator_recovery: decision $&k of conversion $&conversion is wrong"
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  let conversion = conversion + 1
end

* Four one-LSB steps in each conversion. A missing edge, a wrong residue or a wrong decision
* at a large input is a fault of the bench and counts 100.
let lsb_top_mv = steps / 16 * 1e3
let recovery_errors = errors + 100 * bench_faults
let kick_lsb = worst_kick / (lsb_top_mv * 1e-3)
let kick_late_lsb = worst_late_kick / (lsb_top_mv * 1e-3)
let residue_lsb = smallest / (lsb_top_mv * 1e-3)
print recovery_errors kick_lsb kick_late_lsb residue_lsb lsb_top_mv
.endc

.end
