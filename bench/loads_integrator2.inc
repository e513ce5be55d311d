* estimated loads of integrator 2: mim bottom plates (3 ff per 0.5 pf unit) and wiring
cw2_qs xdut.xi2.qs 0 8f
cw2_qd xdut.xi2.qd 0 8f
cw2_s xdut.xi2.s 0 16f
cw2_n xdut.xi2.n 0 6f
cw2_x xdut.xi2.x 0 8f
cw2_o xdut.o2 0 34f
cw2_p xdut.xi2.p 0 25f
