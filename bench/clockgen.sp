clockgen bench: phase order, gaps, t_d, clear count and supply current
.param tclk=976.5625n ibclk=1u

* supply ramped from zero so the flip-flops start from a defined state
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 0.8u 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vready ready_src 0 pwl(0 0 1.5u 0 1.51u {vdd})
rready ready_src ready 1k
* bias sink switched on with the supply
iclk ib_clk 0 pwl(0 0 0.5u 0 0.6u {ibclk})

xdut vdd vss clk ready ib_clk z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk clockgen

* gate loads
cl_z1 z1 0 20f
cl_u1 u1 0 20f
cl_u1b u1b 0 20f
cl_smp smp 0 20f
cl_r1 r1 0 20f
cl_r1b r1b 0 20f
cl_ref ref 0 20f
cl_z2 z2 0 20f
cl_u2 u2 0 20f
cl_u2b u2b 0 20f
cl_r2 r2 0 20f
cl_r2b r2b 0 20f
cl_qss qss 0 20f
cl_qsv qsv 0 20f
cl_qdz qdz 0 20f
cl_qdr qdr 0 20f
cl_cmp cmp 0 30f
cl_lat lat 0 30f
cl_clear clear 0 20f
cl_sclk sclk 0 20f

.control
set num_threads=1
set numdgt=8
save clk ready vdd vdd#branch z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk
* fast mode
tran 0.2n 5.8u
meas tran vsup find v(vdd) at=0.7u
let vh = vsup/2
let period = 976.5625n
let ta = 0.8u + 3*period
meas tran t_clk_r when v(clk)=$&vh rise=1 from=$&ta
meas tran t_lat_f when v(lat)=$&vh fall=1 from=$&ta
meas tran t_lat_r when v(lat)=$&vh rise=1 from=$&ta
meas tran t_qdr_f when v(qdr)=$&vh fall=1 from=$&ta
meas tran t_qdr_r when v(qdr)=$&vh rise=1 from=$&ta
meas tran t_qdz_f when v(qdz)=$&vh fall=1 from=$&ta
meas tran t_qdz_r when v(qdz)=$&vh rise=1 from=$&ta
meas tran t_qss_f when v(qss)=$&vh fall=1 from=$&ta
meas tran t_qss_r when v(qss)=$&vh rise=1 from=$&ta
meas tran t_qsv_f when v(qsv)=$&vh fall=1 from=$&ta
meas tran t_qsv_r when v(qsv)=$&vh rise=1 from=$&ta
meas tran t_r1_f when v(r1)=$&vh fall=1 from=$&ta
meas tran t_r1_r when v(r1)=$&vh rise=1 from=$&ta
meas tran t_r1b_f when v(r1b)=$&vh fall=1 from=$&ta
meas tran t_r1b_r when v(r1b)=$&vh rise=1 from=$&ta
meas tran t_r2_f when v(r2)=$&vh fall=1 from=$&ta
meas tran t_r2_r when v(r2)=$&vh rise=1 from=$&ta
meas tran t_r2b_r when v(r2b)=$&vh rise=1 from=$&ta
meas tran t_ref_f when v(ref)=$&vh fall=1 from=$&ta
meas tran t_ref_r when v(ref)=$&vh rise=1 from=$&ta
meas tran t_smp_f when v(smp)=$&vh fall=1 from=$&ta
meas tran t_smp_r when v(smp)=$&vh rise=1 from=$&ta
meas tran t_u1_f when v(u1)=$&vh fall=1 from=$&ta
meas tran t_u1_r when v(u1)=$&vh rise=1 from=$&ta
meas tran t_u2_f when v(u2)=$&vh fall=1 from=$&ta
meas tran t_u2_r when v(u2)=$&vh rise=1 from=$&ta
meas tran t_u2b_f when v(u2b)=$&vh fall=1 from=$&ta
meas tran t_z1_f when v(z1)=$&vh fall=1 from=$&ta
meas tran t_z1_r when v(z1)=$&vh rise=1 from=$&ta
meas tran t_z2_f when v(z2)=$&vh fall=1 from=$&ta
meas tran t_z2_r when v(z2)=$&vh rise=1 from=$&ta
let td_fast_ns = (t_lat_f - t_clk_r)*1e9
let ref_delay_ns = (t_ref_f - t_clk_r)*1e9
let gap_min_ns = 1e3
let order_errors = 0
let g = (t_lat_r - t_ref_f)*1e9
echo gap ref f to lat r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: ref f then lat r gap $&g ns
end
let g = (t_r2_f - t_clk_r)*1e9
echo gap clk r to r2 f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: clk r then r2 f gap $&g ns
end
let g = (t_qdr_f - t_clk_r)*1e9
echo gap clk r to qdr f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: clk r then qdr f gap $&g ns
end
let g = (t_r2b_r - t_r2_f)*1e9
echo gap r2 f to r2b r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r2 f then r2b r gap $&g ns
end
let g = (t_r2b_r - t_qdr_f)*1e9
echo gap qdr f to r2b r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qdr f then r2b r gap $&g ns
end
let g = (t_qdz_r - t_r2_f)*1e9
echo gap r2 f to qdz r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r2 f then qdz r gap $&g ns
end
let g = (t_qdz_r - t_qdr_f)*1e9
echo gap qdr f to qdz r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qdr f then qdz r gap $&g ns
end
let g = (t_z2_r - t_r2b_r)*1e9
echo gap r2b r to z2 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r2b r then z2 r gap $&g ns
end
let g = (t_z2_r - t_qdz_r)*1e9
echo gap qdz r to z2 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qdz r then z2 r gap $&g ns
end
let g = (t_u2_r - t_z2_r)*1e9
echo gap z2 r to u2 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: z2 r then u2 r gap $&g ns
end
let g = (t_u2b_f - t_z2_r)*1e9
echo gap z2 r to u2b f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: z2 r then u2b f gap $&g ns
end
let g = (t_r1b_r - t_lat_f)*1e9
echo gap lat f to r1b r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: lat f then r1b r gap $&g ns
end
let g = (t_u2_f - t_z2_f)*1e9
echo gap z2 f to u2 f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: z2 f then u2 f gap $&g ns
end
let g = (t_r2_r - t_u2_f)*1e9
echo gap u2 f to r2 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: u2 f then r2 r gap $&g ns
end
let g = (t_qdr_r - t_qdz_f)*1e9
echo gap qdz f to qdr r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qdz f then qdr r gap $&g ns
end
let g = (t_r1b_r - t_r1_f)*1e9
echo gap r1 f to r1b r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r1 f then r1b r gap $&g ns
end
let g = (t_r2_r - t_r1b_r)*1e9
echo gap r1b r to r2 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r1b r then r2 r gap $&g ns
end
let g = (t_qsv_f - t_r1b_r)*1e9
echo gap r1b r to qsv f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r1b r then qsv f gap $&g ns
end
let g = (t_qss_r - t_r2_r)*1e9
echo gap r2 r to qss r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r2 r then qss r gap $&g ns
end
let g = (t_qdr_r - t_r2_r)*1e9
echo gap r2 r to qdr r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r2 r then qdr r gap $&g ns
end
let g = (t_qss_r - t_qsv_f)*1e9
echo gap qsv f to qss r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qsv f then qss r gap $&g ns
end
let g = (t_qdr_r - t_qsv_f)*1e9
echo gap qsv f to qdr r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qsv f then qdr r gap $&g ns
end
let g = (t_z1_r - t_qss_r)*1e9
echo gap qss r to z1 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qss r then z1 r gap $&g ns
end
let g = (t_u1_r - t_qss_r)*1e9
echo gap qss r to u1 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qss r then u1 r gap $&g ns
end
let g = (t_z1_r - t_qdr_r)*1e9
echo gap qdr r to z1 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qdr r then z1 r gap $&g ns
end
let g = (t_u1_r - t_qdr_r)*1e9
echo gap qdr r to u1 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qdr r then u1 r gap $&g ns
end
let g = (t_smp_r - t_z1_r)*1e9
echo gap z1 r to smp r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: z1 r then smp r gap $&g ns
end
let g = (t_smp_r - t_u1_r)*1e9
echo gap u1 r to smp r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: u1 r then smp r gap $&g ns
end
let g = (t_qsv_r - t_qss_f)*1e9
echo gap qss f to qsv r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: qss f then qsv r gap $&g ns
end
let g = (t_u1_f - t_z1_f)*1e9
echo gap z1 f to u1 f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: z1 f then u1 f gap $&g ns
end
let g = (t_smp_f - t_u1_f)*1e9
echo gap u1 f to smp f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: u1 f then smp f gap $&g ns
end
let g = (t_r1_r - t_smp_f)*1e9
echo gap smp f to r1 r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: smp f then r1 r gap $&g ns
end
let g = (t_r1b_f - t_smp_f)*1e9
echo gap smp f to r1b f: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: smp f then r1b f gap $&g ns
end
let g = (t_ref_r - t_r1_r)*1e9
echo gap r1 r to ref r: $&g ns
if g < gap_min_ns
  let gap_min_ns = g
end
if g <= 0
  let order_errors = order_errors + 1
  echo order error: r1 r then ref r gap $&g ns
end

* clear state sampled in p2, p3 and p1 before clear falls
let clear_errors = 0
meas tran s_z1 find v(z1) at=1.4u
if s_z1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u1 find v(u1) at=1.4u
if s_u1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_r1 find v(r1) at=1.4u
if s_r1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_z2 find v(z2) at=1.4u
if s_z2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u2 find v(u2) at=1.4u
if s_u2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_r2 find v(r2) at=1.4u
if s_r2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_qsv find v(qsv) at=1.4u
if s_qsv < vh
  let clear_errors = clear_errors + 1
end
meas tran s_qdz find v(qdz) at=1.4u
if s_qdz < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u1b find v(u1b) at=1.4u
if s_u1b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_r1b find v(r1b) at=1.4u
if s_r1b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_r2b find v(r2b) at=1.4u
if s_r2b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_u2b find v(u2b) at=1.4u
if s_u2b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_smp find v(smp) at=1.4u
if s_smp > vh
  let clear_errors = clear_errors + 1
end
meas tran s_ref find v(ref) at=1.4u
if s_ref > vh
  let clear_errors = clear_errors + 1
end
meas tran s_qss find v(qss) at=1.4u
if s_qss > vh
  let clear_errors = clear_errors + 1
end
meas tran s_qdr find v(qdr) at=1.4u
if s_qdr > vh
  let clear_errors = clear_errors + 1
end
meas tran s_z1 find v(z1) at=1.8u
if s_z1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u1 find v(u1) at=1.8u
if s_u1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_r1 find v(r1) at=1.8u
if s_r1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_z2 find v(z2) at=1.8u
if s_z2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u2 find v(u2) at=1.8u
if s_u2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_r2 find v(r2) at=1.8u
if s_r2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_qsv find v(qsv) at=1.8u
if s_qsv < vh
  let clear_errors = clear_errors + 1
end
meas tran s_qdz find v(qdz) at=1.8u
if s_qdz < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u1b find v(u1b) at=1.8u
if s_u1b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_r1b find v(r1b) at=1.8u
if s_r1b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_r2b find v(r2b) at=1.8u
if s_r2b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_u2b find v(u2b) at=1.8u
if s_u2b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_smp find v(smp) at=1.8u
if s_smp > vh
  let clear_errors = clear_errors + 1
end
meas tran s_ref find v(ref) at=1.8u
if s_ref > vh
  let clear_errors = clear_errors + 1
end
meas tran s_qss find v(qss) at=1.8u
if s_qss > vh
  let clear_errors = clear_errors + 1
end
meas tran s_qdr find v(qdr) at=1.8u
if s_qdr > vh
  let clear_errors = clear_errors + 1
end
meas tran s_z1 find v(z1) at=2.08u
if s_z1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u1 find v(u1) at=2.08u
if s_u1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_r1 find v(r1) at=2.08u
if s_r1 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_z2 find v(z2) at=2.08u
if s_z2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u2 find v(u2) at=2.08u
if s_u2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_r2 find v(r2) at=2.08u
if s_r2 < vh
  let clear_errors = clear_errors + 1
end
meas tran s_qsv find v(qsv) at=2.08u
if s_qsv < vh
  let clear_errors = clear_errors + 1
end
meas tran s_qdz find v(qdz) at=2.08u
if s_qdz < vh
  let clear_errors = clear_errors + 1
end
meas tran s_u1b find v(u1b) at=2.08u
if s_u1b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_r1b find v(r1b) at=2.08u
if s_r1b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_r2b find v(r2b) at=2.08u
if s_r2b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_u2b find v(u2b) at=2.08u
if s_u2b > vh
  let clear_errors = clear_errors + 1
end
meas tran s_smp find v(smp) at=2.08u
if s_smp > vh
  let clear_errors = clear_errors + 1
end
meas tran s_ref find v(ref) at=2.08u
if s_ref > vh
  let clear_errors = clear_errors + 1
end
meas tran s_qss find v(qss) at=2.08u
if s_qss > vh
  let clear_errors = clear_errors + 1
end
meas tran s_qdr find v(qdr) at=2.08u
if s_qdr > vh
  let clear_errors = clear_errors + 1
end

* clear count
meas tran t_ready when v(ready)=$&vh rise=1
meas tran t_clear when v(clear)=$&vh fall=1
let clear_cycles = floor((t_clear - 0.8u - 0.5n)/period) - floor((t_ready - 0.8u - 0.5n)/period)

* mean supply current over two cycles
let t1 = ta + 2*period
meas tran q_cycle integ vdd#branch from=$&ta to=$&t1
let i_mean_ua = -q_cycle/(2*period)*1e6

set td_fast_ns = "$&td_fast_ns"
set ref_delay_ns = "$&ref_delay_ns"
set gap_min_ns = "$&gap_min_ns"
set clear_cycles = "$&clear_cycles"
set clear_errors = "$&clear_errors"
set order_errors = "$&order_errors"
set i_mean_ua = "$&i_mean_ua"

* slow mode, a quarter of the sink and a quarter of the clock
alterparam tclk=3.90625u
alterparam ibclk=0.25u
reset
tran 0.5n 5.5u
meas tran vsup find v(vdd) at=0.7u
let vh = vsup/2
let period = 3.90625u
let tb = 0.8u + period
meas tran t_clk_slow when v(clk)=$&vh rise=1 from=$&tb
meas tran t_lat_slow when v(lat)=$&vh fall=1 from=$&tb
let td_slow_ns = (t_lat_slow - t_clk_slow)*1e9

echo td_fast_ns = $td_fast_ns
echo td_slow_ns = $&td_slow_ns
echo ref_delay_ns = $ref_delay_ns
echo gap_min_ns = $gap_min_ns
echo clear_cycles = $clear_cycles
echo clear_errors = $clear_errors
echo order_errors = $order_errors
echo i_mean_ua = $i_mean_ua
.endc
.end
