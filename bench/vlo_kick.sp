vlo recovery from the largest C_S1 kick, fast mode

.param tc=976.5625n tramp=1u trel=20u
.param kick=0.72
* p1 from 150 ns after clk rises to the falling edge; s_z1 opens 40 ns before it
.param tz1={trel+150n} tz2={trel+tc/2-40n}

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vslow slow 0 0
xbias vdd 0 slow ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready bias

* the other sinks into consumer diodes
xd1 ib_ota1 ib_ota1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 ib_drv1 ib_drv1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4 ib_drv2 ib_drv2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd5 ib_clk ib_clk vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* c_s1 and its summing node: s_z1 to vlo in p1; in p2 OTA1 holds s1 near vcm, which a switch to a
* fixed 0.3 V stands for (bench only)
xcs top s1 cap_cmim w=36.5u l=36.5u
cw_s1 s1 0 40f
xsz s1 z vlo 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh s1 h held 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vheld held 0 0.3

* one kick: the top plate steps from vdac to vin as p1 starts, and back in p2
vz z 0 pwl(0 0 {tz1} 0 {tz1+1n} {vdd} {tz2} {vdd} {tz2+1n} 0 {tz1+tc} 0 {tz1+tc+1n} {vdd} {tz2+tc} {vdd} {tz2+tc+1n} 0)
vh h 0 pwl(0 {vdd} {tz1-5n} {vdd} {tz1-4n} 0 {tz2+5n} 0 {tz2+6n} {vdd} {tz1+tc-5n} {vdd} {tz1+tc-4n} 0 {tz2+tc+5n} 0 {tz2+tc+6n} {vdd})
vtop top0 0 pwl(0 0.2 {tz1+2n} 0.2 {tz1+3n} {0.2+kick} {trel+tc/2+20n} {0.2+kick} {trel+tc/2+21n} 0.2)
rtop top0 top 10k

.csparam tbefore={tz1-1n}
.csparam tkick={tz1}
.csparam tend1={tz2}
.csparam tnext={tz1+tc-1n}
.csparam tstop={tz1+tc+100n}
.csparam supply={vdd}

.control
set num_threads=1
save v(vlo) v(ready)
tran 0.5n $&tstop 0 2n
meas tran ready_at find v(ready) at=$&tbefore
meas tran vlo_before find v(vlo) at=$&tbefore
meas tran vlo_peak max v(vlo) from=$&tkick to=$&tend1
meas tran vlo_end_p1 find v(vlo) at=$&tend1
meas tran vlo_next find v(vlo) at=$&tnext
let kick_mv = 1000*(vlo_peak - vlo_before)
let error_end_p1_mv = 1000*(vlo_end_p1 - vlo_before)
let error_next_mv = 1000*(vlo_next - vlo_before)
if ready_at > 0.5*supply
  echo kick_mv = $&kick_mv
  echo error_end_p1_mv = $&error_end_p1_mv
  echo error_next_mv = $&error_next_mv
else
  echo error: the bias block was not ready before the kick
end
.endc
.end
