* both integrators with their own bias block and clock generator; the bench drives clk, vin and bit

.include ../circuit/integrator1.spice
.include loads.inc
.include ../circuit/integrator2.spice

.subckt stage vdd clk_src slow_src vin_src bit_src bitb_src o1 o2
rclk clk_src clk 100
rslow slow_src slow 1k
rin vin_src vin 10k
rbit bit_src bit 1k
rbitb bitb_src bitb 1k

* references through their source impedance
vrp0 vrp0 0 1.0
rrp vrp0 vrefp 100
vrn0 vrn0 0 0.2
rrn vrn0 vrefn 100

xbias vdd 0 slow ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready bias
xclk vdd 0 clk ready ib_clk z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk clockgen
xi1 vdd 0 vin vrefp vrefn vcm vlo ib_ota1 ib_drv1 z1 u1 u1b smp r1 r1b ref bit bitb o1 integrator1
xi2 vdd 0 o1 vrefp vrefn vcm vlo ib_ota2 ib_drv2 z2 u2 u2b r2 r2b qss qsv qdz qdr bit bitb o2 integrator2

* the comparator loads o2, vth and the clock generator; its own bit is left open so the bench sets bit
xcmp vdd 0 o2 vth cmp lat clear bitc bitbc comparator

xload1 xi1.top xi1.s xi1.n xi1.x o1 xi1.p loads1
xload2 xi2.qs xi2.qd xi2.s xi2.n xi2.x o2 xi2.p loads2
.ends stage
