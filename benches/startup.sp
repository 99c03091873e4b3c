Ligaro comparator bias: start-up from a 1 us supply ramp

* The bias cell drives the preamplifier, whose supply current is its tail current, a copy of
* the bias current 25 times over. It is read through a 0 V source in the preamplifier's supply.
Vsup vdd_src 0 pwl(0 0 1u {vdd})
Rsup vdd_src vdd 0.5
Cdec vdd 0 20p
Vtail vdd vdd_pre 0

* inputs at the common mode the search starts from, through the top plates
Vcm cm 0 0.44
Rinp cm inp 1k
Rinn cm inn 1k
Cinp inp 0 500f
Cinn inn 0 500f

xbias vbp vbn vdd 0 bias
xpre inp inn vbp vbn outp outn vdd_pre 0 preamp
Cloadp outp 0 5f
Cloadn outn 0 5f

.control
set num_threads=1
save v(vdd_src) i(vtail)
tran 0.2n 6u 0 0.2n

let tail = i(vtail)
meas tran tail_final avg tail from=5.5u to=6u
let v90 = 0.9 * vecmax(v(vdd_src))
meas tran t90 when v(vdd_src)=$&v90 rise=1

* Last time outside 5 % of the final current. A bias that never started fails outright.
let outside = abs(tail - tail_final) gt 0.05 * tail_final
let tlast = vecmax(time * outside)
let settle = tlast - t90
if settle < 0
  let settle = 0
end
if tail_final < 5e-6
  echo "startup: the tail carries $&tail_final A at the end, so the bias did not start"
  let settle = 1e-3
end
let settle_ns = settle * 1e9
let tail_ua = tail_final * 1e6
print settle_ns tail_ua
.endc

.end
