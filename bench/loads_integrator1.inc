* estimated loads of integrator 1: mim bottom plates (3 ff per 0.5 pf unit) and wiring
cw1_top xdut.xi1.top 0 22f
cw1_s xdut.xi1.s 0 28f
cw1_n xdut.xi1.n 0 8f
cw1_x xdut.xi1.x 0 10f
cw1_o xdut.o1 0 80f
cw1_p xdut.xi1.p 0 46f
