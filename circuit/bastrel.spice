.include integrator1.spice
.include integrator2.spice
.subckt bastrel vdd vss vin vrefp vrefn clk slow bit sclk
xbias vdd vss slow ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready bias
xclk vdd vss clk ready ib_clk z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk clockgen
xi1 vdd vss vin vrefp vrefn vcm vlo ib_ota1 ib_drv1 z1 u1 u1b smp r1 r1b ref bit bitb o1 integrator1
xi2 vdd vss o1 vrefp vrefn vcm vlo ib_ota2 ib_drv2 z2 u2 u2b r2 r2b qss qsv qdz qdr bit bitb o2 integrator2
xcmp vdd vss o2 vth cmp lat clear bit bitb comparator
.ends bastrel
