* both integrators with their own bias block and clock generator; the bench drives clk, vin and bit

* the latches of the clock generator hold a few fF, below the default chgtol, and with steps of a
* nanosecond or more ngspice tipped them into the wrong state as ready rose
.option chgtol=1e-16
.include ../circuit/integrator1.spice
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

* mim bottom plates at 5 ff per 0.5 pf unit, and wiring
cw1_top xi1.top 0 30f
cw1_s xi1.s 0 40f
cw1_n xi1.n 0 8f
cw1_x xi1.x 0 10f
cw1_o o1 0 130f
cw1_p xi1.p 0 70f
cw2_qs xi2.qs 0 8f
cw2_qd xi2.qd 0 8f
cw2_s xi2.s 0 16f
cw2_n xi2.n 0 6f
cw2_x xi2.x 0 8f
cw2_o o2 0 34f
cw2_p xi2.p 0 25f
.ends stage
