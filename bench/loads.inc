* estimated loads outside the drawn cells

* integrator 1: wiring between the capacitor array, ota1, the sampler and the ugr cell; the array's
* own plates and wires come from its extraction
.subckt loads1 top s n x o p
cw_top top 0 10f
cw_s s 0 10f
cw_n n 0 8f
cw_x x 0 10f
cw_o o 0 20f
cw_p p 0 10f
.ends loads1

* integrator 2: mim bottom plates (3 ff per 0.5 pf unit) and wiring
.subckt loads2 qs qd s n x o p
cw_qs qs 0 8f
cw_qd qd 0 8f
cw_s s 0 16f
cw_n n 0 6f
cw_x x 0 8f
cw_o o 0 34f
cw_p p 0 25f
.ends loads2
