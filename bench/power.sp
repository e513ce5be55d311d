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
.param tprobe={tclock+10u}
.csparam tprobe={tprobe}
.csparam tclock={tclock}
.csparam tclk={tclk}

.control
set num_threads=1

* first run: the delay of the t_d detector after clk, from the fall of lat that it triggers
save v(xdut.lat)
tran 1n $&tprobe 0 $&tmax
meas tran t_lat when v(xdut.lat)=supply/2 fall=last
let delay = t_lat - tclock - tclk*floor((t_lat - tclock)/tclk)
alterparam tdet = $&delay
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
