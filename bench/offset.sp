Integrator 1 input-referred offset from alternating references, mid-scale input
.include stage.inc

* the clock starts once the bias block is ready (about 10.6 us at tt), and clear falls at its second
* rising edge; the bench runs at tt alone
.param tc=976.5625n tclk0=12u cycles=10
.param t1={tclk0+tc}

vsup vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tc/2-1n} {tc})
vslow slow_src 0 0
vin vin_src 0 0.6

* bit 0 in the first cycle after clear, then alternating, changed early in p3 after ref has fallen
vbit bit_src 0 pulse(0 {vdd} {t1+tc+10n} 1n 1n {tc-1n} {2*tc})
vbitb bitb_src 0 pulse({vdd} 0 {t1+tc+10n} 1n 1n {tc-1n} {2*tc})

xs vdd clk_src slow_src vin_src bit_src bitb_src o1 o2 stage

.csparam tclk0={tclk0}
.csparam t1={t1}
.csparam tc={tc}
.csparam cycles={cycles}
.csparam tstop={t1+cycles*tc}

.control
set num_threads=1
save v(o1) v(vdd) v(xs.ready) v(xs.clear)
tran 0.25n $&tstop 0 2n

* the bias was ready when the clock started, clear fell on time, and the run reached its end
let t_end = -1
meas tran t_end find time at=$&tstop
meas tran vsup find v(vdd) at=$&tclk0
meas tran ready_at find v(xs.ready) at=$&tclk0
let tk = t1 + 5n
meas tran clear_after find v(xs.clear) at=$&tk
let tk = t1 - 5n
meas tran clear_before find v(xs.clear) at=$&tk
let ok = 1
if (t_end < 0) | (ready_at < 0.5*vsup) | (clear_after > 0.5*vsup) | (clear_before < 0.5*vsup)
  let ok = 0
end

* integrator output at the end of every p2
let y = vector(cycles+1)
let k = 1
while k <= cycles
  let tk = t1 + k*tc - 0.5n
  let yk = -100
  meas tran yk find v(o1) at=$&tk
  if yk < -10
    let ok = 0
  end
  let y[k] = yk
  let k = k + 1
end

* steps of cycles 3 on; odd cycles take vrefn (bit 0), even cycles vrefp (bit 1)
let step_n = 0
let step_p = 0
let k = 3
while k <= cycles
  let d = y[k] - y[k-1]
  if k % 2 = 1
    let step_n = step_n + d
  else
    let step_p = step_p + d
  end
  let k = k + 1
end

* d_n = a (vin - vrefn + vos), d_p = a (vin - vrefp + vos), vin at mid-scale
if ok = 1
  let pairs = (cycles - 2)/2
  let gain = (step_n - step_p)/(pairs*0.8)
  let vos_mv = 1000*0.4*(step_n + step_p)/(step_n - step_p)
  echo gain = $&gain
  echo vos_mv = $&vos_mv
else
  echo error: the run stopped early, the bias or clear was not where the bench expects it, or o1 was not measured in every cycle
end
.endc
.end
