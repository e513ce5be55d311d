* dc input; sclk, bit and clear for the triangular-weighted mean, o2 and vth for the decisions
vsig sig 0 {vmid+vfs*xin}

.param tstop={tclock+12u+168*tclk}
.param tprobe={tclock+10u}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tprobe={tprobe}
.csparam tclock={tclock}
.csparam tclk={tclk}
.csparam supply={vdd}

.control
set num_threads=1
shell rm -f bits.txt waves.txt

* first run: the delay of the t_d detector after clk, from the fall of lat that it triggers
save v(clk) v(xdut.lat)
tran 1n $&tprobe 0 $&tmax
meas tran t_lat when v(xdut.lat)=supply/2 fall=last
let delay = t_lat - tclock - tclk*floor((t_lat - tclock)/tclk)
alterparam tdet = $&delay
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
