.subckt integrator1 vdd vss vin vrefp vrefn vcm vlo ib_ota ib_drv z1 u1 u1b smp r1 r1b ref bit bitb o
xota vdd vss vcm n o ib_ota ota1
* p1 falls at 80 ib_drv, where integrator 2 keeps 64: after a step from the clear state o1 rests on its
* floor until the lift charge has returned, so the fall sets much of settle_fast at ss_cold. At 96 s1
* fell to -64 mV at ff_hot, where the same ratio ramps three times as fast.
xugr vdd vss o n s x p vlo z1 u1 u1b r1 r1b ib_drv ugr sink=80
xcaps top s o x p x s n caps1
xsmp vdd vss vin vrefp vrefn top bit bitb smp ref sampler
.ends integrator1
