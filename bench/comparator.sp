comparator bench: offset, resolution time, kickback and bit register
.param v1=-10m v2=5m v3=-5m v4=5m tclear=1.2u
.param tclk=976.5625n t1=500n

* supply ramped from zero so the latches start from a defined state
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* phases from the bench, 1 ns edges through the source impedance of a driver
vclk clk_src 0 pulse(0 {vdd} {t1} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vlat lat_src 0 pulse(0 {vdd} {t1+10n} 1n 1n 140n {tclk})
rlat lat_src lat 100
vclear clear_src 0 pwl(0 0 100n {vdd} {tclear} {vdd} {tclear+1n} 0)
rclear clear_src clear 100

* inputs: inp from the second integrator, inn from vth with its decoupling
* overdrive steps in the middle of each low phase of clk
vinp inp_src 0 pwl(0 {0.3+v1} {t1+0.75*tclk} {0.3+v1} {t1+0.75*tclk+1n} {0.3+v2} {t1+1.75*tclk} {0.3+v2}
+ {t1+1.75*tclk+1n} {0.3+v3} {t1+2.75*tclk} {0.3+v3} {t1+2.75*tclk+1n} {0.3+v4})
rinp inp_src inp 1k
cinp inp 0 0.5p
vinn inn_src 0 0.3
rinn inn_src inn 10k
cinn inn 0 1p

xdut vdd vss inp inn clk lat clear bit bitb comparator
cbit bit 0 30f
cbitb bitb 0 30f

.control
set num_threads=1
set numdgt=12
save clk inp inn bit bitb xdut.q vdd vdd#branch

* bisection of the threshold in uV, cycle 1 at -10 mV leaves q low
set lo_uv = -20000
set hi_uv = 20000
repeat 20
  let mid = ($lo_uv + $hi_uv)/2
  set mid_uv = "$&mid"
  let vmid = mid*1e-6
  alterparam v2 = $&vmid
  reset
  tran 0.1n 1.63u
  meas tran vsup find v(vdd) at=400n
  meas tran qd find v(xdut.q) at=1.58u
  if qd > vsup/2
    set hi_uv = "$mid_uv"
  else
    set lo_uv = "$mid_uv"
  end
end
let offset_uv = ($lo_uv + $hi_uv)/2
set offset_uv = "$&offset_uv"

* resolution at 1 uV of overdrive past the threshold
let vtest = ($hi_uv + 1)*1e-6
alterparam v2 = $&vtest
reset
tran 0.1n 1.63u
meas tran vsup find v(vdd) at=400n
let vh = vsup/2
meas tran t_ck when v(clk)=$&vh rise=2
meas tran t_q when v(xdut.q)=$&vh rise=1 from=1.47u
let t_resolve_ns = (t_q - t_ck)*1e9
set t_resolve_ns = "$&t_resolve_ns"

* bit register against a few mV of each sign, clear held over cycle 1
alterparam v1 = 5m
alterparam v2 = 5m
alterparam v3 = -5m
alterparam v4 = 5m
reset
tran 0.1n 4.4u
meas tran vsup find v(vdd) at=400n
let vh = vsup/2
let period = 976.5625n
let bit_ok = 1
let k = 0
while k < 4
  let tk = 500n + (k + 0.8)*period
  meas tran bk find v(bit) at=$&tk
  meas tran bbk find v(bitb) at=$&tk
  let want = 0
  if k = 1
    let want = 1
  end
  if k = 3
    let want = 1
  end
  let got = 0
  if bk > vh
    let got = 1
  end
  let gotb = 0
  if bbk > vh
    let gotb = 1
  end
  if got <> want
    let bit_ok = 0
  end
  if gotb = want
    let bit_ok = 0
  end
  let k = k + 1
end

* kickback on inn over cycles 2 to 4
let tk0 = 500n + period - 2n
let tk1 = 500n + 3.9*period
meas tran inn_base find v(inn) at=$&tk0
meas tran inn_max max v(inn) from=$&tk0 to=$&tk1
meas tran inn_min min v(inn) from=$&tk0 to=$&tk1
let kick_mv = 1e3*(inn_max - inn_base)
if 1e3*(inn_base - inn_min) > kick_mv
  let kick_mv = 1e3*(inn_base - inn_min)
end

* mean supply current over cycles 2 and 3
let ti0 = 500n + period
let ti1 = 500n + 3*period
meas tran q_sup integ vdd#branch from=$&ti0 to=$&ti1
let i_mean_ua = -q_sup/(2*period)*1e6

let offset_mv = $offset_uv*1e-3
echo offset_mv = $&offset_mv
echo t_resolve_ns = $t_resolve_ns
echo kick_mv = $&kick_mv
echo bit_ok = $&bit_ok
echo i_mean_ua = $&i_mean_ua
.endc
.end
