OTA loop stability in the reset and integrate configurations, fast and slow mode

vdd vdd 0 {vdd}
vslow slow 0 dc 0

* two bias blocks, one for the reset pair of configurations and one for the integrate pair
xbr vdd 0 slow ibr1 ibr2 dr1 dr2 ckr vcmr vlor vthr rdyr bias
xbi vdd 0 slow ibi1 ibi2 di1 di2 cki vcmi vloi vthi rdyi bias

* unused sinks end on consumer-like levels
rckr vdd ckr 100k
rcki vdd cki 100k

* input and reference sources seen by c_s1
vin vin 0 0.6
rin vin tr1 10k
vref vref 0 1.0
rref vref ti1 1k

* ota1 reset: s_u closes o1 on n1, s_z holds s1 at vlo, x1 floats with p1 high
xota_r1 vdd 0 vcmr nr1p or1 ibr1 ota
vinj_r1 nr1p nr1 dc 0 ac 1
xugr_r1 vdd 0 or1 nr1 sr1 xr1 pr1 vlor vdd vdd 0 0 vdd dr1 ugr
xc_r1 tr1 sr1 or1 xr1 pr1 xr1 sr1 nr1 caps1
xcs2a_r1 vlor or1 cap_cmim w=18.2u l=18.2u
xcs2b_r1 vlor or1 cap_cmim w=18.2u l=18.2u
rdc_xr1 xr1 vlor 1e12

* ota1 integrate: s_r joins x1 to s1, c_c1 in series to n1, p1 at the end of its ramp
xota_i1 vdd 0 vcmi ni1p oi1 ibi1 ota
vinj_i1 ni1p ni1 dc 0 ac 1
xugr_i1 vdd 0 oi1 ni1 si1 xi1 pi1 vloi 0 0 vdd vdd 0 di1 ugr
xc_i1 ti1 si1 oi1 xi1 pi1 xi1 si1 ni1 caps1
xcs2a_i1 vloi oi1 cap_cmim w=18.2u l=18.2u
xcs2b_i1 vloi oi1 cap_cmim w=18.2u l=18.2u
rdc_ni1 ni1 oi1 1e12
rdc_si1 si1 vloi 1e12

* ota2 reset: c_s2 plate on vlo, c_d2 plate on vss, x2 floats with p2 high
xota_r2 vdd 0 vcmr nr2p or2 ibr2 ota
vinj_r2 nr2p nr2 dc 0 ac 1
xugr_r2 vdd 0 or2 nr2 sr2 xr2 pr2 vlor vdd vdd 0 0 vdd dr2 ugr
xc_r2 vlor vlor 0 sr2 or2 xr2 pr2 xr2 sr2 nr2 caps2
rdc_xr2 xr2 vlor 1e12

* ota2 integrate: c_s2 from o1 and c_d2 from its reference both land on s2
xota_i2 vdd 0 vcmi ni2p oi2 ibi2 ota
vinj_i2 ni2p ni2 dc 0 ac 1
xugr_i2 vdd 0 oi2 ni2 si2 xi2 pi2 vloi 0 0 vdd vdd 0 di2 ugr
xc_i2 vloi si2 0 si2 oi2 xi2 pi2 xi2 si2 ni2 caps2
rdc_ni2 ni2 oi2 1e12
rdc_si2 si2 vloi 1e12

* comparator input on o2
ccmp_r2 or2 0 20f
ccmp_i2 oi2 0 20f

* estimated mim bottom plates (2 %) and wires
cbp_or1 or1 0 0.24p
cbp_sr1 sr1 0 0.08p
cbp_oi1 oi1 0 0.24p
cbp_si1 si1 0 0.08p
cbp_or2 or2 0 0.1p
cbp_sr2 sr2 0 0.05p
cbp_oi2 oi2 0 0.1p
cbp_si2 si2 0 0.05p
cw_nr1 nr1 0 20f
cw_ni1 ni1 0 20f
cw_nr2 nr2 0 20f
cw_ni2 ni2 0 20f
cw_xr1 xr1 0 20f
cw_xi1 xi1 0 20f
cw_xr2 xr2 0 20f
cw_xi2 xi2 0 20f

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let op_o1 = v(or1)
let op_o2 = v(oi2)
let op_vcm = v(vcmr)
echo op_o1_reset_v = $&op_o1
echo op_o2_integrate_v = $&op_o2
echo op_vcm_v = $&op_vcm

* fast mode
ac dec 40 1k 1g
let t_r1 = -v(nr1)/v(nr1p)
let t_i1 = -v(ni1)/v(ni1p)
let t_r2 = -v(nr2)/v(nr2p)
let t_i2 = -v(ni2)/v(ni2p)
let g_r1 = db(t_r1)
let g_i1 = db(t_i1)
let g_r2 = db(t_r2)
let g_i2 = db(t_i2)
let p_r1 = 180 + 180/pi*cph(t_r1)
let p_i1 = 180 + 180/pi*cph(t_i1)
let p_r2 = 180 + 180/pi*cph(t_r2)
let p_i2 = 180 + 180/pi*cph(t_i2)
let b_i1 = abs(v(ni1)/v(oi1))
let b_i2 = abs(v(ni2)/v(oi2))
meas ac fu_r1_f when g_r1=0 fall=1
meas ac fu_i1_f when g_i1=0 fall=1
meas ac fu_r2_f when g_r2=0 fall=1
meas ac fu_i2_f when g_i2=0 fall=1
meas ac pm_r1_f find p_r1 when g_r1=0 fall=1
meas ac pm_i1_f find p_i1 when g_i1=0 fall=1
meas ac pm_r2_f find p_r2 when g_r2=0 fall=1
meas ac pm_i2_f find p_i2 when g_i2=0 fall=1
meas ac dc_r1_f find g_r1 at=1k
meas ac dc_r2_f find g_r2 at=1k
meas ac beta_i1 find b_i1 at=100k
meas ac beta_i2 find b_i2 at=100k
let m1 = (pm_r1_f lt pm_i1_f)*pm_r1_f + (pm_r1_f ge pm_i1_f)*pm_i1_f
let m2 = (pm_r2_f lt pm_i2_f)*pm_r2_f + (pm_r2_f ge pm_i2_f)*pm_i2_f
let pm_fast = (m1 lt m2)*m1 + (m1 ge m2)*m2
let fu_r1_fast_mhz = fu_r1_f/1e6
let fu_i1_fast_mhz = fu_i1_f/1e6
let fu_r2_fast_mhz = fu_r2_f/1e6
let fu_i2_fast_mhz = fu_i2_f/1e6

echo pm_fast_deg = $&pm_fast
echo pm_reset1_fast_deg = $&pm_r1_f
echo pm_integrate1_fast_deg = $&pm_i1_f
echo pm_reset2_fast_deg = $&pm_r2_f
echo pm_integrate2_fast_deg = $&pm_i2_f
echo fu_reset1_fast_mhz = $&fu_r1_fast_mhz
echo fu_integrate1_fast_mhz = $&fu_i1_fast_mhz
echo fu_reset2_fast_mhz = $&fu_r2_fast_mhz
echo fu_integrate2_fast_mhz = $&fu_i2_fast_mhz
echo gain_ota1_db = $&dc_r1_f
echo gain_ota2_db = $&dc_r2_f
echo beta_integrate1 = $&beta_i1
echo beta_integrate2 = $&beta_i2

* slow mode
alter vslow dc = $vsupply
op
ac dec 40 1k 1g
let t_r1 = -v(nr1)/v(nr1p)
let t_i1 = -v(ni1)/v(ni1p)
let t_r2 = -v(nr2)/v(nr2p)
let t_i2 = -v(ni2)/v(ni2p)
let g_r1 = db(t_r1)
let g_i1 = db(t_i1)
let g_r2 = db(t_r2)
let g_i2 = db(t_i2)
let p_r1 = 180 + 180/pi*cph(t_r1)
let p_i1 = 180 + 180/pi*cph(t_i1)
let p_r2 = 180 + 180/pi*cph(t_r2)
let p_i2 = 180 + 180/pi*cph(t_i2)
meas ac fu_r1_s when g_r1=0 fall=1
meas ac fu_i1_s when g_i1=0 fall=1
meas ac fu_r2_s when g_r2=0 fall=1
meas ac fu_i2_s when g_i2=0 fall=1
meas ac pm_r1_s find p_r1 when g_r1=0 fall=1
meas ac pm_i1_s find p_i1 when g_i1=0 fall=1
meas ac pm_r2_s find p_r2 when g_r2=0 fall=1
meas ac pm_i2_s find p_i2 when g_i2=0 fall=1
let m1 = (pm_r1_s lt pm_i1_s)*pm_r1_s + (pm_r1_s ge pm_i1_s)*pm_i1_s
let m2 = (pm_r2_s lt pm_i2_s)*pm_r2_s + (pm_r2_s ge pm_i2_s)*pm_i2_s
let pm_slow = (m1 lt m2)*m1 + (m1 ge m2)*m2
let fu_r1_slow_mhz = fu_r1_s/1e6
let fu_i1_slow_mhz = fu_i1_s/1e6
let fu_r2_slow_mhz = fu_r2_s/1e6
let fu_i2_slow_mhz = fu_i2_s/1e6

echo pm_slow_deg = $&pm_slow
echo pm_reset1_slow_deg = $&pm_r1_s
echo pm_integrate1_slow_deg = $&pm_i1_s
echo pm_reset2_slow_deg = $&pm_r2_s
echo pm_integrate2_slow_deg = $&pm_i2_s
echo fu_reset1_slow_mhz = $&fu_r1_slow_mhz
echo fu_integrate1_slow_mhz = $&fu_i1_slow_mhz
echo fu_reset2_slow_mhz = $&fu_r2_slow_mhz
echo fu_integrate2_slow_mhz = $&fu_i2_slow_mhz
.endc
.end
