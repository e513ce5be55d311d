Lift of both integrators: highest outputs and islands, switch voltages, nodes beyond the rails
.include stage.inc

* the clock starts once the bias block is ready, and clear falls at its second rising edge
.param tc=976.5625n tclk0=16u ncycles=9

vsup vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tc/2-1n} {tc})
vslow slow_src 0 0

* y1 from the clear level up to 0.84 V and down to 0.24 V; input and bit change early in p3
vin vin_src 0 pwl(0 {0.95} {tclk0+2*tc+10n} {0.95} {tclk0+2*tc+11n} {0.95} {tclk0+3*tc+10n} {0.95} {tclk0+3*tc+11n} {0.95} {tclk0+4*tc+10n} {0.95} {tclk0+4*tc+11n} {0.65} {tclk0+5*tc+10n} {0.65} {tclk0+5*tc+11n} {0.25} {tclk0+6*tc+10n} {0.25} {tclk0+6*tc+11n} {0.25} {tclk0+7*tc+10n} {0.25} {tclk0+7*tc+11n} {0.25} {tclk0+8*tc+10n} {0.25} {tclk0+8*tc+11n} {0.25} {tclk0+9*tc+10n} {0.25} {tclk0+9*tc+11n} {0.6})
vbit bit_src 0 pwl(0 {0*vdd} {tclk0+2*tc+10n} {0*vdd} {tclk0+2*tc+11n} {0*vdd} {tclk0+3*tc+10n} {0*vdd} {tclk0+3*tc+11n} {0*vdd} {tclk0+4*tc+10n} {0*vdd} {tclk0+4*tc+11n} {0*vdd} {tclk0+5*tc+10n} {0*vdd} {tclk0+5*tc+11n} {1*vdd} {tclk0+6*tc+10n} {1*vdd} {tclk0+6*tc+11n} {1*vdd} {tclk0+7*tc+10n} {1*vdd} {tclk0+7*tc+11n} {1*vdd} {tclk0+8*tc+10n} {1*vdd} {tclk0+8*tc+11n} {1*vdd} {tclk0+9*tc+10n} {1*vdd} {tclk0+9*tc+11n} {0*vdd})
vbitb bitb_src 0 pwl(0 {1*vdd} {tclk0+2*tc+10n} {1*vdd} {tclk0+2*tc+11n} {1*vdd} {tclk0+3*tc+10n} {1*vdd} {tclk0+3*tc+11n} {1*vdd} {tclk0+4*tc+10n} {1*vdd} {tclk0+4*tc+11n} {1*vdd} {tclk0+5*tc+10n} {1*vdd} {tclk0+5*tc+11n} {0*vdd} {tclk0+6*tc+10n} {0*vdd} {tclk0+6*tc+11n} {0*vdd} {tclk0+7*tc+10n} {0*vdd} {tclk0+7*tc+11n} {0*vdd} {tclk0+8*tc+10n} {0*vdd} {tclk0+8*tc+11n} {0*vdd} {tclk0+9*tc+10n} {0*vdd} {tclk0+9*tc+11n} {1*vdd})

xs vdd clk_src slow_src vin_src bit_src bitb_src o1 o2 stage

.csparam tclk0={tclk0}
.csparam tfrom={tclk0+tc}
.csparam tstop={tclk0+(ncycles+1)*tc}

.control
set num_threads=1
save v(vdd) v(xs.ready) v(xs.clear) v(o1) v(o2) v(xs.xi1.x) v(xs.xi2.x) v(xs.xi1.p) v(xs.xi2.p) v(xs.xi1.s) v(xs.xi2.s) v(xs.xi1.n) v(xs.xi2.n) v(xs.xi1.top) v(xs.xi2.qs) v(xs.xi2.qd) v(o1) v(o2) v(xs.qdz) v(xs.qss) v(xs.qsv) v(xs.r1) v(xs.r2) v(xs.u1) v(xs.u1b) v(xs.u2) v(xs.u2b) v(xs.vin) v(xs.vlo) v(xs.vrefn) v(xs.vrefp) v(xs.xi1.n) v(xs.xi1.p) v(xs.xi1.s) v(xs.xi1.top) v(xs.xi1.x) v(xs.xi1.xsmp.g) v(xs.xi1.xsmp.gn) v(xs.xi1.xsmp.gp) v(xs.xi1.xugr.k) v(xs.xi1.xugr.pb) v(xs.xi2.n) v(xs.xi2.p) v(xs.xi2.qd) v(xs.xi2.qs) v(xs.xi2.s) v(xs.xi2.x) v(xs.xi2.xdac.refn_gate) v(xs.xi2.xdac.refp_gate) v(xs.xi2.xugr.k) v(xs.xi2.xugr.pb) v(xs.z1) v(xs.z2)
tran 0.2n $&tstop 0 1n

* the run reached its end, the bias was ready when the clock started, and clear fell on time
let ok = 1
let t_end = -1
meas tran t_end find time at=$&tstop
meas tran vsup find v(vdd) at=$&tclk0
meas tran ready_at find v(xs.ready) at=$&tclk0
let tc1 = tfrom + 5n
meas tran clear_at find v(xs.clear) at=$&tc1
let tc0 = tfrom - 5n
meas tran clear_before find v(xs.clear) at=$&tc0
if (t_end < 0) | (ready_at < 0.5*vsup) | (clear_at > 0.5*vsup) | (clear_before < 0.5*vsup)
  let ok = 0
end

* highest and lowest node voltages
let top = vector(13)
let bottom = vector(13)
meas tran hi_o1 max v(o1) from=$&tfrom to=$&tstop
meas tran lo_o1 min v(o1) from=$&tfrom to=$&tstop
let top[0] = hi_o1
let bottom[0] = lo_o1
meas tran hi_o2 max v(o2) from=$&tfrom to=$&tstop
meas tran lo_o2 min v(o2) from=$&tfrom to=$&tstop
let top[1] = hi_o2
let bottom[1] = lo_o2
meas tran hi_xi1_x max v(xs.xi1.x) from=$&tfrom to=$&tstop
meas tran lo_xi1_x min v(xs.xi1.x) from=$&tfrom to=$&tstop
let top[2] = hi_xi1_x
let bottom[2] = lo_xi1_x
meas tran hi_xi2_x max v(xs.xi2.x) from=$&tfrom to=$&tstop
meas tran lo_xi2_x min v(xs.xi2.x) from=$&tfrom to=$&tstop
let top[3] = hi_xi2_x
let bottom[3] = lo_xi2_x
meas tran hi_xi1_p max v(xs.xi1.p) from=$&tfrom to=$&tstop
meas tran lo_xi1_p min v(xs.xi1.p) from=$&tfrom to=$&tstop
let top[4] = hi_xi1_p
let bottom[4] = lo_xi1_p
meas tran hi_xi2_p max v(xs.xi2.p) from=$&tfrom to=$&tstop
meas tran lo_xi2_p min v(xs.xi2.p) from=$&tfrom to=$&tstop
let top[5] = hi_xi2_p
let bottom[5] = lo_xi2_p
meas tran hi_xi1_s max v(xs.xi1.s) from=$&tfrom to=$&tstop
meas tran lo_xi1_s min v(xs.xi1.s) from=$&tfrom to=$&tstop
let top[6] = hi_xi1_s
let bottom[6] = lo_xi1_s
meas tran hi_xi2_s max v(xs.xi2.s) from=$&tfrom to=$&tstop
meas tran lo_xi2_s min v(xs.xi2.s) from=$&tfrom to=$&tstop
let top[7] = hi_xi2_s
let bottom[7] = lo_xi2_s
meas tran hi_xi1_n max v(xs.xi1.n) from=$&tfrom to=$&tstop
meas tran lo_xi1_n min v(xs.xi1.n) from=$&tfrom to=$&tstop
let top[8] = hi_xi1_n
let bottom[8] = lo_xi1_n
meas tran hi_xi2_n max v(xs.xi2.n) from=$&tfrom to=$&tstop
meas tran lo_xi2_n min v(xs.xi2.n) from=$&tfrom to=$&tstop
let top[9] = hi_xi2_n
let bottom[9] = lo_xi2_n
meas tran hi_xi1_top max v(xs.xi1.top) from=$&tfrom to=$&tstop
meas tran lo_xi1_top min v(xs.xi1.top) from=$&tfrom to=$&tstop
let top[10] = hi_xi1_top
let bottom[10] = lo_xi1_top
meas tran hi_xi2_qs max v(xs.xi2.qs) from=$&tfrom to=$&tstop
meas tran lo_xi2_qs min v(xs.xi2.qs) from=$&tfrom to=$&tstop
let top[11] = hi_xi2_qs
let bottom[11] = lo_xi2_qs
meas tran hi_xi2_qd max v(xs.xi2.qd) from=$&tfrom to=$&tstop
meas tran lo_xi2_qd min v(xs.xi2.qd) from=$&tfrom to=$&tstop
let top[12] = hi_xi2_qd
let bottom[12] = lo_xi2_qd

* largest gate-to-channel voltage of every switch, gate to source and gate to drain
let gate = vector(18)
let e_gd_su1 = abs(v(xs.u1) - v(o1))
meas tran gd_su1 max e_gd_su1 from=$&tfrom to=$&tstop
let e_gs_su1 = abs(v(xs.u1) - v(xs.xi1.n))
meas tran gs_su1 max e_gs_su1 from=$&tfrom to=$&tstop
let gate[0] = max(gd_su1, gs_su1)
let e_gd_sz1 = abs(v(xs.z1) - v(xs.xi1.s))
meas tran gd_sz1 max e_gd_sz1 from=$&tfrom to=$&tstop
let e_gs_sz1 = abs(v(xs.z1) - v(xs.vlo))
meas tran gs_sz1 max e_gs_sz1 from=$&tfrom to=$&tstop
let gate[1] = max(gd_sz1, gs_sz1)
let e_gd_sr1 = abs(v(xs.r1) - v(xs.xi1.x))
meas tran gd_sr1 max e_gd_sr1 from=$&tfrom to=$&tstop
let e_gs_sr1 = abs(v(xs.r1) - v(xs.xi1.s))
meas tran gs_sr1 max e_gs_sr1 from=$&tfrom to=$&tstop
let gate[2] = max(gd_sr1, gs_sr1)
let e_gd_up1 = abs(v(xs.u1b) - v(xs.xi1.p))
meas tran gd_up1 max e_gd_up1 from=$&tfrom to=$&tstop
let e_gs_up1 = abs(v(xs.u1b) - v(xs.xi1.xugr.pb))
meas tran gs_up1 max e_gs_up1 from=$&tfrom to=$&tstop
let gate[3] = max(gd_up1, gs_up1)
let e_gd_dn1 = abs(v(xs.r1) - v(xs.xi1.p))
meas tran gd_dn1 max e_gd_dn1 from=$&tfrom to=$&tstop
let e_gs_dn1 = abs(v(xs.r1) - v(xs.xi1.xugr.k))
meas tran gs_dn1 max e_gs_dn1 from=$&tfrom to=$&tstop
let gate[4] = max(gd_dn1, gs_dn1)
let e_gd_in1 = abs(v(xs.xi1.xsmp.g) - v(xs.vin))
meas tran gd_in1 max e_gd_in1 from=$&tfrom to=$&tstop
let e_gs_in1 = abs(v(xs.xi1.xsmp.g) - v(xs.xi1.top))
meas tran gs_in1 max e_gs_in1 from=$&tfrom to=$&tstop
let gate[5] = max(gd_in1, gs_in1)
let e_gd_rp1 = abs(v(xs.xi1.xsmp.gp) - v(xs.xi1.top))
meas tran gd_rp1 max e_gd_rp1 from=$&tfrom to=$&tstop
let e_gs_rp1 = abs(v(xs.xi1.xsmp.gp) - v(xs.vrefp))
meas tran gs_rp1 max e_gs_rp1 from=$&tfrom to=$&tstop
let gate[6] = max(gd_rp1, gs_rp1)
let e_gd_rn1 = abs(v(xs.xi1.xsmp.gn) - v(xs.xi1.top))
meas tran gd_rn1 max e_gd_rn1 from=$&tfrom to=$&tstop
let e_gs_rn1 = abs(v(xs.xi1.xsmp.gn) - v(xs.vrefn))
meas tran gs_rn1 max e_gs_rn1 from=$&tfrom to=$&tstop
let gate[7] = max(gd_rn1, gs_rn1)
let e_gd_su2 = abs(v(xs.u2) - v(o2))
meas tran gd_su2 max e_gd_su2 from=$&tfrom to=$&tstop
let e_gs_su2 = abs(v(xs.u2) - v(xs.xi2.n))
meas tran gs_su2 max e_gs_su2 from=$&tfrom to=$&tstop
let gate[8] = max(gd_su2, gs_su2)
let e_gd_sz2 = abs(v(xs.z2) - v(xs.xi2.s))
meas tran gd_sz2 max e_gd_sz2 from=$&tfrom to=$&tstop
let e_gs_sz2 = abs(v(xs.z2) - v(xs.vlo))
meas tran gs_sz2 max e_gs_sz2 from=$&tfrom to=$&tstop
let gate[9] = max(gd_sz2, gs_sz2)
let e_gd_sr2 = abs(v(xs.r2) - v(xs.xi2.x))
meas tran gd_sr2 max e_gd_sr2 from=$&tfrom to=$&tstop
let e_gs_sr2 = abs(v(xs.r2) - v(xs.xi2.s))
meas tran gs_sr2 max e_gs_sr2 from=$&tfrom to=$&tstop
let gate[10] = max(gd_sr2, gs_sr2)
let e_gd_up2 = abs(v(xs.u2b) - v(xs.xi2.p))
meas tran gd_up2 max e_gd_up2 from=$&tfrom to=$&tstop
let e_gs_up2 = abs(v(xs.u2b) - v(xs.xi2.xugr.pb))
meas tran gs_up2 max e_gs_up2 from=$&tfrom to=$&tstop
let gate[11] = max(gd_up2, gs_up2)
let e_gd_dn2 = abs(v(xs.r2) - v(xs.xi2.p))
meas tran gd_dn2 max e_gd_dn2 from=$&tfrom to=$&tstop
let e_gs_dn2 = abs(v(xs.r2) - v(xs.xi2.xugr.k))
meas tran gs_dn2 max e_gs_dn2 from=$&tfrom to=$&tstop
let gate[12] = max(gd_dn2, gs_dn2)
let e_gd_cs2 = abs(v(xs.qss) - v(xs.xi2.qs))
meas tran gd_cs2 max e_gd_cs2 from=$&tfrom to=$&tstop
let e_gs_cs2 = abs(v(xs.qss) - v(xs.xi2.s))
meas tran gs_cs2 max e_gs_cs2 from=$&tfrom to=$&tstop
let gate[13] = max(gd_cs2, gs_cs2)
let e_gd_cv2 = abs(v(xs.qsv) - v(xs.xi2.qs))
meas tran gd_cv2 max e_gd_cv2 from=$&tfrom to=$&tstop
let e_gs_cv2 = abs(v(xs.qsv) - v(xs.vlo))
meas tran gs_cv2 max e_gs_cv2 from=$&tfrom to=$&tstop
let gate[14] = max(gd_cv2, gs_cv2)
let e_gd_dz2 = abs(v(xs.qdz) - v(xs.xi2.qd))
meas tran gd_dz2 max e_gd_dz2 from=$&tfrom to=$&tstop
let e_gs_dz2 = abs(v(xs.qdz))
meas tran gs_dz2 max e_gs_dz2 from=$&tfrom to=$&tstop
let gate[15] = max(gd_dz2, gs_dz2)
let e_gd_dp2 = abs(v(xs.xi2.xdac.refp_gate) - v(xs.xi2.qd))
meas tran gd_dp2 max e_gd_dp2 from=$&tfrom to=$&tstop
let e_gs_dp2 = abs(v(xs.xi2.xdac.refp_gate) - v(xs.vrefp))
meas tran gs_dp2 max e_gs_dp2 from=$&tfrom to=$&tstop
let gate[16] = max(gd_dp2, gs_dp2)
let e_gd_dr2 = abs(v(xs.xi2.xdac.refn_gate) - v(xs.xi2.qd))
meas tran gd_dr2 max e_gd_dr2 from=$&tfrom to=$&tstop
let e_gs_dr2 = abs(v(xs.xi2.xdac.refn_gate) - v(xs.vrefn))
meas tran gs_dr2 max e_gs_dr2 from=$&tfrom to=$&tstop
let gate[17] = max(gd_dr2, gs_dr2)

if ok = 1
  let o1_max_v = hi_o1
  let o2_max_v = hi_o2
  let x1_max_v = hi_xi1_x
  let x2_max_v = hi_xi2_x
  let supply_margin_mv = 1000*(vsup - vecmax(top))
  let lowest_mv = 1000*vecmin(bottom)
  let switch_margin_mv = 1000*(vsup - vecmax(gate))
  echo o1_max_v = $&o1_max_v
  echo o2_max_v = $&o2_max_v
  echo x1_max_v = $&x1_max_v
  echo x2_max_v = $&x2_max_v
  let v_su1 = gate[0]
  echo switch_su1_v = $&v_su1
  let v_sz1 = gate[1]
  echo switch_sz1_v = $&v_sz1
  let v_sr1 = gate[2]
  echo switch_sr1_v = $&v_sr1
  let v_up1 = gate[3]
  echo switch_up1_v = $&v_up1
  let v_dn1 = gate[4]
  echo switch_dn1_v = $&v_dn1
  let v_in1 = gate[5]
  echo switch_in1_v = $&v_in1
  let v_rp1 = gate[6]
  echo switch_rp1_v = $&v_rp1
  let v_rn1 = gate[7]
  echo switch_rn1_v = $&v_rn1
  let v_su2 = gate[8]
  echo switch_su2_v = $&v_su2
  let v_sz2 = gate[9]
  echo switch_sz2_v = $&v_sz2
  let v_sr2 = gate[10]
  echo switch_sr2_v = $&v_sr2
  let v_up2 = gate[11]
  echo switch_up2_v = $&v_up2
  let v_dn2 = gate[12]
  echo switch_dn2_v = $&v_dn2
  let v_cs2 = gate[13]
  echo switch_cs2_v = $&v_cs2
  let v_cv2 = gate[14]
  echo switch_cv2_v = $&v_cv2
  let v_dz2 = gate[15]
  echo switch_dz2_v = $&v_dz2
  let v_dp2 = gate[16]
  echo switch_dp2_v = $&v_dp2
  let v_dr2 = gate[17]
  echo switch_dr2_v = $&v_dr2
  echo supply_margin_mv = $&supply_margin_mv
  echo lowest_mv = $&lowest_mv
  echo switch_margin_mv = $&switch_margin_mv
else
  echo error: the run stopped early, or the bias or clear was not where the bench expects it
end
.endc
.end
