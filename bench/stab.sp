OTA loop stability in the reset and integrate configurations, fast and slow mode

vdd vdd 0 {vdd}
* slow is a parameter, so slow mode is a fresh circuit whose operating point starts from zero; after
* an alter, the slow op started from the fast-mode solution and lost the bias core to NaN at ss_cold
.param slowv=0
vslow slow 0 dc {slowv}

* one bias block for each group of loops, so every OTA and lift driver takes its own sink
xbr vdd 0 slow ibr1 ibr2 dr1 dr2 ckr vcmr vlor vthr rdyr bias
xbi vdd 0 slow ibi1 ibi2 di1 di2 cki vcmi vloi vthi rdyi bias
xbl vdd 0 slow ibl1 ibl2 dl1 dl2 ckl vcml vlol vthl rdyl bias

* unused sinks end on consumer-like levels
rckr vdd ckr 100k
rcki vdd cki 100k
rckl vdd ckl 100k
ribl1 vdd ibl1 100k
rdl1 vdd dl1 100k

* input source and references
vin vin 0 0.6
rin vin tr1 10.5k
vrp refp 0 1.0
rrp refp vrefp 20
vrn refn 0 0.2
rrn refn vrefn 20

* ota1 reset: s_u closes o1 on n1, s_z holds s1 at vlo, x1 floats with p1 high, c_s2 lands on s2
xota_r1 vdd 0 vcmr nr1p or1 ibr1 ota1
vinj_r1 nr1p nr1 dc 0 ac 1
xugr_r1 vdd 0 or1 nr1 sr1 xr1 pr1 vlor vdd vdd 0 0 vdd dr1 ugr
xc_r1 tr1 sr1 or1 xr1 pr1 xr1 sr1 nr1 caps1
xs2_r1 or1 vlor 0 0 0 0 0 0 0 0 caps2
ldc_xr1 xr1 vlor 1e15

* ota1 integrate: s_r joins x1 to s1, c_s1 on the reference, p1 at the end of its ramp
xota_i1 vdd 0 vcmi ni1p oi1 ibi1 ota1
vinj_i1 ni1p ni1 dc 0 ac 1
xugr_i1 vdd 0 oi1 ni1 si1 xi1 pi1 vloi 0 0 vdd vdd 0 di1 ugr
xc_i1 ti1 si1 oi1 xi1 pi1 xi1 si1 ni1 caps1
xs2_i1 oi1 vloi 0 0 0 0 0 0 0 0 caps2
xsmp_i1 vdd 0 vin vrefp vrefn ti1 vdd 0 0 vdd sampler

* ota2 reset: c_s2 plate on vlo, c_d2 plate on vss, x2 floats with p2 high
xota_r2 vdd 0 vcmr nr2p or2 ibr2 ota
vinj_r2 nr2p nr2 dc 0 ac 1
xugr_r2 vdd 0 or2 nr2 sr2 xr2 pr2 vlor vdd vdd 0 0 vdd dr2 ugr
xc_r2 vlor vlor 0 sr2 or2 xr2 pr2 xr2 sr2 nr2 caps2
ldc_xr2 xr2 vlor 1e15

* ota2 integrate: c_s2 from o1 and c_d2 from its reference both land on s2
xota_i2 vdd 0 vcmi ni2p oi2 ibi2 ota
vinj_i2 ni2p ni2 dc 0 ac 1
xugr_i2 vdd 0 oi2 ni2 si2 xi2 pi2 vloi 0 0 vdd vdd 0 di2 ugr
xc_i2 vloi si2 0 si2 oi2 xi2 pi2 xi2 si2 ni2 caps2

* ota2 integrate again with o2 at 0.24 V, the low end of y2's range
xota_l2 vdd 0 vcml nl2p ol2 ibl2 ota
vinj_l2 nl2p nl2 dc 0 ac 1
xugr_l2 vdd 0 ol2 nl2 sl2 xl2 pl2 vlol 0 0 vdd vdd 0 dl2 ugr
xc_l2 vlol sl2 0 sl2 ol2 xl2 pl2 xl2 sl2 nl2 caps2

* dc levels of the islands
* inductors are shorts at dc and open at every frequency of the sweep; the integrate outputs are
* held at fixed levels, because a megohm path let leakage rail o1 at 32 mV
ldc_ni1 ni1 qi1 1e15
bdc_ni1 oi1 qi1 v = 0.54 - v(vcmi)
ldc_si1 si1 vloi 1e15
ldc_ni2 ni2 qi2 1e15
bdc_ni2 oi2 qi2 v = 0.30 - v(vcmi)
ldc_si2 si2 vloi 1e15
ldc_nl2 nl2 ql2 1e15
bdc_nl2 ol2 ql2 v = 0.24 - v(vcml)
ldc_sl2 sl2 vlol 1e15

* comparator input on o2
ccmp_r2 or2 0 20f
ccmp_i2 oi2 0 20f
ccmp_l2 ol2 0 20f

* estimated loads, as in the modulator benches
.include loads.inc
xload_r1 tr1 sr1 nr1 xr1 or1 pr1 loads1
xload_i1 ti1 si1 ni1 xi1 oi1 pi1 loads1
xload_r2 0 0 sr2 nr2 xr2 or2 pr2 loads2
xload_i2 0 0 si2 ni2 xi2 oi2 pi2 loads2
xload_l2 0 0 sl2 nl2 xl2 ol2 pl2 loads2

.csparam supply={vdd}

.control
set num_threads=1
let mode = 0
while mode < 2
  if mode = 1
    alterparam slowv = $&supply
    reset
  end
  op
  let op_o1_reset = v(or1)
  let op_o1_integrate = v(oi1)
  let op_o2_integrate = v(oi2)
  let op_o2_low = v(ol2)
  if mode = 0
    echo op_o1_reset_fast_v = $&op_o1_reset
    echo op_o1_integrate_fast_v = $&op_o1_integrate
    echo op_o2_integrate_fast_v = $&op_o2_integrate
    echo op_o2_low_fast_v = $&op_o2_low
  else
    echo op_o1_integrate_slow_v = $&op_o1_integrate
    echo op_o2_low_slow_v = $&op_o2_low
  end

  ac dec 40 1k 1g
  let t_r1 = -v(nr1)/v(nr1p)
  let t_i1 = -v(ni1)/v(ni1p)
  let t_r2 = -v(nr2)/v(nr2p)
  let t_i2 = -v(ni2)/v(ni2p)
  let t_l2 = -v(nl2)/v(nl2p)
  let g_r1 = db(t_r1)
  let g_i1 = db(t_i1)
  let g_r2 = db(t_r2)
  let g_i2 = db(t_i2)
  let g_l2 = db(t_l2)
  let p_r1 = 180 + 180/pi*cph(t_r1)
  let p_i1 = 180 + 180/pi*cph(t_i1)
  let p_r2 = 180 + 180/pi*cph(t_r2)
  let p_i2 = 180 + 180/pi*cph(t_i2)
  let p_l2 = 180 + 180/pi*cph(t_l2)
  let b_i1 = abs(v(ni1)/v(oi1))
  meas ac fu_r1 when g_r1=0 fall=1
  meas ac fu_i1 when g_i1=0 fall=1
  meas ac fu_r2 when g_r2=0 fall=1
  meas ac fu_i2 when g_i2=0 fall=1
  meas ac fu_l2 when g_l2=0 fall=1
  meas ac pm_r1 find p_r1 when g_r1=0 fall=1
  meas ac pm_i1 find p_i1 when g_i1=0 fall=1
  meas ac pm_r2 find p_r2 when g_r2=0 fall=1
  meas ac pm_i2 find p_i2 when g_i2=0 fall=1
  meas ac pm_l2 find p_l2 when g_l2=0 fall=1
  meas ac gain_r1 find g_r1 at=1k
  meas ac gain_r2 find g_r2 at=1k
  meas ac beta_i1 find b_i1 at=100k

  * a failed measure voids the run, so no margin carries over from fast mode
  let margins = vector(5)
  let margins[0] = pm_r1
  let margins[1] = pm_i1
  let margins[2] = pm_r2
  let margins[3] = pm_i2
  let margins[4] = pm_l2
  let pm_min = vecmin(margins)
  let fu_r1_mhz = fu_r1/1e6
  let fu_i1_mhz = fu_i1/1e6
  let fu_r2_mhz = fu_r2/1e6
  let fu_i2_mhz = fu_i2/1e6
  let fu_l2_mhz = fu_l2/1e6

  if mode = 0
    echo pm_fast_deg = $&pm_min
    echo pm_reset1_fast_deg = $&pm_r1
    echo pm_integrate1_fast_deg = $&pm_i1
    echo pm_reset2_fast_deg = $&pm_r2
    echo pm_integrate2_fast_deg = $&pm_i2
    echo pm_integrate2_low_fast_deg = $&pm_l2
    echo fu_reset1_fast_mhz = $&fu_r1_mhz
    echo fu_integrate1_fast_mhz = $&fu_i1_mhz
    echo fu_reset2_fast_mhz = $&fu_r2_mhz
    echo fu_integrate2_fast_mhz = $&fu_i2_mhz
    echo fu_integrate2_low_fast_mhz = $&fu_l2_mhz
    echo gain_ota1_fast_db = $&gain_r1
    echo gain_ota2_fast_db = $&gain_r2
    echo beta_integrate1_fast = $&beta_i1
  else
    echo pm_slow_deg = $&pm_min
    echo pm_reset1_slow_deg = $&pm_r1
    echo pm_integrate1_slow_deg = $&pm_i1
    echo pm_reset2_slow_deg = $&pm_r2
    echo pm_integrate2_slow_deg = $&pm_i2
    echo pm_integrate2_low_slow_deg = $&pm_l2
    echo fu_reset1_slow_mhz = $&fu_r1_mhz
    echo fu_integrate1_slow_mhz = $&fu_i1_mhz
    echo fu_reset2_slow_mhz = $&fu_r2_mhz
    echo fu_integrate2_slow_mhz = $&fu_i2_mhz
    echo fu_integrate2_low_slow_mhz = $&fu_l2_mhz
  end
  let mode = mode + 1
end
rusage time
.endc
.end
