Lift of both integrators: highest outputs and islands, switch voltages, nodes beyond the rails
.include stage.inc

* the clock runs from tclk0, before the bias block is ready, and clear falls two rising edges after
* ready; the window is the first ncycles cycles after that edge
.param tc=976.5625n tclk0=4u tclear=17u ncycles=5

vsup vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk0} 1n 1n {tc/2-1n} {tc})
vslow slow_src 0 0

* xs lifts from y1 of 0.30 up to 0.90 V, xl from 0.30 down to 0.18 V
vinup vinup 0 0.95
vindn vindn 0 0.85
vhi1 vhi1 0 {vdd}
vlo1 vlo1 0 0
xs vdd clk_src slow_src vinup vlo1 vhi1 o1 o2 stage
xl vdd clk_src slow_src vindn vhi1 vlo1 o1l o2l stage

.csparam tclk0={tclk0}
.csparam tc={tc}
.csparam ncycles={ncycles}
.csparam tstop={tclear+(ncycles+1)*tc}

.control
set num_threads=1
save v(vdd) v(o1) v(o1l) v(o2) v(o2l) v(xl.clear) v(xl.qdz) v(xl.qss) v(xl.qsv) v(xl.r1) v(xl.r2) v(xl.u1) v(xl.u2) v(xl.vin) v(xl.vlo) v(xl.vrefn) v(xl.vrefp) v(xl.xi1.n) v(xl.xi1.p) v(xl.xi1.s) v(xl.xi1.top) v(xl.xi1.x) v(xl.xi1.xsmp.g) v(xl.xi1.xsmp.gn) v(xl.xi1.xsmp.gp) v(xl.xi1.xugr.gu) v(xl.xi1.xugr.k) v(xl.xi1.xugr.pb) v(xl.xi2.n) v(xl.xi2.p) v(xl.xi2.qd) v(xl.xi2.qs) v(xl.xi2.s) v(xl.xi2.x) v(xl.xi2.xdac.refn_gate) v(xl.xi2.xdac.refp_gate) v(xl.xi2.xugr.gu) v(xl.xi2.xugr.k) v(xl.xi2.xugr.pb) v(xl.z1) v(xl.z2) v(xs.clear) v(xs.qdz) v(xs.qss) v(xs.qsv) v(xs.r1) v(xs.r2) v(xs.u1) v(xs.u2) v(xs.vin) v(xs.vlo) v(xs.vrefn) v(xs.vrefp) v(xs.xi1.n) v(xs.xi1.p) v(xs.xi1.s) v(xs.xi1.top) v(xs.xi1.x) v(xs.xi1.xsmp.g) v(xs.xi1.xsmp.gn) v(xs.xi1.xsmp.gp) v(xs.xi1.xugr.gu) v(xs.xi1.xugr.k) v(xs.xi1.xugr.pb) v(xs.xi2.n) v(xs.xi2.p) v(xs.xi2.qd) v(xs.xi2.qs) v(xs.xi2.s) v(xs.xi2.x) v(xs.xi2.xdac.refn_gate) v(xs.xi2.xdac.refp_gate) v(xs.xi2.xugr.gu) v(xs.xi2.xugr.k) v(xs.xi2.xugr.pb) v(xs.z1) v(xs.z2)
tran 0.2n $&tstop 0 5n

* the run reached its end and both stages left clear at a rising edge of clk in time
let ok = 1
let t_end = -1
let tk = tstop - 1n
meas tran t_end find time at=$&tk
meas tran vsup find v(vdd) at=2u
let vh = 0.5*vsup
let c_s = -1
let c_l = -1
meas tran c_s when v(xs.clear)=$&vh fall=1 from=2u
meas tran c_l when v(xl.clear)=$&vh fall=1 from=2u
if (t_end < 0) | (c_s < 0) | (c_l < 0)
  let ok = 0
  let c_s = tclk0
  let c_l = tclk0
end
let tfrom = tclk0 + tc*floor((min(c_s, c_l) - tclk0)/tc + 0.5)
let tto = tclk0 + tc*floor((max(c_s, c_l) - tclk0)/tc + 0.5) + ncycles*tc
if (abs(c_s - tclk0 - tc*floor((c_s - tclk0)/tc + 0.5)) > 10n) | (tto > tstop)
  let ok = 0
end

* highest and lowest node voltages of both stages
let top = vector(26)
let bottom = vector(26)
let gate = vector(36)
meas tran hi_o1_s max v(o1) from=$&tfrom to=$&tto
meas tran lo_o1_s min v(o1) from=$&tfrom to=$&tto
let top[0] = hi_o1_s
let bottom[0] = lo_o1_s
meas tran hi_o2_s max v(o2) from=$&tfrom to=$&tto
meas tran lo_o2_s min v(o2) from=$&tfrom to=$&tto
let top[1] = hi_o2_s
let bottom[1] = lo_o2_s
meas tran hi_x1_s max v(xs.xi1.x) from=$&tfrom to=$&tto
meas tran lo_x1_s min v(xs.xi1.x) from=$&tfrom to=$&tto
let top[2] = hi_x1_s
let bottom[2] = lo_x1_s
meas tran hi_x2_s max v(xs.xi2.x) from=$&tfrom to=$&tto
meas tran lo_x2_s min v(xs.xi2.x) from=$&tfrom to=$&tto
let top[3] = hi_x2_s
let bottom[3] = lo_x2_s
meas tran hi_p1_s max v(xs.xi1.p) from=$&tfrom to=$&tto
meas tran lo_p1_s min v(xs.xi1.p) from=$&tfrom to=$&tto
let top[4] = hi_p1_s
let bottom[4] = lo_p1_s
meas tran hi_p2_s max v(xs.xi2.p) from=$&tfrom to=$&tto
meas tran lo_p2_s min v(xs.xi2.p) from=$&tfrom to=$&tto
let top[5] = hi_p2_s
let bottom[5] = lo_p2_s
meas tran hi_s1_s max v(xs.xi1.s) from=$&tfrom to=$&tto
meas tran lo_s1_s min v(xs.xi1.s) from=$&tfrom to=$&tto
let top[6] = hi_s1_s
let bottom[6] = lo_s1_s
meas tran hi_s2_s max v(xs.xi2.s) from=$&tfrom to=$&tto
meas tran lo_s2_s min v(xs.xi2.s) from=$&tfrom to=$&tto
let top[7] = hi_s2_s
let bottom[7] = lo_s2_s
meas tran hi_n1_s max v(xs.xi1.n) from=$&tfrom to=$&tto
meas tran lo_n1_s min v(xs.xi1.n) from=$&tfrom to=$&tto
let top[8] = hi_n1_s
let bottom[8] = lo_n1_s
meas tran hi_n2_s max v(xs.xi2.n) from=$&tfrom to=$&tto
meas tran lo_n2_s min v(xs.xi2.n) from=$&tfrom to=$&tto
let top[9] = hi_n2_s
let bottom[9] = lo_n2_s
meas tran hi_top1_s max v(xs.xi1.top) from=$&tfrom to=$&tto
meas tran lo_top1_s min v(xs.xi1.top) from=$&tfrom to=$&tto
let top[10] = hi_top1_s
let bottom[10] = lo_top1_s
meas tran hi_qs2_s max v(xs.xi2.qs) from=$&tfrom to=$&tto
meas tran lo_qs2_s min v(xs.xi2.qs) from=$&tfrom to=$&tto
let top[11] = hi_qs2_s
let bottom[11] = lo_qs2_s
meas tran hi_qd2_s max v(xs.xi2.qd) from=$&tfrom to=$&tto
meas tran lo_qd2_s min v(xs.xi2.qd) from=$&tfrom to=$&tto
let top[12] = hi_qd2_s
let bottom[12] = lo_qd2_s

meas tran hi_o1_l max v(o1l) from=$&tfrom to=$&tto
meas tran lo_o1_l min v(o1l) from=$&tfrom to=$&tto
let top[13] = hi_o1_l
let bottom[13] = lo_o1_l
meas tran hi_o2_l max v(o2l) from=$&tfrom to=$&tto
meas tran lo_o2_l min v(o2l) from=$&tfrom to=$&tto
let top[14] = hi_o2_l
let bottom[14] = lo_o2_l
meas tran hi_x1_l max v(xl.xi1.x) from=$&tfrom to=$&tto
meas tran lo_x1_l min v(xl.xi1.x) from=$&tfrom to=$&tto
let top[15] = hi_x1_l
let bottom[15] = lo_x1_l
meas tran hi_x2_l max v(xl.xi2.x) from=$&tfrom to=$&tto
meas tran lo_x2_l min v(xl.xi2.x) from=$&tfrom to=$&tto
let top[16] = hi_x2_l
let bottom[16] = lo_x2_l
meas tran hi_p1_l max v(xl.xi1.p) from=$&tfrom to=$&tto
meas tran lo_p1_l min v(xl.xi1.p) from=$&tfrom to=$&tto
let top[17] = hi_p1_l
let bottom[17] = lo_p1_l
meas tran hi_p2_l max v(xl.xi2.p) from=$&tfrom to=$&tto
meas tran lo_p2_l min v(xl.xi2.p) from=$&tfrom to=$&tto
let top[18] = hi_p2_l
let bottom[18] = lo_p2_l
meas tran hi_s1_l max v(xl.xi1.s) from=$&tfrom to=$&tto
meas tran lo_s1_l min v(xl.xi1.s) from=$&tfrom to=$&tto
let top[19] = hi_s1_l
let bottom[19] = lo_s1_l
meas tran hi_s2_l max v(xl.xi2.s) from=$&tfrom to=$&tto
meas tran lo_s2_l min v(xl.xi2.s) from=$&tfrom to=$&tto
let top[20] = hi_s2_l
let bottom[20] = lo_s2_l
meas tran hi_n1_l max v(xl.xi1.n) from=$&tfrom to=$&tto
meas tran lo_n1_l min v(xl.xi1.n) from=$&tfrom to=$&tto
let top[21] = hi_n1_l
let bottom[21] = lo_n1_l
meas tran hi_n2_l max v(xl.xi2.n) from=$&tfrom to=$&tto
meas tran lo_n2_l min v(xl.xi2.n) from=$&tfrom to=$&tto
let top[22] = hi_n2_l
let bottom[22] = lo_n2_l
meas tran hi_top1_l max v(xl.xi1.top) from=$&tfrom to=$&tto
meas tran lo_top1_l min v(xl.xi1.top) from=$&tfrom to=$&tto
let top[23] = hi_top1_l
let bottom[23] = lo_top1_l
meas tran hi_qs2_l max v(xl.xi2.qs) from=$&tfrom to=$&tto
meas tran lo_qs2_l min v(xl.xi2.qs) from=$&tfrom to=$&tto
let top[24] = hi_qs2_l
let bottom[24] = lo_qs2_l
meas tran hi_qd2_l max v(xl.xi2.qd) from=$&tfrom to=$&tto
meas tran lo_qd2_l min v(xl.xi2.qd) from=$&tfrom to=$&tto
let top[25] = hi_qd2_l
let bottom[25] = lo_qd2_l

* largest gate-to-channel voltage of every switch, gate to source and gate to drain
let e = abs(v(xs.u1) - v(o1))
meas tran gd_su1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.u1) - v(xs.xi1.n))
meas tran gs_su1_s max e from=$&tfrom to=$&tto
let gate[0] = max(gd_su1_s, gs_su1_s)
let e = abs(v(xs.z1) - v(xs.xi1.s))
meas tran gd_sz1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.z1) - v(xs.vlo))
meas tran gs_sz1_s max e from=$&tfrom to=$&tto
let gate[1] = max(gd_sz1_s, gs_sz1_s)
let e = abs(v(xs.r1) - v(xs.xi1.x))
meas tran gd_sr1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.r1) - v(xs.xi1.s))
meas tran gs_sr1_s max e from=$&tfrom to=$&tto
let gate[2] = max(gd_sr1_s, gs_sr1_s)
let e = abs(v(xs.xi1.xugr.gu) - v(xs.xi1.p))
meas tran gd_up1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi1.xugr.gu) - v(xs.xi1.xugr.pb))
meas tran gs_up1_s max e from=$&tfrom to=$&tto
let gate[3] = max(gd_up1_s, gs_up1_s)
let e = abs(v(xs.r1) - v(xs.xi1.p))
meas tran gd_dn1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.r1) - v(xs.xi1.xugr.k))
meas tran gs_dn1_s max e from=$&tfrom to=$&tto
let gate[4] = max(gd_dn1_s, gs_dn1_s)
let e = abs(v(xs.xi1.xsmp.g) - v(xs.vin))
meas tran gd_in1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi1.xsmp.g) - v(xs.xi1.top))
meas tran gs_in1_s max e from=$&tfrom to=$&tto
let gate[5] = max(gd_in1_s, gs_in1_s)
let e = abs(v(xs.xi1.xsmp.gp) - v(xs.xi1.top))
meas tran gd_rp1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi1.xsmp.gp) - v(xs.vrefp))
meas tran gs_rp1_s max e from=$&tfrom to=$&tto
let gate[6] = max(gd_rp1_s, gs_rp1_s)
let e = abs(v(xs.xi1.xsmp.gn) - v(xs.xi1.top))
meas tran gd_rn1_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi1.xsmp.gn) - v(xs.vrefn))
meas tran gs_rn1_s max e from=$&tfrom to=$&tto
let gate[7] = max(gd_rn1_s, gs_rn1_s)
let e = abs(v(xs.u2) - v(o2))
meas tran gd_su2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.u2) - v(xs.xi2.n))
meas tran gs_su2_s max e from=$&tfrom to=$&tto
let gate[8] = max(gd_su2_s, gs_su2_s)
let e = abs(v(xs.z2) - v(xs.xi2.s))
meas tran gd_sz2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.z2) - v(xs.vlo))
meas tran gs_sz2_s max e from=$&tfrom to=$&tto
let gate[9] = max(gd_sz2_s, gs_sz2_s)
let e = abs(v(xs.r2) - v(xs.xi2.x))
meas tran gd_sr2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.r2) - v(xs.xi2.s))
meas tran gs_sr2_s max e from=$&tfrom to=$&tto
let gate[10] = max(gd_sr2_s, gs_sr2_s)
let e = abs(v(xs.xi2.xugr.gu) - v(xs.xi2.p))
meas tran gd_up2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi2.xugr.gu) - v(xs.xi2.xugr.pb))
meas tran gs_up2_s max e from=$&tfrom to=$&tto
let gate[11] = max(gd_up2_s, gs_up2_s)
let e = abs(v(xs.r2) - v(xs.xi2.p))
meas tran gd_dn2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.r2) - v(xs.xi2.xugr.k))
meas tran gs_dn2_s max e from=$&tfrom to=$&tto
let gate[12] = max(gd_dn2_s, gs_dn2_s)
let e = abs(v(xs.qss) - v(xs.xi2.qs))
meas tran gd_cs2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.qss) - v(xs.xi2.s))
meas tran gs_cs2_s max e from=$&tfrom to=$&tto
let gate[13] = max(gd_cs2_s, gs_cs2_s)
let e = abs(v(xs.qsv) - v(xs.xi2.qs))
meas tran gd_cv2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.qsv) - v(xs.vlo))
meas tran gs_cv2_s max e from=$&tfrom to=$&tto
let gate[14] = max(gd_cv2_s, gs_cv2_s)
let e = abs(v(xs.qdz) - v(xs.xi2.qd))
meas tran gd_dz2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.qdz))
meas tran gs_dz2_s max e from=$&tfrom to=$&tto
let gate[15] = max(gd_dz2_s, gs_dz2_s)
let e = abs(v(xs.xi2.xdac.refp_gate) - v(xs.xi2.qd))
meas tran gd_dp2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi2.xdac.refp_gate) - v(xs.vrefp))
meas tran gs_dp2_s max e from=$&tfrom to=$&tto
let gate[16] = max(gd_dp2_s, gs_dp2_s)
let e = abs(v(xs.xi2.xdac.refn_gate) - v(xs.xi2.qd))
meas tran gd_dr2_s max e from=$&tfrom to=$&tto
let e = abs(v(xs.xi2.xdac.refn_gate) - v(xs.vrefn))
meas tran gs_dr2_s max e from=$&tfrom to=$&tto
let gate[17] = max(gd_dr2_s, gs_dr2_s)

let e = abs(v(xl.u1) - v(o1l))
meas tran gd_su1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.u1) - v(xl.xi1.n))
meas tran gs_su1_l max e from=$&tfrom to=$&tto
let gate[18] = max(gd_su1_l, gs_su1_l)
let e = abs(v(xl.z1) - v(xl.xi1.s))
meas tran gd_sz1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.z1) - v(xl.vlo))
meas tran gs_sz1_l max e from=$&tfrom to=$&tto
let gate[19] = max(gd_sz1_l, gs_sz1_l)
let e = abs(v(xl.r1) - v(xl.xi1.x))
meas tran gd_sr1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.r1) - v(xl.xi1.s))
meas tran gs_sr1_l max e from=$&tfrom to=$&tto
let gate[20] = max(gd_sr1_l, gs_sr1_l)
let e = abs(v(xl.xi1.xugr.gu) - v(xl.xi1.p))
meas tran gd_up1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi1.xugr.gu) - v(xl.xi1.xugr.pb))
meas tran gs_up1_l max e from=$&tfrom to=$&tto
let gate[21] = max(gd_up1_l, gs_up1_l)
let e = abs(v(xl.r1) - v(xl.xi1.p))
meas tran gd_dn1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.r1) - v(xl.xi1.xugr.k))
meas tran gs_dn1_l max e from=$&tfrom to=$&tto
let gate[22] = max(gd_dn1_l, gs_dn1_l)
let e = abs(v(xl.xi1.xsmp.g) - v(xl.vin))
meas tran gd_in1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi1.xsmp.g) - v(xl.xi1.top))
meas tran gs_in1_l max e from=$&tfrom to=$&tto
let gate[23] = max(gd_in1_l, gs_in1_l)
let e = abs(v(xl.xi1.xsmp.gp) - v(xl.xi1.top))
meas tran gd_rp1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi1.xsmp.gp) - v(xl.vrefp))
meas tran gs_rp1_l max e from=$&tfrom to=$&tto
let gate[24] = max(gd_rp1_l, gs_rp1_l)
let e = abs(v(xl.xi1.xsmp.gn) - v(xl.xi1.top))
meas tran gd_rn1_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi1.xsmp.gn) - v(xl.vrefn))
meas tran gs_rn1_l max e from=$&tfrom to=$&tto
let gate[25] = max(gd_rn1_l, gs_rn1_l)
let e = abs(v(xl.u2) - v(o2l))
meas tran gd_su2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.u2) - v(xl.xi2.n))
meas tran gs_su2_l max e from=$&tfrom to=$&tto
let gate[26] = max(gd_su2_l, gs_su2_l)
let e = abs(v(xl.z2) - v(xl.xi2.s))
meas tran gd_sz2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.z2) - v(xl.vlo))
meas tran gs_sz2_l max e from=$&tfrom to=$&tto
let gate[27] = max(gd_sz2_l, gs_sz2_l)
let e = abs(v(xl.r2) - v(xl.xi2.x))
meas tran gd_sr2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.r2) - v(xl.xi2.s))
meas tran gs_sr2_l max e from=$&tfrom to=$&tto
let gate[28] = max(gd_sr2_l, gs_sr2_l)
let e = abs(v(xl.xi2.xugr.gu) - v(xl.xi2.p))
meas tran gd_up2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi2.xugr.gu) - v(xl.xi2.xugr.pb))
meas tran gs_up2_l max e from=$&tfrom to=$&tto
let gate[29] = max(gd_up2_l, gs_up2_l)
let e = abs(v(xl.r2) - v(xl.xi2.p))
meas tran gd_dn2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.r2) - v(xl.xi2.xugr.k))
meas tran gs_dn2_l max e from=$&tfrom to=$&tto
let gate[30] = max(gd_dn2_l, gs_dn2_l)
let e = abs(v(xl.qss) - v(xl.xi2.qs))
meas tran gd_cs2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.qss) - v(xl.xi2.s))
meas tran gs_cs2_l max e from=$&tfrom to=$&tto
let gate[31] = max(gd_cs2_l, gs_cs2_l)
let e = abs(v(xl.qsv) - v(xl.xi2.qs))
meas tran gd_cv2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.qsv) - v(xl.vlo))
meas tran gs_cv2_l max e from=$&tfrom to=$&tto
let gate[32] = max(gd_cv2_l, gs_cv2_l)
let e = abs(v(xl.qdz) - v(xl.xi2.qd))
meas tran gd_dz2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.qdz))
meas tran gs_dz2_l max e from=$&tfrom to=$&tto
let gate[33] = max(gd_dz2_l, gs_dz2_l)
let e = abs(v(xl.xi2.xdac.refp_gate) - v(xl.xi2.qd))
meas tran gd_dp2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi2.xdac.refp_gate) - v(xl.vrefp))
meas tran gs_dp2_l max e from=$&tfrom to=$&tto
let gate[34] = max(gd_dp2_l, gs_dp2_l)
let e = abs(v(xl.xi2.xdac.refn_gate) - v(xl.xi2.qd))
meas tran gd_dr2_l max e from=$&tfrom to=$&tto
let e = abs(v(xl.xi2.xdac.refn_gate) - v(xl.vrefn))
meas tran gs_dr2_l max e from=$&tfrom to=$&tto
let gate[35] = max(gd_dr2_l, gs_dr2_l)

if ok = 1
  let o1_max_v = max(hi_o1_s, hi_o1_l)
  let o2_max_v = max(hi_o2_s, hi_o2_l)
  let x1_max_v = max(hi_x1_s, hi_x1_l)
  let x2_max_v = max(hi_x2_s, hi_x2_l)
  let supply_margin_mv = 1000*(vsup - vecmax(top))
  let lowest_mv = 1000*vecmin(bottom)
  let switch_margin_mv = 1000*(vsup - vecmax(gate))
  echo o1_max_v = $&o1_max_v
  echo o2_max_v = $&o2_max_v
  echo x1_max_v = $&x1_max_v
  echo x2_max_v = $&x2_max_v
  let v_su1 = max(gate[0], gate[18])
  echo switch_su1_v = $&v_su1
  let v_sz1 = max(gate[1], gate[19])
  echo switch_sz1_v = $&v_sz1
  let v_sr1 = max(gate[2], gate[20])
  echo switch_sr1_v = $&v_sr1
  let v_up1 = max(gate[3], gate[21])
  echo switch_up1_v = $&v_up1
  let v_dn1 = max(gate[4], gate[22])
  echo switch_dn1_v = $&v_dn1
  let v_in1 = max(gate[5], gate[23])
  echo switch_in1_v = $&v_in1
  let v_rp1 = max(gate[6], gate[24])
  echo switch_rp1_v = $&v_rp1
  let v_rn1 = max(gate[7], gate[25])
  echo switch_rn1_v = $&v_rn1
  let v_su2 = max(gate[8], gate[26])
  echo switch_su2_v = $&v_su2
  let v_sz2 = max(gate[9], gate[27])
  echo switch_sz2_v = $&v_sz2
  let v_sr2 = max(gate[10], gate[28])
  echo switch_sr2_v = $&v_sr2
  let v_up2 = max(gate[11], gate[29])
  echo switch_up2_v = $&v_up2
  let v_dn2 = max(gate[12], gate[30])
  echo switch_dn2_v = $&v_dn2
  let v_cs2 = max(gate[13], gate[31])
  echo switch_cs2_v = $&v_cs2
  let v_cv2 = max(gate[14], gate[32])
  echo switch_cv2_v = $&v_cv2
  let v_dz2 = max(gate[15], gate[33])
  echo switch_dz2_v = $&v_dz2
  let v_dp2 = max(gate[16], gate[34])
  echo switch_dp2_v = $&v_dp2
  let v_dr2 = max(gate[17], gate[35])
  echo switch_dr2_v = $&v_dr2
  echo supply_margin_mv = $&supply_margin_mv
  echo lowest_mv = $&lowest_mv
  echo switch_margin_mv = $&switch_margin_mv
else
  echo error: the run stopped early, or a stage did not leave clear at a rising edge of clk in time
end
.endc
.end
