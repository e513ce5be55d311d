.subckt integrator2 vdd vss o1 vrefp vrefn vcm vlo ib_ota ib_drv z2 u2 u2b r2 r2b qss qsv qdz qdr bit bitb o
xota vdd vss vcm n o ib_ota ota
xugr vdd vss o n s x p vlo z2 u2 u2b r2 r2b ib_drv ugr
xcaps o1 qs qd s o x p x s n caps2
xdac vdd vss vrefp vrefn vlo s qs qd bit bitb qss qsv qdz qdr dac2
.ends integrator2
