* modulator fixture: supply ramp, references, clock, input through 10 kohm

.include ../circuit/bastrel.spice
.include loads.inc

.param tclk={1/fs}
.param tramp=2u
.param tclock={tramp+1u}
.param vmid=0.6
.param vfs=0.4

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* reference sources: pad and wiring resistance
vrp refp 0 pwl(0 0 {tramp} 1.0)
rrp refp vrefp 20
vrn refn 0 pwl(0 0 {tramp} 0.2)
rrn refn vrefn 20

vck ck 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk})
rck ck clk 50
vsl sl 0 {slow*vdd}
rsl sl slow 1k

rsrc sig vin 10k

xdut vdd 0 vin vrefp vrefn clk slow bit sclk bastrel
xload1 xdut.xi1.top xdut.xi1.s xdut.xi1.n xdut.xi1.x xdut.o1 xdut.xi1.p loads1
xload2 xdut.xi2.qs xdut.xi2.qd xdut.xi2.s xdut.xi2.n xdut.xi2.x xdut.o2 xdut.xi2.p loads2
cbit bit 0 20f
csclk sclk 0 20f

* forced timepoints, repeated every clock period, where the truncation check sees nothing coming:
* the strongarm's decision as clk rises, which regenerates in some 50 ps on a few fc; the t_d detector
* in the clock generator, whose positive feedback builds up over some 20 ns; and both edges of smp,
* where the input switch is boosted and released. A step of a few ns across any of these left every
* node nan. tdet (the fall of lat that the detector triggers) and the edges of smp are measured
* after the clk edge by a first run of the bench.
.param tgrid=0.2n
.param tgrid0=0
.param tdet=150n
.param tsmpon=200n
.param tsmpoff=510n
vgrid1 grid1 0 pulse(0 1 {tclock+tgrid0} {tgrid} {tgrid} {tgrid} {tclk})
vgrid2 grid2 0 pulse(0 1 {tclock+tgrid0+4*tgrid} {tgrid} {tgrid} {tgrid} {tclk})
vgrid3 grid3 0 pulse(0 1 {tclock+tgrid0+8*tgrid} {tgrid} {tgrid} {tgrid} {tclk})
vgrid4 grid4 0 pulse(0 1 {tclock+tgrid0+12*tgrid} {tgrid} {tgrid} {tgrid} {tclk})
vdet1 det1 0 pulse(0 1 {tclock+tdet-20n} 2n 2n 2n {tclk})
vdet2 det2 0 pulse(0 1 {tclock+tdet-12n} 2n 2n 2n {tclk})
vdet3 det3 0 pulse(0 1 {tclock+tdet-4n} 0.4n 0.4n 0.4n {tclk})
vdet4 det4 0 pulse(0 1 {tclock+tdet-2.4n} 0.4n 0.4n 0.4n {tclk})
vdet5 det5 0 pulse(0 1 {tclock+tdet-0.8n} 0.4n 0.4n 0.4n {tclk})
vsmp1 smp1 0 pulse(0 1 {tclock+tsmpon-1n} 0.5n 0.5n 0.5n {tclk})
vsmp2 smp2 0 pulse(0 1 {tclock+tsmpon+1n} 0.5n 0.5n 0.5n {tclk})
vsmp3 smp3 0 pulse(0 1 {tclock+tsmpoff-1n} 0.5n 0.5n 0.5n {tclk})
vsmp4 smp4 0 pulse(0 1 {tclock+tsmpoff+1n} 0.5n 0.5n 0.5n {tclk})
rgrid1 grid1 0 1meg
rgrid2 grid2 0 1meg
rgrid3 grid3 0 1meg
rgrid4 grid4 0 1meg
rdet1 det1 0 1meg
rdet2 det2 0 1meg
rdet3 det3 0 1meg
rdet4 det4 0 1meg
rdet5 det5 0 1meg
rsmp1 smp1 0 1meg
rsmp2 smp2 0 1meg
rsmp3 smp3 0 1meg
rsmp4 smp4 0 1meg
