Ligaro comparator bias: start-up from a 1 us supply ramp, and the hold-start kick

* The bias cell drives the preamplifier, whose supply current is its tail current, a copy of
* the bias current 25 times over. It is read through a 0 V source in the preamplifier's supply.
* The preamplifier carries its real load, the StrongARM and the equaliser, with the comparator
* clock held low as it is while the controller waits for the bias.
Vsup vdd_src 0 pwl(0 0 1u {vdd})
Rsup vdd_src vdd 0.5
Cdec vdd 0 20p
Vtail vdd vdd_pre 0

* Inputs through the top plates: at ground while the DAC tracks, then the hold step to the
* common mode the search starts from, 100 ps edges, once the bias has settled
.param thold=4u
Vcm cm 0 pwl(0 0 {thold} 0 {thold+100p} 0.44)
Rinp cm inp 1k
Rinn cm inn 1k
Cinp inp 0 500f
Cinn inn 0 500f

Rclk clk 0 1k

xbias vbp vbn vdd 0 bias
xpre inp inn vbp vbn outp outn vdd_pre 0 preamp
xlatch outp outn clk comp compb vdd 0 strongarm
xclear outp outn clk vdd 0 equaliser
xwp outp 0 cparasitic c=2f
xwn outn 0 cparasitic c=2f
xcompload comp_load comp vdd 0 sg13g2_buf_2
xcompbload compb_load compb vdd 0 sg13g2_buf_2

.control
set num_threads=1
save v(vdd_src) i(vtail)
tran 0.2n 6u 0 0.2n

let tail = i(vtail)
let tail_start = 0
let tail_final = 0
let t90 = 0
meas tran tail_start avg tail from=3.5u to=3.99u
meas tran tail_final avg tail from=5.5u to=6u
let v90 = 0.9 * vecmax(v(vdd_src))
meas tran t90 when v(vdd_src)=$&v90 rise=1
if t90 = 0 or tail_start = 0 or tail_final = 0
  echo "startup: a measure failed"
  let tail_final = 0
end

* Last time before the hold step outside 5 % of the current there. A bias that never
* started fails outright.
let before = time lt thold_cs
let outside = (abs(tail - tail_start) gt 0.05 * tail_start) * before
let tlast = vecmax(time * outside)
let settle = tlast - t90
if settle < 0
  let settle = 0
end
if tail_start < 5e-6 or tail_final < 5e-6
  echo "startup: the tail carries $&tail_start A before the hold step and $&tail_final A at the end, so the bias did not start"
  let settle = 1e-3
end

* The hold step couples through the pair's gates and the tail onto vbp. Largest drop of the
* tail current below its final value after the step, and the time until it is back within
* 2 %. The first 5 ns carry the pair's displacement current and are left out of the drop.
let after = time ge thold_cs
let late = time ge thold_cs + 5e-9
let drop = (tail_final - tail) * late
let kick_pct = vecmax(drop) / tail_final * 100
let away = (abs(tail - tail_final) gt 0.02 * tail_final) * after
let kick_ns = (vecmax(time * away) - thold_cs) * 1e9
if kick_ns < 0
  let kick_ns = 0
end

let settle_ns = settle * 1e9
let tail_ua = tail_final * 1e6
print settle_ns tail_ua kick_pct kick_ns
.endc

.csparam thold_cs = {thold}

.end
