* Ligaro DAC weights: a step on each bottom plate of side P in turn, then of side N, top plates reset to balance before each

* one capacitor every 20 ns: reset 0 to 4 ns, read at 6 ns, bottom plate to ground at 7 ns, read at 17 ns,
* back to VREF at 18 ns
.param period = 20n
.param tbefore = 6n
.param tstep = 7n
.param tafter = 17n
.param treturn = 18n
.param tedge = 100p
.param tbbm = 500p
.param tstop = {22*period}

* supplies and references, each through its source impedance
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
XCref1 vref 0 cap_cmim w=36.5u l=36.5u
XCref2 vref 0 cap_cmim w=36.5u l=36.5u
XCref3 vref 0 cap_cmim w=36.5u l=36.5u
XCref4 vref 0 cap_cmim w=36.5u l=36.5u
XCref5 vref 0 cap_cmim w=36.5u l=36.5u
vmid_src vmid_src 0 {vref/2}
rmid vmid_src vmid 1k
XCmid vmid 0 cap_cmim w=20u l=20u
vcal_src vcal_src 0 {0.4*vref}
rcal vcal_src vcal 1k
XCcal vcal 0 cap_cmim w=20u l=20u

* calibration reset at the start of every slot; the sampling resets stay open
vcal_reset cal_reset_src 0 pulse({vdd} 0 {4n} {tedge} {tedge} {period-4n-2*tedge} {period})
rcal_reset cal_reset_src cal_reset 100
vtop_rst top_rst_src 0 0
rtop_rst_p top_rst_src top_rst_p 100
rtop_rst_n top_rst_src top_rst_n 100

* Side P in slots 0 to 10, then side N in slots 11 to 21: in its own slot each capacitor's PMOS
* opens, then its NMOS closes, and back. Every other bottom plate stays at VREF.
vgp2 gp2_src 0 pwl(0 0 {0*period+tstep} 0 {0*period+tstep+tedge} {vdd} {0*period+treturn+tbbm} {vdd} {0*period+treturn+tbbm+tedge} 0)
rgp2 gp2_src gp_p2 100
vgn2 gn2_src 0 pwl(0 0 {0*period+tstep+tbbm} 0 {0*period+tstep+tbbm+tedge} {vdd} {0*period+treturn} {vdd} {0*period+treturn+tedge} 0)
rgn2 gn2_src gn_p2 100
vgp3 gp3_src 0 pwl(0 0 {1*period+tstep} 0 {1*period+tstep+tedge} {vdd} {1*period+treturn+tbbm} {vdd} {1*period+treturn+tbbm+tedge} 0)
rgp3 gp3_src gp_p3 100
vgn3 gn3_src 0 pwl(0 0 {1*period+tstep+tbbm} 0 {1*period+tstep+tbbm+tedge} {vdd} {1*period+treturn} {vdd} {1*period+treturn+tedge} 0)
rgn3 gn3_src gn_p3 100
vgp4 gp4_src 0 pwl(0 0 {2*period+tstep} 0 {2*period+tstep+tedge} {vdd} {2*period+treturn+tbbm} {vdd} {2*period+treturn+tbbm+tedge} 0)
rgp4 gp4_src gp_p4 100
vgn4 gn4_src 0 pwl(0 0 {2*period+tstep+tbbm} 0 {2*period+tstep+tbbm+tedge} {vdd} {2*period+treturn} {vdd} {2*period+treturn+tedge} 0)
rgn4 gn4_src gn_p4 100
vgp5 gp5_src 0 pwl(0 0 {3*period+tstep} 0 {3*period+tstep+tedge} {vdd} {3*period+treturn+tbbm} {vdd} {3*period+treturn+tbbm+tedge} 0)
rgp5 gp5_src gp_p5 100
vgn5 gn5_src 0 pwl(0 0 {3*period+tstep+tbbm} 0 {3*period+tstep+tbbm+tedge} {vdd} {3*period+treturn} {vdd} {3*period+treturn+tedge} 0)
rgn5 gn5_src gn_p5 100
vgp6 gp6_src 0 pwl(0 0 {4*period+tstep} 0 {4*period+tstep+tedge} {vdd} {4*period+treturn+tbbm} {vdd} {4*period+treturn+tbbm+tedge} 0)
rgp6 gp6_src gp_p6 100
vgn6 gn6_src 0 pwl(0 0 {4*period+tstep+tbbm} 0 {4*period+tstep+tbbm+tedge} {vdd} {4*period+treturn} {vdd} {4*period+treturn+tedge} 0)
rgn6 gn6_src gn_p6 100
vgp7 gp7_src 0 pwl(0 0 {5*period+tstep} 0 {5*period+tstep+tedge} {vdd} {5*period+treturn+tbbm} {vdd} {5*period+treturn+tbbm+tedge} 0)
rgp7 gp7_src gp_p7 100
vgn7 gn7_src 0 pwl(0 0 {5*period+tstep+tbbm} 0 {5*period+tstep+tbbm+tedge} {vdd} {5*period+treturn} {vdd} {5*period+treturn+tedge} 0)
rgn7 gn7_src gn_p7 100
vgp8 gp8_src 0 pwl(0 0 {6*period+tstep} 0 {6*period+tstep+tedge} {vdd} {6*period+treturn+tbbm} {vdd} {6*period+treturn+tbbm+tedge} 0)
rgp8 gp8_src gp_p8 100
vgn8 gn8_src 0 pwl(0 0 {6*period+tstep+tbbm} 0 {6*period+tstep+tbbm+tedge} {vdd} {6*period+treturn} {vdd} {6*period+treturn+tedge} 0)
rgn8 gn8_src gn_p8 100
vgp9 gp9_src 0 pwl(0 0 {7*period+tstep} 0 {7*period+tstep+tedge} {vdd} {7*period+treturn+tbbm} {vdd} {7*period+treturn+tbbm+tedge} 0)
rgp9 gp9_src gp_p9 100
vgn9 gn9_src 0 pwl(0 0 {7*period+tstep+tbbm} 0 {7*period+tstep+tbbm+tedge} {vdd} {7*period+treturn} {vdd} {7*period+treturn+tedge} 0)
rgn9 gn9_src gn_p9 100
vgp10 gp10_src 0 pwl(0 0 {8*period+tstep} 0 {8*period+tstep+tedge} {vdd} {8*period+treturn+tbbm} {vdd} {8*period+treturn+tbbm+tedge} 0)
rgp10 gp10_src gp_p10 100
vgn10 gn10_src 0 pwl(0 0 {8*period+tstep+tbbm} 0 {8*period+tstep+tbbm+tedge} {vdd} {8*period+treturn} {vdd} {8*period+treturn+tedge} 0)
rgn10 gn10_src gn_p10 100
vgp11 gp11_src 0 pwl(0 0 {9*period+tstep} 0 {9*period+tstep+tedge} {vdd} {9*period+treturn+tbbm} {vdd} {9*period+treturn+tbbm+tedge} 0)
rgp11 gp11_src gp_p11 100
vgn11 gn11_src 0 pwl(0 0 {9*period+tstep+tbbm} 0 {9*period+tstep+tbbm+tedge} {vdd} {9*period+treturn} {vdd} {9*period+treturn+tedge} 0)
rgn11 gn11_src gn_p11 100
vgp12 gp12_src 0 pwl(0 0 {10*period+tstep} 0 {10*period+tstep+tedge} {vdd} {10*period+treturn+tbbm} {vdd} {10*period+treturn+tbbm+tedge} 0)
rgp12 gp12_src gp_p12 100
vgn12 gn12_src 0 pwl(0 0 {10*period+tstep+tbbm} 0 {10*period+tstep+tbbm+tedge} {vdd} {10*period+treturn} {vdd} {10*period+treturn+tedge} 0)
rgn12 gn12_src gn_p12 100
vgp_n2 gp_n2_src 0 pwl(0 0 {11*period+tstep} 0 {11*period+tstep+tedge} {vdd} {11*period+treturn+tbbm} {vdd} {11*period+treturn+tbbm+tedge} 0)
rgp_n2 gp_n2_src gp_n2 100
vgn_n2 gn_n2_src 0 pwl(0 0 {11*period+tstep+tbbm} 0 {11*period+tstep+tbbm+tedge} {vdd} {11*period+treturn} {vdd} {11*period+treturn+tedge} 0)
rgn_n2 gn_n2_src gn_n2 100
vgp_n3 gp_n3_src 0 pwl(0 0 {12*period+tstep} 0 {12*period+tstep+tedge} {vdd} {12*period+treturn+tbbm} {vdd} {12*period+treturn+tbbm+tedge} 0)
rgp_n3 gp_n3_src gp_n3 100
vgn_n3 gn_n3_src 0 pwl(0 0 {12*period+tstep+tbbm} 0 {12*period+tstep+tbbm+tedge} {vdd} {12*period+treturn} {vdd} {12*period+treturn+tedge} 0)
rgn_n3 gn_n3_src gn_n3 100
vgp_n4 gp_n4_src 0 pwl(0 0 {13*period+tstep} 0 {13*period+tstep+tedge} {vdd} {13*period+treturn+tbbm} {vdd} {13*period+treturn+tbbm+tedge} 0)
rgp_n4 gp_n4_src gp_n4 100
vgn_n4 gn_n4_src 0 pwl(0 0 {13*period+tstep+tbbm} 0 {13*period+tstep+tbbm+tedge} {vdd} {13*period+treturn} {vdd} {13*period+treturn+tedge} 0)
rgn_n4 gn_n4_src gn_n4 100
vgp_n5 gp_n5_src 0 pwl(0 0 {14*period+tstep} 0 {14*period+tstep+tedge} {vdd} {14*period+treturn+tbbm} {vdd} {14*period+treturn+tbbm+tedge} 0)
rgp_n5 gp_n5_src gp_n5 100
vgn_n5 gn_n5_src 0 pwl(0 0 {14*period+tstep+tbbm} 0 {14*period+tstep+tbbm+tedge} {vdd} {14*period+treturn} {vdd} {14*period+treturn+tedge} 0)
rgn_n5 gn_n5_src gn_n5 100
vgp_n6 gp_n6_src 0 pwl(0 0 {15*period+tstep} 0 {15*period+tstep+tedge} {vdd} {15*period+treturn+tbbm} {vdd} {15*period+treturn+tbbm+tedge} 0)
rgp_n6 gp_n6_src gp_n6 100
vgn_n6 gn_n6_src 0 pwl(0 0 {15*period+tstep+tbbm} 0 {15*period+tstep+tbbm+tedge} {vdd} {15*period+treturn} {vdd} {15*period+treturn+tedge} 0)
rgn_n6 gn_n6_src gn_n6 100
vgp_n7 gp_n7_src 0 pwl(0 0 {16*period+tstep} 0 {16*period+tstep+tedge} {vdd} {16*period+treturn+tbbm} {vdd} {16*period+treturn+tbbm+tedge} 0)
rgp_n7 gp_n7_src gp_n7 100
vgn_n7 gn_n7_src 0 pwl(0 0 {16*period+tstep+tbbm} 0 {16*period+tstep+tbbm+tedge} {vdd} {16*period+treturn} {vdd} {16*period+treturn+tedge} 0)
rgn_n7 gn_n7_src gn_n7 100
vgp_n8 gp_n8_src 0 pwl(0 0 {17*period+tstep} 0 {17*period+tstep+tedge} {vdd} {17*period+treturn+tbbm} {vdd} {17*period+treturn+tbbm+tedge} 0)
rgp_n8 gp_n8_src gp_n8 100
vgn_n8 gn_n8_src 0 pwl(0 0 {17*period+tstep+tbbm} 0 {17*period+tstep+tbbm+tedge} {vdd} {17*period+treturn} {vdd} {17*period+treturn+tedge} 0)
rgn_n8 gn_n8_src gn_n8 100
vgp_n9 gp_n9_src 0 pwl(0 0 {18*period+tstep} 0 {18*period+tstep+tedge} {vdd} {18*period+treturn+tbbm} {vdd} {18*period+treturn+tbbm+tedge} 0)
rgp_n9 gp_n9_src gp_n9 100
vgn_n9 gn_n9_src 0 pwl(0 0 {18*period+tstep+tbbm} 0 {18*period+tstep+tbbm+tedge} {vdd} {18*period+treturn} {vdd} {18*period+treturn+tedge} 0)
rgn_n9 gn_n9_src gn_n9 100
vgp_n10 gp_n10_src 0 pwl(0 0 {19*period+tstep} 0 {19*period+tstep+tedge} {vdd} {19*period+treturn+tbbm} {vdd} {19*period+treturn+tbbm+tedge} 0)
rgp_n10 gp_n10_src gp_n10 100
vgn_n10 gn_n10_src 0 pwl(0 0 {19*period+tstep+tbbm} 0 {19*period+tstep+tbbm+tedge} {vdd} {19*period+treturn} {vdd} {19*period+treturn+tedge} 0)
rgn_n10 gn_n10_src gn_n10 100
vgp_n11 gp_n11_src 0 pwl(0 0 {20*period+tstep} 0 {20*period+tstep+tedge} {vdd} {20*period+treturn+tbbm} {vdd} {20*period+treturn+tbbm+tedge} 0)
rgp_n11 gp_n11_src gp_n11 100
vgn_n11 gn_n11_src 0 pwl(0 0 {20*period+tstep+tbbm} 0 {20*period+tstep+tbbm+tedge} {vdd} {20*period+treturn} {vdd} {20*period+treturn+tedge} 0)
rgn_n11 gn_n11_src gn_n11 100
vgp_n12 gp_n12_src 0 pwl(0 0 {21*period+tstep} 0 {21*period+tstep+tedge} {vdd} {21*period+treturn+tbbm} {vdd} {21*period+treturn+tbbm+tedge} 0)
rgp_n12 gp_n12_src gp_n12 100
vgn_n12 gn_n12_src 0 pwl(0 0 {21*period+tstep+tbbm} 0 {21*period+tstep+tbbm+tedge} {vdd} {21*period+treturn} {vdd} {21*period+treturn+tedge} 0)
rgn_n12 gn_n12_src gn_n12 100

xdac top_p top_n
+ bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12
+ bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12
+ gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12
+ gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12
+ gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12
+ gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12
+ top_rst_p top_rst_n cal_reset vmid vcal vref vdd 0 cdac

* The smallest step is about 1 mV on a 0.4 V top plate, so the solver tolerance is tightened.
.option reltol=1e-5

.tran 10p {tstop} 0 200p

.csparam period_cs = {period}
.csparam tbefore_cs = {tbefore}
.csparam tafter_cs = {tafter}

.control
set num_threads=1
save top_p top_n
run

* Top-plate step of each capacitor, differential, from its slot. A bottom plate of side N to ground
* lowers top_n and so raises the difference, and its step is negated to come out positive. A
* failed meas keeps its old value.
let unset = -1e9
let failed = 0
let step = vector(22)
let slot = 0
while slot lt 22
  let t_before = slot*period_cs + tbefore_cs
  let t_after = slot*period_cs + tafter_cs
  let top_p0 = unset
  let top_p1 = unset
  let top_n0 = unset
  let top_n1 = unset
  meas tran top_p0 find v(top_p) at=$&t_before
  meas tran top_p1 find v(top_p) at=$&t_after
  meas tran top_n0 find v(top_n) at=$&t_before
  meas tran top_n1 find v(top_n) at=$&t_after
  let failed = failed + (top_p0 eq unset) + (top_p1 eq unset) + (top_n0 eq unset) + (top_n1 eq unset)
  let step[slot] = ((top_p0 - top_n0) - (top_p1 - top_n1)) * (1 - 2*(slot ge 11))
  let slot = slot + 1
end
if failed gt 0
  echo "Error: $&failed weight measures found nothing"
  quit 1
end

* Weights in LSB. Each segment of each side is scaled by its own sum (500 and 11.5 LSB), so that an
* array without mismatch gives the nominal weights; the LSB segment's gain against the MSB segment
* is printed apart.
let nominal = vector(11)
let nominal[0] = 240
let nominal[1] = 120
let nominal[2] = 70
let nominal[3] = 40
let nominal[4] = 20
let nominal[5] = 10
let nominal[6] = 5
let nominal[7] = 3
let nominal[8] = 2
let nominal[9] = 1
let nominal[10] = 0.5
let msb_sum_p = step[0] + step[1] + step[2] + step[3] + step[4] + step[5]
let lsb_sum_p = step[6] + step[7] + step[8] + step[9] + step[10]
let msb_sum_n = step[11] + step[12] + step[13] + step[14] + step[15] + step[16]
let lsb_sum_n = step[17] + step[18] + step[19] + step[20] + step[21]
let weight = vector(22)
let error = vector(22)
let slot = 0
while slot lt 22
  let index = slot - 11*(slot ge 11)
  if slot lt 6
    let weight[slot] = 500*step[slot]/msb_sum_p
  else
    if slot lt 11
      let weight[slot] = 11.5*step[slot]/lsb_sum_p
    else
      if slot lt 17
        let weight[slot] = 500*step[slot]/msb_sum_n
      else
        let weight[slot] = 11.5*step[slot]/lsb_sum_n
      end
    end
  end
  let error[slot] = weight[slot] - nominal[index]
  let slot = slot + 1
end

* largest errors over both sides
let msb_error_max_lsb = vecmax(abs(error[0,5]))
let msb_error_n = vecmax(abs(error[11,16]))
if msb_error_n gt msb_error_max_lsb
  let msb_error_max_lsb = msb_error_n
end
let lsb_error_max_lsb = vecmax(abs(error[6,10]))
let lsb_error_n = vecmax(abs(error[17,21]))
if lsb_error_n gt lsb_error_max_lsb
  let lsb_error_max_lsb = lsb_error_n
end

* side P, the figures the model has always read
let w2_lsb = weight[0]
let w3_lsb = weight[1]
let w4_lsb = weight[2]
let w5_lsb = weight[3]
let w6_lsb = weight[4]
let w7_lsb = weight[5]
let w8_lsb = weight[6]
let w9_lsb = weight[7]
let w10_lsb = weight[8]
let w11_lsb = weight[9]
let w12_lsb = weight[10]
let lsb_segment_gain = (lsb_sum_p/11.5)/(msb_sum_p/500)
let c2_step_mv = step[0]*1e3

* side N
let wn2_lsb = weight[11]
let wn3_lsb = weight[12]
let wn4_lsb = weight[13]
let wn5_lsb = weight[14]
let wn6_lsb = weight[15]
let wn7_lsb = weight[16]
let wn8_lsb = weight[17]
let wn9_lsb = weight[18]
let wn10_lsb = weight[19]
let wn11_lsb = weight[20]
let wn12_lsb = weight[21]
let lsb_segment_gain_n = (lsb_sum_n/11.5)/(msb_sum_n/500)

* largest P-N difference of one capacitor, each side on its own segment scale
let side_difference_max_lsb = vecmax(abs(weight[0,10] - weight[11,21]))

print w2_lsb w3_lsb w4_lsb w5_lsb w6_lsb w7_lsb w8_lsb w9_lsb w10_lsb w11_lsb w12_lsb
print wn2_lsb wn3_lsb wn4_lsb wn5_lsb wn6_lsb wn7_lsb wn8_lsb wn9_lsb wn10_lsb wn11_lsb wn12_lsb
print msb_error_max_lsb lsb_error_max_lsb lsb_segment_gain lsb_segment_gain_n c2_step_mv
print side_difference_max_lsb
.endc
.end
