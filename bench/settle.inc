* integrator 1 from the clear state through its largest steps; settling of o1 in p2
.include stage.inc

* the clock starts once every bias block is ready, and clear falls at its second rising edge
.param h={tc/2} tclk0=16u
.param t1={tclk0+tc} t2={tclk0+2*tc} t3={tclk0+3*tc}

vsup vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tc/2-1n} {tc})
vslow slow_src 0 pwl(0 0 1u {slow*vdd})

* the two largest steps from the clear state: vin 0.92 V against vrefn, and 0.28 V against vrefp
vinhi vinhi 0 0.92
vinlo vinlo 0 0.28
vhi1 vhi1 0 {vdd}
vlo1 vlo1 0 0
xhi vdd clk_src slow_src vinhi vlo1 vhi1 ohi o2hi stage
xlo vdd clk_src slow_src vinlo vhi1 vlo1 olo o2lo stage

* a step from a lifted state: y1 rises to about 0.57 V in two cycles, then vin 0.95 V against vrefn
vin3 vin3 0 pwl(0 0.875 {t3+10n} 0.875 {t3+11n} 0.95)
xmid vdd clk_src slow_src vin3 vlo1 vhi1 omid o2mid stage

.csparam tclk0={tclk0}
.csparam tp2={t1+h}
.csparam tend={t2-0.5n}
.csparam tcyc={t1}
.csparam tp2mid={t3+h}
.csparam tendmid={t3+tc-0.5n}
.csparam tcycmid={t3}
.csparam tstop={t3+tc}
.csparam tstep={tstep}
.csparam tmax={tmax}

.control
set num_threads=1
save v(vdd) v(xhi.ready) v(xlo.ready) v(xmid.ready) v(xhi.clear) v(ohi) v(olo) v(omid) v(xhi.xi1.s) v(xhi.xi1.n) v(xhi.xi1.x) v(xlo.xi1.s) v(xlo.xi1.n) v(xlo.xi1.x) v(xmid.xi1.s) v(xmid.xi1.n) v(xmid.xi1.x)
tran $&tstep $&tstop 0 $&tmax

* every bias block ready when the clock starts, clear released one cycle later, the run at its end
let t_end = -1
meas tran t_end find time at=$&tstop
meas tran vsup find v(vdd) at=$&tclk0
meas tran ready_hi find v(xhi.ready) at=$&tclk0
meas tran ready_lo find v(xlo.ready) at=$&tclk0
meas tran ready_mid find v(xmid.ready) at=$&tclk0
let tk = tcyc + 5n
meas tran clear_after find v(xhi.clear) at=$&tk
let tk = tcyc - 5n
meas tran clear_before find v(xhi.clear) at=$&tk
let ok = 1
if (t_end < 0) | (ready_hi < 0.5*vsup) | (ready_lo < 0.5*vsup) | (ready_mid < 0.5*vsup)
  let ok = 0
end
if (clear_after > 0.5*vsup) | (clear_before < 0.5*vsup)
  let ok = 0
end

* settling of each step to 0.1 % of its own size, from the falling edge of clk
let t_hi = -1
let t_lo = -1
let t_mid = -1
meas tran ohi_end find v(ohi) at=$&tend
meas tran ohi_start find v(ohi) at=$&tp2
meas tran olo_end find v(olo) at=$&tend
meas tran olo_start find v(olo) at=$&tp2
meas tran omid_end find v(omid) at=$&tendmid
meas tran omid_start find v(omid) at=$&tp2mid
let band_hi = 1e-3*abs(ohi_end - ohi_start)
let band_lo = 1e-3*abs(olo_end - olo_start)
let band_mid = 1e-3*abs(omid_end - omid_start)
let err_hi = abs(v(ohi) - ohi_end)
let err_lo = abs(v(olo) - olo_end)
let err_mid = abs(v(omid) - omid_end)
meas tran t_hi when err_hi=$&band_hi cross=last from=$&tp2 to=$&tend
meas tran t_lo when err_lo=$&band_lo cross=last from=$&tp2 to=$&tend
meas tran t_mid when err_mid=$&band_mid cross=last from=$&tp2mid to=$&tendmid

* summing nodes through the step cycles, and s1 alone in the step from the lifted state
meas tran s_hi min v(xhi.xi1.s) from=$&tcyc to=$&tstop
meas tran n_hi min v(xhi.xi1.n) from=$&tcyc to=$&tstop
meas tran x_hi min v(xhi.xi1.x) from=$&tcyc to=$&tstop
meas tran s_lo min v(xlo.xi1.s) from=$&tcyc to=$&tstop
meas tran n_lo min v(xlo.xi1.n) from=$&tcyc to=$&tstop
meas tran x_lo min v(xlo.xi1.x) from=$&tcyc to=$&tstop
meas tran s_mid min v(xmid.xi1.s) from=$&tcyc to=$&tstop
meas tran n_mid min v(xmid.xi1.n) from=$&tcyc to=$&tstop
meas tran x_mid min v(xmid.xi1.x) from=$&tcyc to=$&tstop
meas tran s1_step min v(xmid.xi1.s) from=$&tcycmid to=$&tstop
meas tran o_hi min v(ohi) from=$&tcyc to=$&tstop
meas tran o_lo min v(olo) from=$&tcyc to=$&tstop
meas tran o_mid min v(omid) from=$&tcyc to=$&tstop

if ok = 0
  echo error: the run stopped early, a bias block was not ready, or clear fell at the wrong edge
else
  if (t_hi > 0) & (t_lo > 0) & (t_mid > 0)
    let step_hi_mv = 1000*(ohi_end - ohi_start)
    let step_lo_mv = 1000*(olo_end - olo_start)
    let step_mid_mv = 1000*(omid_end - omid_start)
    let y1_before_mid_v = omid_start
    let t_hi_ns = 1e9*(t_hi - tp2)
    let t_lo_ns = 1e9*(t_lo - tp2)
    let t_mid_ns = 1e9*(t_mid - tp2mid)
    let t_settle_ns = max(max(t_hi_ns, t_lo_ns), t_mid_ns)
    let lowest = vector(9)
    let lowest[0] = s_hi
    let lowest[1] = n_hi
    let lowest[2] = x_hi
    let lowest[3] = s_lo
    let lowest[4] = n_lo
    let lowest[5] = x_lo
    let lowest[6] = s_mid
    let lowest[7] = n_mid
    let lowest[8] = x_mid
    let vsum_min_mv = 1000*vecmin(lowest)
    let s1_step_min_mv = 1000*s1_step
    let o1_min_mv = 1000*min(min(o_hi, o_lo), o_mid)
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
