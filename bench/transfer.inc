* dc input, record sclk, bit and clear for the triangular-weighted mean
vsig sig 0 {vmid+vfs*xin}

.param tstop={tclock+12u+168*tclk}
.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set num_threads=1
save v(sclk) v(bit) v(xdut.clear) v(xdut.o1) v(xdut.o2) v(xdut.xi1.s) v(xdut.xi1.x) v(xdut.xi2.s) v(xdut.xi2.x)
tran 1n $&tstop 0 $&tmax
wrdata bits.txt v(sclk) v(bit) v(xdut.clear)
wrdata waves.txt v(xdut.o1) v(xdut.o2) v(xdut.xi1.s) v(xdut.xi1.x) v(xdut.xi2.s) v(xdut.xi2.x)
.endc
