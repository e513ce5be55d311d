integrator 1 input-referred offset from alternating references, mid-scale input
.include ../circuit/integrator1.spice

.param tc=976.5625n td=150n h={tc/2} e=1n trel=2u t0={trel+4n}
.param ibota=4u ibdrv=4u
* non-overlap gap from 4 ns at 1.3 V to 12 ns at 1.1 V
.param gap={4n+40n*(1.3-vdd)}
.param cycles=16

vsup vdd 0 {vdd}

* phases in clear until trel, then the clock generator's order
vz1 z1_d 0 pwl({0} {vdd} {trel-2*gap} {vdd} {trel-2*gap+e} 0 {t0} 0 {trel+td+3*gap} 0 {trel+td+3*gap+e} {vdd} {trel+h} {vdd} {trel+h+e} 0 {t0+tc} 0) r={t0}
vu1 u1_d 0 pwl({0} {vdd} {trel-gap} {vdd} {trel-gap+e} 0 {t0} 0 {trel+td+3*gap} 0 {trel+td+3*gap+e} {vdd} {trel+h+gap} {vdd} {trel+h+gap+e} 0 {t0+tc} 0) r={t0}
vu1b u1b_d 0 pwl({0} 0 {trel-gap} 0 {trel-gap+e} {vdd} {t0} {vdd} {trel+td+3*gap} {vdd} {trel+td+3*gap+e} 0 {trel+h+gap} 0 {trel+h+gap+e} {vdd} {t0+tc} {vdd}) r={t0}
vsmp smp_d 0 pwl({0} 0 {t0} 0 {trel+td+4*gap} 0 {trel+td+4*gap+e} {vdd} {trel+h+2*gap} {vdd} {trel+h+2*gap+e} 0 {t0+tc} 0) r={t0}
vr1 r1_d 0 pwl({0} {vdd} {t0} {vdd} {trel+td} {vdd} {trel+td+e} 0 {trel+h+3*gap} 0 {trel+h+3*gap+e} {vdd} {t0+tc} {vdd}) r={t0}
vr1b r1b_d 0 pwl({0} 0 {t0} 0 {trel+td+gap} 0 {trel+td+gap+e} {vdd} {trel+h+3*gap} {vdd} {trel+h+3*gap+e} 0 {t0+tc} 0) r={t0}
vref ref_d 0 pwl({0} 0 {t0} 0 {trel+h+4*gap} 0 {trel+h+4*gap+e} {vdd} {trel+tc+2n} {vdd} {trel+tc+2n+e} 0 {t0+tc} 0) r={t0}
vqss qss_d 0 pwl({0} 0 {t0} 0 {trel+td+2*gap} 0 {trel+td+2*gap+e} {vdd} {trel+h} {vdd} {trel+h+e} 0 {t0+tc} 0) r={t0}
vqsv qsv_d 0 pwl({0} {vdd} {t0} {vdd} {trel+td+gap} {vdd} {trel+td+gap+e} 0 {trel+h+gap} 0 {trel+h+gap+e} {vdd} {t0+tc} {vdd}) r={t0}
* bit 0 in the first cycle after clear, then alternating, changed in p3 after ref has fallen
vbit bit_d 0 pulse(0 {vdd} {trel+tc+5n} 1n 1n {tc-1n} {2*tc})
vbitb bitb_d 0 pulse({vdd} 0 {trel+tc+5n} 1n 1n {tc-1n} {2*tc})

* driver impedance of the phase lines
rz1 z1_d z1 200
ru1 u1_d u1 200
ru1b u1b_d u1b 200
rsmp smp_d smp 200
rr1 r1_d r1 200
rr1b r1b_d r1b 200
rref ref_d ref 200
rqss qss_d qss 200
rqsv qsv_d qsv 200
rbit bit_d bit 200
rbitb bitb_d bitb 200

* bias stand-ins until the bias block exists
iota ib_ota 0 {ibota}
idrv ib_drv 0 {ibdrv}
vcm0 vcm0 0 0.3
rcm vcm0 vcm 10k
ccm vcm 0 2p
vlo0 vlo0 0 0.3
rlo vlo0 vlo 2k
clo vlo 0 10p

* references and input through their source impedances
vrp0 vrp0 0 1.0
rrp vrp0 vrefp 100
vrn0 vrn0 0 0.2
rrn vrn0 vrefn 100
vin0 vin0 0 0.6
rin vin0 vin 10k

xdut vdd 0 vin vrefp vrefn vcm vlo ib_ota ib_drv z1 u1 u1b smp r1 r1b ref bit bitb o1 integrator1

* c_s2 on o1 and its plate switches, with integrator 2's summing node as a held 0.3 V
xload o1 qs 0 0 0 0 0 0 0 0 caps2
xqss qs qss s2 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqsv qs qsv vlo 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vs20 s20 0 0.3
rs2 s20 s2 1k

* mim bottom plates at 5 ff per 0.5 pf unit, and wiring
cw_top xdut.top 0 30f
cw_s xdut.s 0 40f
cw_n xdut.n 0 8f
cw_x xdut.x 0 10f
cw_o o1 0 130f
cw_p xdut.p 0 70f
cw_qs qs 0 15f

.csparam trel={trel}
.csparam tc={tc}
.csparam cycles={cycles}
.csparam tstop={trel+cycles*tc}

.control
set num_threads=1
save v(o1)
tran 0.25n $&tstop 0 0.5n

* integrator output at the end of every p2
let y = vector(cycles+1)
let ok = 1
let k = 1
while k <= cycles
  let tk = trel + k*tc - 0.5n
  let yk = -100
  meas tran yk find v(o1) at=$&tk
  if yk < -10
    let ok = 0
  end
  let y[k] = yk
  let k = k + 1
end

* steps of cycles 3 on; odd cycles take vrefn (bit 0), even cycles vrefp (bit 1)
let step_n = 0
let step_p = 0
let k = 3
while k <= cycles
  let d = y[k] - y[k-1]
  if k % 2 = 1
    let step_n = step_n + d
  else
    let step_p = step_p + d
  end
  let k = k + 1
end

* d_n = a (vin - vrefn + vos), d_p = a (vin - vrefp + vos), vin at mid-scale
if ok = 1
  let pairs = (cycles - 2)/2
  let gain = (step_n - step_p)/(pairs*0.8)
  let vos_mv = 1000*0.4*(step_n + step_p)/(step_n - step_p)
  echo gain = $&gain
  echo vos_mv = $&vos_mv
else
  echo error: integrator output was not measured in every cycle
end
.endc
.end
