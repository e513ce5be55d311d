* input stepped -0.8, +0.8, -0.8 of full scale; lowest summing-node voltage from the first step on
.param tstep1={tclock+12u+40*tclk}
.param tstep2={tstep1+60*tclk}
.param tstop={tstep2+60*tclk}
.param tedge=20n
vsig sig 0 pwl(0 {vmid-0.8*vfs} {tstep1} {vmid-0.8*vfs} {tstep1+tedge} {vmid+0.8*vfs}
+ {tstep2} {vmid+0.8*vfs} {tstep2+tedge} {vmid-0.8*vfs})

.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tfrom={tstep1-10*tclk}

.control
set num_threads=1
save v(xdut.clear) v(xdut.xi1.s) v(xdut.xi1.n) v(xdut.xi1.x) v(xdut.xi2.s) v(xdut.xi2.n) v(xdut.xi2.x) v(xdut.o1) v(xdut.o2)
tran 1n $&tstop 0 $&tmax
meas tran s1_min min v(xdut.xi1.s) from=$&tfrom to=$&tstop
meas tran n1_min min v(xdut.xi1.n) from=$&tfrom to=$&tstop
meas tran x1_min min v(xdut.xi1.x) from=$&tfrom to=$&tstop
meas tran s2_min min v(xdut.xi2.s) from=$&tfrom to=$&tstop
meas tran n2_min min v(xdut.xi2.n) from=$&tfrom to=$&tstop
meas tran x2_min min v(xdut.xi2.x) from=$&tfrom to=$&tstop
meas tran y1_min min v(xdut.o1) from=$&tfrom to=$&tstop
meas tran y1_max max v(xdut.o1) from=$&tfrom to=$&tstop
meas tran y2_min min v(xdut.o2) from=$&tfrom to=$&tstop
meas tran y2_max max v(xdut.o2) from=$&tfrom to=$&tstop
let lowest = vector(6)
let lowest[0] = s1_min
let lowest[1] = n1_min
let lowest[2] = x1_min
let lowest[3] = s2_min
let lowest[4] = n2_min
let lowest[5] = x2_min
let vsum_min_mv = 1000*vecmin(lowest)
meas tran clear_at find v(xdut.clear) at=$&tfrom
if clear_at < 0.5
  echo vsum_min_mv = $&vsum_min_mv
else
  echo clear still high at the start of the window
end
.endc
