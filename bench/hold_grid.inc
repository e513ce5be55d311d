* forced timepoints 2 ns apart, every clock period, through the trip of the hold detector that ends
* the hold of S_U1 after clk falls (41.6 to 60 ns over the corners and crossings): the clock
* generator is quiet before it, the steps grow to several ns, and a step across the trip, the fall
* of the detector output and S_U1 opening left every node nan (settle_slow, ff_hot); needs tclk0, the
* first rise of clk, and tc
vgrid grid 0 pwl(0 0 34n 0 36n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 52n 1 54n 0 56n 1 58n 0 60n 1 62n 0 64n 1 66n 0 68n 1 70n 0 72n 1 {tc} 0) td={tclk0+tc/2} r=0
rgrid grid 0 1meg
