Integrator 1 input-referred offset from alternating references, mid-scale input
.include stage.inc

* the clock runs from tclk0, about 1 us before the bias block is ready, and clear falls two rising
* edges after ready (about 12.4 us at tt, up to 15.4 us with mismatch); the bench runs at tt alone, and
* cycles count from that edge
.param tc=976.5625n tclk0=9.5u tclear=16.5u cycles=8

vsup vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tc/2-1n} {tc})
vslow slow_src 0 0
vin vin_src 0 0.6

* bit holds 0 (vrefn) through the first cycle after clear, so that y1 rises first and stays off
* OTA1's floor whichever edge mismatch releases clear at, and then alternates every cycle, changing
* early in p3 after ref has fallen. A first run, with bit held to its end, finds that edge and sets
* tbit; the measured run is then the same transient up to a cycle after the edge and releases clear
* at the same one
.param tbit={tclear+tc}
vbit bit_src 0 pulse(0 {vdd} {tbit} 1n 1n {tc-1n} {2*tc})
vbitb bitb_src 0 pulse({vdd} 0 {tbit} 1n 1n {tc-1n} {2*tc})

.include hold_grid.inc

xs vdd clk_src slow_src vin_src bit_src bitb_src o1 o2 stage

.csparam tclk0={tclk0}
.csparam tc={tc}
.csparam cycles={cycles}
.csparam tstop={tclear+(cycles+1)*tc}

.csparam tclear={tclear}

.control
set num_threads=1
save v(vdd) v(xs.clear)
tran 0.25n $&tclear 0 5n
meas tran vprobe find v(vdd) at=2u
let c0 = tclk0
meas tran c0 when v(xs.clear)=$&vprobe/2 fall=1 from=2u
let tbit_first = tclk0 + tc*floor((c0 - tclk0)/tc + 0.5) + tc + 10n
alterparam tbit = $&tbit_first
reset

save v(o1) v(vdd) v(xs.clear) v(bit_src)
tran 0.25n $&tstop 0 5n

* the run reached its end and the stage left clear at a rising edge of clk in time
let ok = 1
let t_end = -1
let tk = tstop - 1n
meas tran t_end find time at=$&tk
meas tran vsup find v(vdd) at=2u
let vh = 0.5*vsup
let c1 = -1
meas tran c1 when v(xs.clear)=$&vh fall=1 from=2u
if (t_end < 0) | (c1 < 0)
  let ok = 0
  let c1 = tclk0
end
let t1 = tclk0 + tc*floor((c1 - tclk0)/tc + 0.5)
if (abs(c1 - t1) > 10n) | (t1 + cycles*tc > tstop)
  let ok = 0
end

* the first cycle after clear integrated against vrefn
let tk = t1 + 0.75*tc
let b1 = -1
meas tran b1 find v(bit_src) at=$&tk
if (b1 < -0.5) | (b1 > vh)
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

* steps of cycles 3 on, sorted by the bit that each cycle integrated against (0 takes vrefn)
let step_n = 0
let step_p = 0
let count_n = 0
let count_p = 0
let k = 3
while k <= cycles
  let d = y[k] - y[k-1]
  let tk = t1 + (k - 1)*tc + 0.75*tc
  let bk = -100
  meas tran bk find v(bit_src) at=$&tk
  if bk < -10
    let ok = 0
  end
  if bk < vh
    let step_n = step_n + d
    let count_n = count_n + 1
  else
    let step_p = step_p + d
    let count_p = count_p + 1
  end
  let k = k + 1
end
if (count_n = 0) | (count_n <> count_p)
  let ok = 0
end

* d_n = a (vin - vrefn + vos), d_p = a (vin - vrefp + vos), vin at mid-scale
if ok = 1
  let gain = (step_n - step_p)/(count_n*0.8)
  let vos_mv = 1000*0.4*(step_n + step_p)/(step_n - step_p)
  echo gain = $&gain
  echo vos_mv = $&vos_mv
else
  echo error: the run stopped early, clear fell off a clock edge, the first cycle took bit 1, or o1 was not measured in every cycle
end
.endc
.end
