.subckt integrator1 vdd vss vin vrefp vrefn vcm vlo ib_ota ib_drv z1 u1 u1b smp r1 r1b ref bit bitb o
xota vdd vss vcm n o ib_ota ota1
xugr vdd vss o n s x p vlo z1 u1 u1b r1 r1b ib_drv ugr
xcaps top s o x p x s n caps1
xsmp vdd vss vin vrefp vrefn top bit bitb smp ref sampler
.ends integrator1
