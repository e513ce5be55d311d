Bastrel supply power, fast mode
.param fs=1.024meg
.param slow=0
.param tmax=2n
.include modulator.inc
vsig sig 0 {vmid}

.param tfrom={tclock+12u+8*tclk}
.param tstop={tfrom+32*tclk}
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam supply={vdd}

.control
set num_threads=1
save i(vdd) v(xdut.clear)
tran 1n $&tstop 0 $&tmax
meas tran clear_at find v(xdut.clear) at=$&tfrom
meas tran i_mean avg i(vdd) from=$&tfrom to=$&tstop
let p_uw = -1e6*supply*i_mean
* the window must follow the clear, or the figure would be idle current
if clear_at < supply/2
  echo p_uw = $&p_uw
else
  echo clear still high at the start of the window
end
.endc
.end
