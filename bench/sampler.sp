Bastrel input sampler at its phase edges
.param fs=1.024meg
.param tclk={1/fs}
.param tclock=3u
.param tstop={tclock+16u}

vdd vdd 0 pwl(0 0 1u {vdd})
vrp refp 0 1.0
rrp refp vrefp 20
vrn refn 0 0.2
rrn refn vrefn 20
vck ck 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk})
rck ck clk 50

* bias and clock generator as in the modulator
xbias vdd 0 0 ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready bias
xclk vdd 0 clk ready ib_clk z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk clockgen

* sinks of the blocks left out, each into a diode of its own
xd1 ib_ota1 ib_ota1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 ib_drv1 ib_drv1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4 ib_drv2 ib_drv2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate loads of the phases that the sampler does not take
cl_z1 z1 0 20f
cl_u1 u1 0 30f
cl_u1b u1b 0 20f
cl_r1 r1 0 20f
cl_r1b r1b 0 20f
cl_z2 z2 0 20f
cl_u2 u2 0 30f
cl_u2b u2b 0 20f
cl_r2 r2 0 20f
cl_r2b r2b 0 20f
cl_qss qss 0 10f
cl_qsv qsv 0 10f
cl_qdz qdz 0 10f
cl_qdr qdr 0 20f
cl_cmp cmp 0 30f
cl_lat lat 0 30f
cl_clear clear 0 20f
cl_sclk sclk 0 20f

* two samplers at the ends of the input range, each against its far reference
.subckt channel vdd vrefp vrefn smp ref vcm level=0.6 bitlevel=0
vsig sig 0 {level}
rsrc sig vin 10k
vbit bitd 0 {bitlevel*vdd}
rbit bitd bit 1k
vbitb bitbd 0 {(1-bitlevel)*vdd}
rbitb bitbd bitb 1k
xs vdd 0 vin vrefp vrefn top bit bitb smp ref sampler
* c_s1 onto the summing node, held near its level by the integrator
xcs1 s top cap_cmim w=18.2u l=18.2u
xcs2 s top cap_cmim w=18.2u l=18.2u
xcs3 s top cap_cmim w=18.2u l=18.2u
xcs4 s top cap_cmim w=18.2u l=18.2u
rs s vcm 1k
cw_top top 0 22f
* bottom plate of the boost capacitor
cw_bb xs.bb 0 1f
.ends channel
xhi vdd vrefp vrefn smp ref vcm channel level=1.0 bitlevel=0
xlo vdd vrefp vrefn smp ref vcm channel level=0.2 bitlevel=1

.csparam tstop={tstop}
.csparam supply={vdd}

.control
set num_threads=1
set inner = ( g bt bb pg pgm gd gl dis dism disb smpl smplb smpb bz bzm boost bsp boostb gp na np gn gnb nn nl pn )
set nodes = ( smp xhi.top xlo.top )
foreach node $inner
  set nodes = ( $nodes xhi.xs.$node xlo.xs.$node )
end
save clear ref xhi.vin xlo.vin $nodes
tran 0.1n $&tstop 0 1n
rusage trantime traniter tranpoints accept rejected

* window from one cycle after the clear
meas tran t_run when v(clear)=supply/2 fall=1
let t_from = t_run + 1e-6
let lowest = supply
set lowest_node = none
foreach node $nodes
  meas tran low min v($node) from=$&t_from to=$&tstop
  if low < lowest
    let lowest = low
    set lowest_node = $node
  end
end
let vmin_mv = 1000*lowest
echo lowest node: $lowest_node
echo vmin_mv = $&vmin_mv
meas tran vin_hi_min min v(xhi.vin) from=$&t_from to=$&tstop
meas tran vin_lo_min min v(xlo.vin) from=$&t_from to=$&tstop
let vin_min_mv = 1000*min(vin_hi_min, vin_lo_min)
echo vin_min_mv = $&vin_min_mv

* gate drive of the input switch late in the sample
meas tran t_on when v(smp)=supply/2 rise=1 from=$&t_from
meas tran t_off when v(smp)=supply/2 fall=1 from=$&t_on
let t_drive = t_off - 20e-9
meas tran g_hi find v(xhi.xs.g) at=$&t_drive
meas tran vin_hi find v(xhi.vin) at=$&t_drive
meas tran g_lo find v(xlo.xs.g) at=$&t_drive
meas tran vin_lo find v(xlo.vin) at=$&t_drive
let drive_mv = 1000*min(g_hi - vin_hi, g_lo - vin_lo)
echo drive_mv = $&drive_mv
.endc
.end
