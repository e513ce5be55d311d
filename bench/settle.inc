* integrator 1 from the clear state through its largest steps; settling of o1 in p2

* the clock runs from tclk0, before any bias block is ready, and clear falls two rising edges after
* ready; every time below is counted from the edge at which each stage leaves clear
.include stage.inc
.param tclk0=4u

vsup vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tc/2-1n} {tc})
vslow slow_src 0 pwl(0 0 1u {slow*vdd})

.include hold_grid.inc

* the largest steps: vin 0.95 V against vrefn, from the clear state in the first cycle and from
* y1 near 0.60 V in the third, and 0.28 V against vrefp from the clear state
vinhi vinhi 0 0.95
vinlo vinlo 0 0.28
vhi1 vhi1 0 {vdd}
vlo1 vlo1 0 0
xhi vdd clk_src slow_src vinhi vlo1 vhi1 ohi o2hi stage
xlo vdd clk_src slow_src vinlo vhi1 vlo1 olo o2lo stage

.csparam tclk0={tclk0}
.csparam tc={tc}
.csparam tstop={tclear+3*tc}
.csparam tstep={tstep}
.csparam tmax={tmax}

.control
set num_threads=1
save v(vdd) v(xhi.clear) v(xlo.clear) v(ohi) v(olo) v(xhi.xi1.s) v(xhi.xi1.n) v(xhi.xi1.x) v(xlo.xi1.s) v(xlo.xi1.n) v(xlo.xi1.x)
tran $&tstep $&tstop 0 $&tmax

* the run reached its end and every stage left clear at a rising edge of clk
let ok = 1
let t_end = -1
let tk = tstop - 1n
meas tran t_end find time at=$&tk
meas tran vsup find v(vdd) at=2u
let vh = 0.5*vsup
let c_hi = -1
let c_lo = -1
meas tran c_hi when v(xhi.clear)=$&vh fall=1 from=2u
meas tran c_lo when v(xlo.clear)=$&vh fall=1 from=2u
if (t_end < 0) | (c_hi < 0) | (c_lo < 0)
  let ok = 0
  let c_hi = tclk0
  let c_lo = tclk0
end
let t1_hi = tclk0 + tc*floor((c_hi - tclk0)/tc + 0.5)
let t1_lo = tclk0 + tc*floor((c_lo - tclk0)/tc + 0.5)
let t3_mid = t1_hi + 2*tc
if (abs(c_hi - t1_hi) > 10n) | (abs(c_lo - t1_lo) > 10n) | (t3_mid + tc > tstop)
  let ok = 0
end
let tp2_hi = t1_hi + tc/2
let tend_hi = t1_hi + tc - 0.5n
let tp2_lo = t1_lo + tc/2
let tend_lo = t1_lo + tc - 0.5n
let tp2_mid = t3_mid + tc/2
let tend_mid = t3_mid + tc - 0.5n

* settling of each step to 0.1 % of its own size, from the falling edge of clk
let t_hi = -1
let t_lo = -1
let t_mid = -1
meas tran ohi_end find v(ohi) at=$&tend_hi
meas tran ohi_start find v(ohi) at=$&tp2_hi
meas tran olo_end find v(olo) at=$&tend_lo
meas tran olo_start find v(olo) at=$&tp2_lo
meas tran omid_end find v(ohi) at=$&tend_mid
meas tran omid_start find v(ohi) at=$&tp2_mid
let tk = t3_mid - 0.5n
meas tran y1_prev_mid find v(ohi) at=$&tk
let band_hi = 1e-3*abs(ohi_end - ohi_start)
let band_lo = 1e-3*abs(olo_end - olo_start)
let band_mid = 1e-3*abs(omid_end - omid_start)
let err_hi = abs(v(ohi) - ohi_end)
let err_lo = abs(v(olo) - olo_end)
let err_mid = abs(v(ohi) - omid_end)
meas tran t_hi when err_hi=$&band_hi cross=last from=$&tp2_hi to=$&tend_hi
meas tran t_lo when err_lo=$&band_lo cross=last from=$&tp2_lo to=$&tend_lo
meas tran t_mid when err_mid=$&band_mid cross=last from=$&tp2_mid to=$&tend_mid

* summing nodes from the release of clear on, and s1 alone in the step from the lifted state
let tw_end = t3_mid + tc
meas tran s_hi min v(xhi.xi1.s) from=$&t1_hi to=$&tw_end
meas tran n_hi min v(xhi.xi1.n) from=$&t1_hi to=$&tw_end
meas tran x_hi min v(xhi.xi1.x) from=$&t1_hi to=$&tw_end
meas tran s_lo min v(xlo.xi1.s) from=$&t1_lo to=$&tw_end
meas tran n_lo min v(xlo.xi1.n) from=$&t1_lo to=$&tw_end
meas tran x_lo min v(xlo.xi1.x) from=$&t1_lo to=$&tw_end
meas tran s1_step min v(xhi.xi1.s) from=$&t3_mid to=$&tw_end
meas tran o_hi min v(ohi) from=$&t1_hi to=$&tw_end
meas tran o_lo min v(olo) from=$&t1_lo to=$&tw_end

if ok = 0
  echo error: the run stopped early, or a stage did not leave clear at a rising edge of clk in time
else
  if (t_hi > 0) & (t_lo > 0) & (t_mid > 0)
    let step_hi_mv = 1000*(ohi_end - ohi_start)
    let step_lo_mv = 1000*(olo_end - olo_start)
    let step_mid_mv = 1000*(omid_end - omid_start)
    let y1_before_mid_v = y1_prev_mid
    let t_hi_ns = 1e9*(t_hi - tp2_hi)
    let t_lo_ns = 1e9*(t_lo - tp2_lo)
    let t_mid_ns = 1e9*(t_mid - tp2_mid)
    let t_settle_ns = max(max(t_hi_ns, t_lo_ns), t_mid_ns)
    let lowest = vector(6)
    let lowest[0] = s_hi
    let lowest[1] = n_hi
    let lowest[2] = x_hi
    let lowest[3] = s_lo
    let lowest[4] = n_lo
    let lowest[5] = x_lo
    let vsum_min_mv = 1000*vecmin(lowest)
    let s1_step_min_mv = 1000*s1_step
    let o1_min_mv = 1000*min(o_hi, o_lo)
    echo step_hi_mv = $&step_hi_mv
    echo step_lo_mv = $&step_lo_mv
    echo step_mid_mv = $&step_mid_mv
    echo y1_before_mid_v = $&y1_before_mid_v
    echo t_hi_ns = $&t_hi_ns
    echo t_lo_ns = $&t_lo_ns
    echo t_mid_ns = $&t_mid_ns
    echo t_settle_ns = $&t_settle_ns
    echo vsum_min_mv = $&vsum_min_mv
    echo s1_step_min_mv = $&s1_step_min_mv
    echo o1_min_mv = $&o1_min_mv
  else
    echo error: settling was not measured
  end
end
.endc
