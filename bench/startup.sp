Bias block start-up from a fast and a slow supply ramp

* supplies, ramp ends at 1 us and at 100 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 100u {vdd})
vslowa slowa 0 0
vslowb slowb 0 0

xbiasa vdda 0 slowa oa1 oa2 da1 da2 cka vcma vloa vtha readya bias
xbiasb vddb 0 slowb ob1 ob2 db1 db2 ckb vcmb vlob vthb readyb bias

* consumer diodes, the ota1 one carries the monitored current
vma vdda pa1 0
xpa1 oa1 oa1 pa1 vdda sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xpa2 oa2 oa2 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xpa3 da1 da1 vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa4 da2 da2 vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa5 cka cka vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmb vddb pb1 0
xpb1 ob1 ob1 pb1 vddb sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xpb2 ob2 ob2 vddb vddb sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xpb3 db1 db1 vddb vddb sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb4 db2 db2 vddb vddb sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb5 ckb ckb vddb vddb sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate loads of vcm, vth and ready
cla vcma 0 0.2p
clb vcmb 0 0.2p
cta vtha 0 20f
ctb vthb 0 20f
cra readya 0 20f
crb readyb 0 20f

.control
set num_threads=1
tran 10n 160u 0 20n uic

* final values from the last 5 us
meas tran ia_end avg i(vma) from=155u to=160u
meas tran ib_end avg i(vmb) from=155u to=160u
meas tran vloa_end avg v(vloa) from=155u to=160u
meas tran vlob_end avg v(vlob) from=155u to=160u

* last instant outside 5 % of the final current, then the time from the end of each ramp
let erra = abs(i(vma)/ia_end - 1)
let errb = abs(i(vmb)/ib_end - 1)
let outa = time*(erra gt 0.05)
let outb = time*(errb gt 0.05)
let lasta = vecmax(outa)
let lastb = vecmax(outb)
let ta = abs((lasta gt 1u)*(lasta - 1u))
let tb = abs((lastb gt 100u)*(lastb - 100u))
let t_start = (ta gt tb)*ta + (ta le tb)*tb

* ready, which must come after the current has settled
meas tran rdya when v(readya)=0.6 rise=last
meas tran rdyb when v(readyb)=0.6 rise=last
let marga = rdya - lasta
let margb = rdyb - lastb

* vlo within 5 mV of its final level
let vouta = time*(abs(v(vloa) - vloa_end) gt 5m)
let voutb = time*(abs(v(vlob) - vlob_end) gt 5m)
let vlasta = vecmax(vouta)
let vlastb = vecmax(voutb)
let tva = abs((vlasta gt 1u)*(vlasta - 1u))
let tvb = abs((vlastb gt 100u)*(vlastb - 100u))

let t_start_us = t_start*1e6
let t_fast_us = ta*1e6
let t_slow_us = tb*1e6
let ready_fast_us = (rdya - 1u)*1e6
let ready_slow_us = (rdyb - 100u)*1e6
let ready_margin_fast_us = marga*1e6
let ready_margin_slow_us = margb*1e6
let vlo_fast_us = tva*1e6
let vlo_slow_us = tvb*1e6
let iref_ua = ia_end*1e6
echo t_start_us = $&t_start_us
echo t_start_fast_ramp_us = $&t_fast_us
echo t_start_slow_ramp_us = $&t_slow_us
echo ready_after_fast_ramp_us = $&ready_fast_us
echo ready_after_slow_ramp_us = $&ready_slow_us
echo ready_margin_fast_ramp_us = $&ready_margin_fast_us
echo ready_margin_slow_ramp_us = $&ready_margin_slow_us
echo vlo_settle_fast_ramp_us = $&vlo_fast_us
echo vlo_settle_slow_ramp_us = $&vlo_slow_us
echo ib_ota1_final_ua = $&iref_ua
.endc
.end
