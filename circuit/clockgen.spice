* gates
.subckt cg_inv a y vdd vss wn=0.15u wp=0.3u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_inv

.subckt cg_nand2 a b y vdd vss wn=0.3u wp=0.3u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_nand2

.subckt cg_nand3 a b c y vdd vss wn=0.45u wp=0.3u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_nand3

.subckt cg_nor2 a b y vdd vss wn=0.15u wp=0.6u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_nor2

* y = not ((a or b) and c)
.subckt cg_oai21 a b c y vdd vss wn=0.3u wp=0.6u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna n a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb n b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc y c n vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_oai21

* gap delay, non-inverting
.subckt cg_gap a y vdd vss c=11.5u
* two equal stages share the gap, and the wider pmos evens the rise and fall edges
xi1 a s vdd vss cg_inv wp=0.45u l=0.26u
* 198 fF on each stage gives about 4.7 ns a gap at ff_hot, 12.5 ns at ss_cold
xc1 s vss cap_cmim w={c} l={c}
xi2 s y vdd vss cg_inv wp=0.45u l=0.26u
xc2 y vss cap_cmim w={c} l={c}
.ends cg_gap

* set-only latch, held clear while rb or rc is low
.subckt cg_setl d en rb rc q qb vdd vss
* reset pull-ups, strong enough to clear a latch that powered up set
xpr qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprc qb rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pull-up weaker than the set stack, so that the stack overrides it
xpa qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xib qb q vdd vss cg_inv
xse qb en m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd m d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cg_setl

.subckt clockgen vdd vss clk ready ib_clk z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk

* clock input and comparator clocks
xin clk ckb vdd vss cg_inv wn=0.3u wp=0.6u
xcm ckb cmp vdd vss cg_inv wn=1u wp=2u
xsc clk sclk vdd vss cg_inv wn=0.6u wp=1.2u

* clear, released at the second rising edge of clk after ready
* each latch is also held reset until the one before it has set, so that ready releases one latch
* alone; released together, the four weakly held latches were tipped into the set state as ready rose
xl1 ready ckb ready ready q1 qb1 vdd vss cg_setl
xl2 q1 cmp ready q1 q2 qb2 vdd vss cg_setl
xl3 q2 ckb ready q2 q3 qb3 vdd vss cg_setl
xl4 q3 cmp ready q3 nclr clear vdd vss cg_setl

* clk taps
* clear holds every tap high, so the phases sit in their p3 state
xc0 ckb nclr c0 vdd vss cg_nand2
* load sets the ref delay, about 1.9 ns at tt
xcc0 c0 vss cap_cmim w=7.5u l=7.5u
xg1 c0 c1 vdd vss cg_gap
xnc1 c1 nc1 vdd vss cg_inv
xg2 nc1 nc2 vdd vss cg_gap
xg3 nc2 nc3 vdd vss cg_gap
xpc3 nc3 c3 vdd vss cg_inv
xg4 c3 c4 vdd vss cg_gap
xnc4 c4 nc4 vdd vss cg_inv

* t_d ramp
* diode of the ib_clk sink, long channel for a quiet mirror
xmd ib_clk ib_clk vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmm mirror ib_clk vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* feeds the ramp only while clk is high, so the mirror never fights the reset
xms ramp ckb mirror vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ref rises once every p1 phase has closed
xmr ramp ref vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* while clear is high the ramp resets at every falling edge of clk, so t_d and lat keep running
xmk ramp clear mk vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc mk ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 254 fF brings 1 uA to the trip point about 140 ns after clk rises
xcr ramp vss cap_cmim w=13u l=13u

* detector
* an inverter trips near vdd/2, which offsets the faster bias current at high supply; an nmos
* threshold spread t_d fourfold over corners. The ramp passes the trip point slowly, so the long
* channel limits the crossover current, and nothing regenerates on the few-ff ramp node.
xdi ramp sense vdd vss cg_inv wn=0.3u wp=0.6u l=0.5u
xd0 sense d0 vdd vss cg_inv
* the phases see the detector only once clear is low
xd0f d0 nclr nd0 vdd vss cg_nand2
xpd0 nd0 d0f vdd vss cg_inv

* p1 taps
xh1 nd0 nd1 vdd vss cg_gap
xpd1 nd1 d1 vdd vss cg_inv
xh2 nd1 nd2 vdd vss cg_gap
xh3 nd2 nd3 vdd vss cg_gap
xh4 nd3 nd4 vdd vss cg_gap
xh5 nd4 nd5 vdd vss cg_gap

* hold delay of p2
* s_u1 must open at least 40 ns after s_z1, so that the reset loop stores on c_c1 the charge left on
* s1. An rppd and mim delay charges while clk is low and is emptied at once when clk rises.
xhd clk hin vdd vss cg_inv wn=0.3u wp=0.6u
xrh hin hold vss rppd w=0.5u l=122u
xch hold vss cap_cmim w=25.8u l=25.8u
xmh hold clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold detector
* skewed to trip some |vtp| below vdd rather than at vdd/2, so the trip falls as the rc slows and
* the hold spreads 47 to 60 ns over tt, ss_cold and ff_hot instead of 42 to 69. The rc and |vtp|
* follow separate corners, so at ss transistors with fast passives and at ff_cold_low it reads
* 41.6 ns; do not skew it further without rerunning the crossings.
xhp hs hold vdd vdd sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* weak and long, which also limits the crossover current while hold passes the trip point slowly
xhn hs hold vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhe hs e vdd vss cg_inv

* edges after the hold
* half gaps, about 2.7 ns at ff_hot and 6.5 ns at ss_cold: every ns between s_u1 and s_r1 delays the
* settling of p2, and the input and reference switches still stay two half gaps apart
xe1 e e1 vdd vss cg_gap c=8.1u
xe2 e1 e2 vdd vss cg_gap c=8.1u
xne2 e2 ne2 vdd vss cg_inv
xe3 e2 e3 vdd vss cg_gap c=8.1u
xne3 e3 ne3 vdd vss cg_inv

* p3 phases
xref c0 ne3 ref vdd vss cg_nor2 wn=0.3u wp=0.9u
xlat nc1 d0 lat vdd vss cg_nor2 wn=0.3u wp=0.9u
* s_z2 holds s2 before s_u2 closes, so that the jump of n2 to o2 does not carry s2 and the floating
* plate of c_d2 above vdd, and before the plate of c_d2 falls, so that s2 and n2 never dip below ground
xz2 nc2 d0f z2 vdd vss cg_nor2 wn=0.3u wp=0.9u
* the driver of p2 lifts it only while s_u2 is on
xu2 nc3 d1 u2 vdd vss cg_nor2 wn=0.3u wp=0.9u
xu2b u2 u2b vdd vss cg_inv wn=0.3u wp=0.6u
xqdz nc4 d0f qdz vdd vss cg_nor2 wn=0.3u wp=0.9u
xr2b r2 nc2 r2b vdd vss cg_nor2 wn=0.3u wp=0.9u

* p1 and p2 phases
xr2 c1 nd2 nclr r2 vdd vss cg_nand3
xqdr c1 nd2 qdr vdd vss cg_nand2

* p1 phases
* s_r1 opens first and integrator 2 listens; s_z1 then holds s1 before s_u1 closes, because n1 jumps
* to o1 as s_u1 closes and would carry s1 and the floating top plate of c_s1 above vdd; p1 rises
* only while s_u1 is on
xr1 d0f ne2 r1 vdd vss cg_nand2
xr1b r1 r1b vdd vss cg_inv wn=0.3u wp=0.6u
xqss nd2 ckb qss vdd vss cg_nor2 wn=0.3u wp=0.9u
xz1 nd3 ckb nclr z1 vdd vss cg_oai21
xu1 nd4 e nclr u1 vdd vss cg_oai21
xu1b u1 u1b vdd vss cg_inv wn=0.3u wp=0.6u
* the input switch is on during clear too, so that the top plate of c_s1 never floats for long
xsmp nd5 e1 nclr smp vdd vss cg_oai21

* p2 and p3 phases
* c_s2 takes its sample of o1 here, first in p1
xqsv d0f c1 qsv vdd vss cg_nand2
.ends clockgen
