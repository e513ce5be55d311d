* input at -0.8 FS from the clear, stepped to +0.8 FS and back at the cycles that a difference-equation
* run of the loop finds worst: from -0.8 FS the step in cycle 27 after the clear sends y1 and y2 highest,
* and from there the step in cycle 63 sends them lowest (cycle 77); every 20th cycle repeats these
.param nup=27 ndown=63 nend=82 kclear=10
.param tedge=20n
.param tstep1={tclock+(kclear+nup)*tclk+tedge}
.param tstep2={tclock+(kclear+ndown)*tclk+tedge}
.param tprobe={tclock+16u+2*tclk}
vsig sig 0 pwl(0 {vmid-0.8*vfs} {tstep1} {vmid-0.8*vfs} {tstep1+tedge} {vmid+0.8*vfs}
+ {tstep2} {vmid+0.8*vfs} {tstep2+tedge} {vmid-0.8*vfs})

.csparam tmax={tmax}
.csparam tprobe={tprobe}
.csparam nup={nup}
.csparam nend={nend}
.csparam tedge={tedge}
.csparam tclock={tclock}
.csparam tclk={tclk}
.csparam supply={vdd}

.control
set num_threads=1

* the clear falls at a clock edge that moves with the corner, so a first run finds it and the
* steps are placed that many cycles later; the same run gives the delays of the detector and smp
save v(xdut.clear) v(xdut.lat) v(xdut.smp)
tran 1n $&tprobe 0 $&tmax
meas tran t_clear when v(xdut.clear)=supply/2 fall=1
meas tran t_lat when v(xdut.lat)=supply/2 fall=last
meas tran t_on when v(xdut.smp)=supply/2 rise=last
meas tran t_off when v(xdut.smp)=supply/2 fall=last
let edge = floor((t_clear - tclock)/tclk + 0.5)
let delay = t_lat - tclock - tclk*floor((t_lat - tclock)/tclk)
let delay_on = t_on - tclock - tclk*floor((t_on - tclock)/tclk)
let delay_off = t_off - tclock - tclk*floor((t_off - tclock)/tclk)
alterparam kclear = $&edge
alterparam tdet = $&delay
alterparam tsmpon = $&delay_on
alterparam tsmpoff = $&delay_off
reset

let t_from = tclock + (edge + nup)*tclk + tedge
let t_stop = tclock + (edge + nend)*tclk
* vectors stay with the run that made them, so the window goes on as variables
set window_from = $&t_from
set window_stop = $&t_stop
save v(xdut.clear) v(xdut.xi1.s) v(xdut.xi1.n) v(xdut.xi1.x) v(xdut.xi2.s) v(xdut.xi2.n) v(xdut.xi2.x) v(xdut.o1) v(xdut.o2)
tran 1n $window_stop 0 $&tmax
rusage trantime traniter tranpoints accept rejected

* a run that stopped early or never left the clear prints no figure
let t_end = time[length(time)-1]
let t_stop = $window_stop
meas tran clear_at find v(xdut.clear) at=$window_from
if t_end < t_stop - 1e-9
  echo transient stopped at $&t_end s
else
  if clear_at > supply/2
    echo clear still high at the first step
  else
    meas tran s1_min min v(xdut.xi1.s) from=$window_from to=$window_stop
    meas tran n1_min min v(xdut.xi1.n) from=$window_from to=$window_stop
    meas tran x1_min min v(xdut.xi1.x) from=$window_from to=$window_stop
    meas tran s2_min min v(xdut.xi2.s) from=$window_from to=$window_stop
    meas tran n2_min min v(xdut.xi2.n) from=$window_from to=$window_stop
    meas tran x2_min min v(xdut.xi2.x) from=$window_from to=$window_stop
    meas tran y1_min min v(xdut.o1) from=$window_from to=$window_stop
    meas tran y1_max max v(xdut.o1) from=$window_from to=$window_stop
    meas tran y2_min min v(xdut.o2) from=$window_from to=$window_stop
    meas tran y2_max max v(xdut.o2) from=$window_from to=$window_stop
    let lowest = vector(6)
    let lowest[0] = s1_min
    let lowest[1] = n1_min
    let lowest[2] = x1_min
    let lowest[3] = s2_min
    let lowest[4] = n2_min
    let lowest[5] = x2_min
    let vsum_min_mv = 1000*vecmin(lowest)
    echo vsum_min_mv = $&vsum_min_mv
  end
end
.endc
