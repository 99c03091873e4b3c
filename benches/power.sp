* Ligaro power: VDD and VREF current of the analog macro over three frames at 10 MS/s

.param fclk = 160e6
.include $ROOT/benches/converter.inc
.param tstop = {treset + 4*frame}

* a new input each frame so that the array switches as in normal use; the controller's cells sit
* on their own supply, so vdd and vref carry the macro alone
vinp inp_src 0 pwl(0 {vcm-0.15}
+ {treset+1*frame+tmove} {vcm-0.15} {treset+1*frame+tmove+1n} {vcm+0.15}
+ {treset+2*frame+tmove} {vcm+0.15} {treset+2*frame+tmove+1n} {vcm+0.4})
vinn inn_src 0 pwl(0 {vcm+0.15}
+ {treset+1*frame+tmove} {vcm+0.15} {treset+1*frame+tmove+1n} {vcm-0.15}
+ {treset+2*frame+tmove} {vcm-0.15} {treset+2*frame+tmove+1n} {vcm-0.4})

.save i(vdd) i(vref_src)
.tran 50p {tstop} 0 250p
.csparam tstop_cs = {tstop}

.control
set num_threads=1
run

* three whole frames after the first
let t_from = treset_cs + frame_cs
meas tran vdd_avg avg i(vdd) from=$&t_from to=$&tstop_cs
meas tran vref_avg avg i(vref_src) from=$&t_from to=$&tstop_cs
let vdd_uw = -vdd_avg * vdd_cs * 1e6
let vref_uw = -vref_avg * vref_cs * 1e6
let analog_uw = vdd_uw + vref_uw
print vdd_uw vref_uw analog_uw
.endc
.end
