* modulator fixture: supply ramp, references, clock, input through 10 kohm

* looser newton tolerance for the whole modulator: at reltol 1e-3 the transient stops with
* 'timestep too small' at the input node of integrator 1 within a few dozen cycles
.option reltol=5e-3
.include ../circuit/bastrel.spice
.include loads_integrator1.inc
.include loads_integrator2.inc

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
cbit bit 0 20f
csclk sclk 0 20f
