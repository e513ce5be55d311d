Bastrel supply power, fast mode
.param fs=1.024meg
.param slow=0
.param tmax=10n
.include modulator.inc
vsig sig 0 {vmid}

.param tfrom={tclock+12u+8*tclk}
.param tstop={tfrom+32*tclk}
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam supply={vdd}
.param tprobe={tclock+16u+2*tclk}
.csparam tprobe={tprobe}
.csparam tclock={tclock}
.csparam tclk={tclk}

.control
set num_threads=1

* first run, past the clear: the delays after clk of the t_d detector (the fall of lat that it
* triggers) and of both edges of smp
save v(xdut.lat) v(xdut.smp)
tran 1n $&tprobe 0 $&tmax
meas tran t_lat when v(xdut.lat)=supply/2 fall=last
meas tran t_on when v(xdut.smp)=supply/2 rise=last
meas tran t_off when v(xdut.smp)=supply/2 fall=last
let delay = t_lat - tclock - tclk*floor((t_lat - tclock)/tclk)
let delay_on = t_on - tclock - tclk*floor((t_on - tclock)/tclk)
let delay_off = t_off - tclock - tclk*floor((t_off - tclock)/tclk)
alterparam tdet = $&delay
alterparam tsmpon = $&delay_on
alterparam tsmpoff = $&delay_off
reset
save i(vdd) v(xdut.clear)
tran 1n $&tstop 0 $&tmax
rusage trantime traniter tranpoints accept rejected

* the window must follow the clear, or the figure would be idle current, and a run that stopped
* early prints nothing
let t_end = time[length(time)-1]
meas tran clear_at find v(xdut.clear) at=$&tfrom
if t_end < tstop - 1e-9
  echo transient stopped at $&t_end s
else
  if clear_at < supply/2
    meas tran i_mean avg i(vdd) from=$&tfrom to=$&tstop
    let p_uw = -1e6*supply*i_mean
    echo p_uw = $&p_uw
  else
    echo clear still high at the start of the window
  end
end
.endc
.end
