* dc input; sclk, bit and clear for the triangular-weighted mean, o2 and vth for the decisions
vsig sig 0 {vmid+vfs*xin}

.param tstop={tclock+12u+168*tclk}
.param tprobe={tclock+16u+2*tclk}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tprobe={tprobe}
.csparam tclock={tclock}
.csparam tclk={tclk}
.csparam supply={vdd}

.control
set num_threads=1
shell rm -f bits.txt waves.txt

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
save v(sclk) v(bit) v(xdut.clear) v(xdut.o2) v(xdut.vth) v(xdut.o1) v(xdut.xi1.s) v(xdut.xi1.x) v(xdut.xi2.s) v(xdut.xi2.x)
tran 1n $&tstop 0 $&tmax
rusage trantime traniter tranpoints accept rejected

* a run that stopped early leaves no record, so the decoder fails
let t_end = time[length(time)-1]
if t_end < tstop - 1e-9
  echo transient stopped at $&t_end s
else
  wrdata bits.txt v(sclk) v(bit) v(xdut.clear) v(xdut.o2) v(xdut.vth)
  wrdata waves.txt v(xdut.o1) v(xdut.o2) v(xdut.xi1.s) v(xdut.xi1.x) v(xdut.xi2.s) v(xdut.xi2.x)
end
.endc
