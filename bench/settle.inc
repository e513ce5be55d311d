* integrator 1 from the clear state through its largest steps; settling of o1 in the first p2
.include ../circuit/integrator1.spice

.param h={tc/2} e=1n trel=20u t0={trel+4n}
* non-overlap gap from 4 ns at 1.3 V to 12 ns at 1.1 V
.param gap={4n+40n*(1.3-vdd)}

* supply ramp; the phases hold clear until trel, 19 us after the ramp, when the bias is ready
vsup vdd 0 pwl(0 0 1u {vdd})
vslow slow_d 0 pwl(0 0 1u {slow*vdd})

* phases in the clock generator's order
vz1 z1_d 0 pwl({0} {vdd} {trel-2*gap} {vdd} {trel-2*gap+e} 0 {t0} 0 {trel+td+3*gap} 0 {trel+td+3*gap+e} {vdd} {trel+h} {vdd} {trel+h+e} 0 {t0+tc} 0) r={t0}
vu1 u1_d 0 pwl({0} {vdd} {trel-gap} {vdd} {trel-gap+e} 0 {t0} 0 {trel+td+3*gap} 0 {trel+td+3*gap+e} {vdd} {trel+h+gap} {vdd} {trel+h+gap+e} 0 {t0+tc} 0) r={t0}
vu1b u1b_d 0 pwl({0} 0 {trel-gap} 0 {trel-gap+e} {vdd} {t0} {vdd} {trel+td+3*gap} {vdd} {trel+td+3*gap+e} 0 {trel+h+gap} 0 {trel+h+gap+e} {vdd} {t0+tc} {vdd}) r={t0}
vsmp smp_d 0 pwl({0} 0 {t0} 0 {trel+td+4*gap} 0 {trel+td+4*gap+e} {vdd} {trel+h+2*gap} {vdd} {trel+h+2*gap+e} 0 {t0+tc} 0) r={t0}
vr1 r1_d 0 pwl({0} {vdd} {t0} {vdd} {trel+td} {vdd} {trel+td+e} 0 {trel+h+3*gap} 0 {trel+h+3*gap+e} {vdd} {t0+tc} {vdd}) r={t0}
vr1b r1b_d 0 pwl({0} 0 {t0} 0 {trel+td+gap} 0 {trel+td+gap+e} {vdd} {trel+h+3*gap} {vdd} {trel+h+3*gap+e} 0 {t0+tc} 0) r={t0}
vref ref_d 0 pwl({0} 0 {t0} 0 {trel+h+4*gap} 0 {trel+h+4*gap+e} {vdd} {trel+tc+2n} {vdd} {trel+tc+2n+e} 0 {t0+tc} 0) r={t0}
vqss qss_d 0 pwl({0} 0 {t0} 0 {trel+td+2*gap} 0 {trel+td+2*gap+e} {vdd} {trel+h} {vdd} {trel+h+e} 0 {t0+tc} 0) r={t0}
vqsv qsv_d 0 pwl({0} {vdd} {t0} {vdd} {trel+td+gap} {vdd} {trel+td+gap+e} 0 {trel+h+gap} 0 {trel+h+gap+e} {vdd} {t0+tc} {vdd}) r={t0}

* one integrator with its own bias block and loads
.subckt channel vdd slow_d z1_d u1_d u1b_d smp_d r1_d r1b_d ref_d qss_d qsv_d vinlevel=0.6 bitlevel=0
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
rslow slow_d slow 1k

xbias vdd 0 slow ib_ota ib_ota2 ib_drv ib_drv2 ib_clk vcm vlo vth ready bias

* the sinks of integrator 2 and the clock generator into diodes of their own
xd2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 ib_drv2 ib_drv2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4 ib_clk ib_clk vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* references and input through their source impedances
vrp0 vrp0 0 1.0
rrp vrp0 vrefp 100
vrn0 vrn0 0 0.2
rrn vrn0 vrefn 100
vin0 vin0 0 {vinlevel}
rin vin0 vin 10k
vbit bit_d 0 {bitlevel*vdd}
rbit bit_d bit 1k
vbitb bitb_d 0 {(1-bitlevel)*vdd}
rbitb bitb_d bitb 1k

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
.ends channel

* the two largest steps: vin 0.92 V against vrefn, and 0.28 V against vrefp
xhi vdd slow_d z1_d u1_d u1b_d smp_d r1_d r1b_d ref_d qss_d qsv_d channel vinlevel=0.92 bitlevel=0
xlo vdd slow_d z1_d u1_d u1b_d smp_d r1_d r1b_d ref_d qss_d qsv_d channel vinlevel=0.28 bitlevel=1

.csparam tp2={trel+h}
.csparam tend={trel+tc-0.5n}
.csparam tcyc={trel}
.csparam tstop={trel+tc}
.csparam tstep={tstep}
.csparam tmax={tmax}

.control
set num_threads=1
save v(vdd) v(xhi.ready) v(xlo.ready) v(xhi.o1) v(xlo.o1) v(xhi.xdut.s) v(xhi.xdut.n) v(xhi.xdut.x) v(xlo.xdut.s) v(xlo.xdut.n) v(xlo.xdut.x)
tran $&tstep $&tstop 0 $&tmax

* both bias blocks must be ready before clear is released
meas tran vsup find v(vdd) at=$&tcyc
meas tran ready_hi find v(xhi.ready) at=$&tcyc
meas tran ready_lo find v(xlo.ready) at=$&tcyc

* settling of each step to 0.1 % of its own size, from the falling edge of clk
let t_hi = -1
let t_lo = -1
meas tran ohi_end find v(xhi.o1) at=$&tend
meas tran ohi_start find v(xhi.o1) at=$&tp2
meas tran olo_end find v(xlo.o1) at=$&tend
meas tran olo_start find v(xlo.o1) at=$&tp2
let band_hi = 1e-3*abs(ohi_end - ohi_start)
let band_lo = 1e-3*abs(olo_end - olo_start)
let err_hi = abs(v(xhi.o1) - ohi_end)
let err_lo = abs(v(xlo.o1) - olo_end)
meas tran t_hi when err_hi=$&band_hi cross=last from=$&tp2 to=$&tend
meas tran t_lo when err_lo=$&band_lo cross=last from=$&tp2 to=$&tend

* summing nodes and o1 through the step cycle
meas tran s_hi min v(xhi.xdut.s) from=$&tcyc to=$&tstop
meas tran n_hi min v(xhi.xdut.n) from=$&tcyc to=$&tstop
meas tran x_hi min v(xhi.xdut.x) from=$&tcyc to=$&tstop
meas tran s_lo min v(xlo.xdut.s) from=$&tcyc to=$&tstop
meas tran n_lo min v(xlo.xdut.n) from=$&tcyc to=$&tstop
meas tran x_lo min v(xlo.xdut.x) from=$&tcyc to=$&tstop
meas tran o_hi min v(xhi.o1) from=$&tcyc to=$&tstop
meas tran o_lo min v(xlo.o1) from=$&tcyc to=$&tstop

if (ready_hi < 0.5*vsup) | (ready_lo < 0.5*vsup)
  echo error: the bias block was not ready when clear was released
else
  if (t_hi > 0) & (t_lo > 0)
    let step_hi_mv = 1000*(ohi_end - ohi_start)
    let step_lo_mv = 1000*(olo_end - olo_start)
    let t_hi_ns = 1e9*(t_hi - $&tp2)
    let t_lo_ns = 1e9*(t_lo - $&tp2)
    let t_settle_ns = max(t_hi_ns, t_lo_ns)
    let lowest = vector(6)
    let lowest[0] = s_hi
    let lowest[1] = n_hi
    let lowest[2] = x_hi
    let lowest[3] = s_lo
    let lowest[4] = n_lo
    let lowest[5] = x_lo
    let vsum_min_mv = 1000*vecmin(lowest)
    let o1_min_mv = 1000*min(o_hi, o_lo)
    echo step_hi_mv = $&step_hi_mv
    echo step_lo_mv = $&step_lo_mv
    echo t_hi_ns = $&t_hi_ns
    echo t_lo_ns = $&t_lo_ns
    echo t_settle_ns = $&t_settle_ns
    echo vsum_min_mv = $&vsum_min_mv
    echo o1_min_mv = $&o1_min_mv
  else
    echo error: settling was not measured
  end
end
.endc
