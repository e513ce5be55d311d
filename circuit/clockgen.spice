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

.subckt cg_nor3 a b c y vdd vss wn=0.15u wp=0.9u
xpa m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c m2 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_nor3

* y = not (a and b or c)
.subckt cg_aoi21 a b c y vdd vss wn=0.3u wp=0.6u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a n vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb n b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cg_aoi21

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
.subckt cg_delay a y vdd vss
* weak long-channel inverter, both edges about 4 ns at ff_hot
xp1 s a vdd vdd sg13_lv_pmos w=0.15u l=1.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1 s a vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gate loads on the slow node, one to each rail so both edges see the same charge
xcn vss s vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp vdd s vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* restoring stage, half-micron channel keeps its crowbar current small
xp2 y s vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 y s vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cg_delay

* short delay for the first tap of clk, about 2 ns
.subckt cg_delay_short a y vdd vss
* weak inverter without gate load
xp1 s a vdd vdd sg13_lv_pmos w=0.15u l=1.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1 s a vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* restoring stage
xp2 y s vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 y s vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cg_delay_short

* d flip-flop on the rising edge of ck, rst forces q = 0
.subckt cg_dffr d ck rst rstb q vdd vss
xi1 ck ckb vdd vss cg_inv
xi2 ckb ckp vdd vss cg_inv

* master, transparent while ck is low
xt1n d ckb a vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt1p d ckp a vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg1 a rstb ab vdd vss cg_nand2 wn=0.3u wp=0.15u
xi3 ab am vdd vss cg_inv
xt2n am ckp a vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt2p am ckb a vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, transparent while ck is high
xt3n ab ckp s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt3p ab ckb s vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg2 s rst q vdd vss cg_nor2 wn=0.15u wp=0.3u
xi4 q qm vdd vss cg_inv
xt4n qm ckb s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt4p qm ckp s vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cg_dffr

.subckt clockgen vdd vss clk ready ib_clk z1 u1 u1b smp r1 r1b ref z2 u2 u2b r2 r2b qss qsv qdz qdr cmp lat clear sclk

* clock input
xin1 clk ckb vdd vss cg_inv wn=0.3u wp=0.6u
xin2 ckb ck vdd vss cg_inv wn=0.3u wp=0.6u

* clk taps, one gap apart
xc0 ck c0 vdd vss cg_delay_short
xc1 c0 c1 vdd vss cg_delay
xc2 c1 c2 vdd vss cg_delay
xc3 c2 c3 vdd vss cg_delay
xc4 c3 c4 vdd vss cg_delay
xnc1 c1 nc1 vdd vss cg_inv
xnc3 c3 nc3 vdd vss cg_inv
xnc4 c4 nc4 vdd vss cg_inv

* t_d ramp
* diode of the ib_clk sink, long channel for a quiet mirror
xmd ib_clk ib_clk vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror 1:1, so the ramp slope follows slow mode
xmm mirror ib_clk vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* feeds the ramp only while clk is high, so no current flows during p2
xms ramp ckb mirror vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset holds off until c4 falls, so that the p1 phases close before D does
xmr ramp ramp_reset vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrr ck c4 ramp_reset vdd vss cg_nor2
* 320 fF reaches the detector threshold after about 150 ns at 1 uA
xcr ramp vss cap_cmim w=14.6u l=14.6u
* long-channel detector keeps the crowbar current of the slow ramp near 1 uA
xdp sense ramp vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn sense ramp vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* regenerative pull-up ends the crossing quickly, weak enough for the reset to win
xmf ramp sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xds sense ramp_done vdd vss cg_inv
xdg ramp_done c4 nd0 vdd vss cg_nand2
xdi nd0 d0 vdd vss cg_inv

* p1 taps, one gap apart
xd1 d0 d1 vdd vss cg_delay
xd2 d1 d2 vdd vss cg_delay
xd3 d2 d3 vdd vss cg_delay
xd4 d3 d4 vdd vss cg_delay
xd5 d4 d5 vdd vss cg_delay
xd6 d5 d6 vdd vss cg_delay
xnd1 d1 nd1 vdd vss cg_inv
xnd3 d3 nd3 vdd vss cg_inv
xnd5 d5 nd5 vdd vss cg_inv

* clear, released at the second rising edge of clk after ready
xrd1 ready readyb vdd vss cg_inv
xrd2 readyb ready_in vdd vss cg_inv
xf1 ready_in ck readyb ready_in q1 vdd vss cg_dffr
xf2 q1 ck readyb ready_in q2 vdd vss cg_dffr
xcl1 q2 clear_int vdd vss cg_inv
* output driver for the comparator bit register
xcl2 clear_int clearb vdd vss cg_inv wn=0.3u wp=0.6u
xcl3 clearb clear vdd vss cg_inv wn=0.6u wp=1.2u
* the phases leave their clear state once the c4 edge of that cycle has passed
xcd1 clear_int cd1 vdd vss cg_delay
xcd2 cd1 cd2 vdd vss cg_delay
xcd3 cd2 cd3 vdd vss cg_delay
xcd4 cd3 cd4 vdd vss cg_delay
xcd5 cd4 clr vdd vss cg_delay
xncl clr nclr vdd vss cg_inv

* comparator clocks, strong drivers for the latch and precharge gates
xcm cmpb cmp vdd vss cg_inv wn=1u wp=2u
xcmb ckb cmpb vdd vss cg_inv wn=0.3u wp=0.6u
xsc ck sclk vdd vss cg_inv wn=0.6u wp=1.2u

* p3 phases
xglat c1 nd0 latb vdd vss cg_nand2
* lat drives the bit register clock of the comparator
xolat latb lat vdd vss cg_inv wn=0.6u wp=1.2u
xgqdz c2 nd0 clr qdzb vdd vss cg_aoi21
* switch drivers below carry a gate of up to 20 fF each
xoqdz qdzb qdz vdd vss cg_inv wn=0.5u wp=1u
xgz2 c3 nd0 clr z2b vdd vss cg_aoi21
xoz2 z2b z2 vdd vss cg_inv wn=0.5u wp=1u
xgu2 c4 nd1 clr u2n vdd vss cg_aoi21
xou2 u2n u2 vdd vss cg_inv wn=0.5u wp=1u
xgu2b nc4 d2 nclr u2bn vdd vss cg_oai21
xou2b u2bn u2b vdd vss cg_inv wn=0.5u wp=1u
xgr2b c2 nd3 nclr r2bn vdd vss cg_nand3
* r2b drives the P2 lift-plate driver logic
xor2b r2bn r2b vdd vss cg_inv wn=0.5u wp=1u

* p1 and p2 phases
xgr2 nc1 d3 clr r2n vdd vss cg_nor3
xor2 r2n r2 vdd vss cg_inv wn=0.5u wp=1u
xgqdr nc1 d4 nclr qdrn vdd vss cg_oai21
* qdr drives the dac2 gating gates
xoqdr qdrn qdr vdd vss cg_inv wn=0.5u wp=1u

* p1 phases
xgqss d4 c0 nclr qssn vdd vss cg_nand3
xoqss qssn qss vdd vss cg_inv wn=0.5u wp=1u
xgz1 d5 c0 clr z1b vdd vss cg_aoi21
xoz1 z1b z1 vdd vss cg_inv wn=0.5u wp=1u
xgu1 d5 c1 clr u1n vdd vss cg_aoi21
xou1 u1n u1 vdd vss cg_inv wn=0.5u wp=1u
xgu1b nd5 nc1 nclr u1bn vdd vss cg_oai21
xou1b u1bn u1b vdd vss cg_inv wn=0.5u wp=1u
xgsmp d6 c2 nclr smpn vdd vss cg_nand3
* smp drives the bootstrap logic of the sampler
xosmp smpn smp vdd vss cg_inv wn=0.6u wp=1.2u
xgr1b d2 c3 nclr r1bn vdd vss cg_nand3
* r1b drives the P1 lift-plate driver logic
xor1b r1bn r1b vdd vss cg_inv wn=0.5u wp=1u

* p2 and p3 phases
xgqsv nd3 nc1 clr qsvn vdd vss cg_nor3
xoqsv qsvn qsv vdd vss cg_inv wn=0.5u wp=1u
xgr1 nd1 nc3 clr r1n vdd vss cg_nor3
xor1 r1n r1 vdd vss cg_inv wn=0.5u wp=1u

* p2 phase
xgref c0 c4 clr refn vdd vss cg_nor3
xiref refn refp vdd vss cg_inv
* ref drives the reference-switch logic of the sampler
xoref refp ref vdd vss cg_inv wn=0.6u wp=1.2u
.ends clockgen
