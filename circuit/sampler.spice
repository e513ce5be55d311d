.subckt sampler vdd vss vin vrefp vrefn top bit bitb smp ref

* late copy of smp, about 1 ns behind it
xlt1n smplb smp vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlt1p smplb smp vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclt smplb vss cap_cmim w=4u l=4u
xlt2n smpl smplb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlt2p smpl smplb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* break before make on the bottom plate bb
* bz = nor(smp, smpl) releases bb as smp rises and grounds it only after the boost has stopped;
* boost = and(smp, smpl) joins bb to vin only after that, so that vin never sees vss through bb
xbzp1 bzm smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbzp2 bz smpl bzm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbzn1 bz smp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbzn2 bz smpl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsp1 boostb smp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsp2 boostb smpl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsn1 boostb smpl bsm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbsn2 bsm smp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbsin boost boostb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbsip boost boostb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate discharge follows the boost, so that g falls only once bb has left vin
xdsn dis boost vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdsp dis boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input switch
* w 3u gives some 0.2 kohm at vin 1.0 V and ss_cold, small against the 10 kohm source
xmain vin g top vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boost capacitor, 150 ff against some 15 ff on g for 0.9 vdd of drive; bottom plate on bb
xcb bt bb cap_cmim w=10u l=10u

* precharge of bt to vdd while g is low; the well rides on bt
xpre bt g vdd bt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbz bb bz vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bt onto g while sampling
* 1u, since the fall of pg reaches g through its overlap while g is held only by xgd
xbtg g pg bt bt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* g starts from vdd - vt, taken from the supply, so that xmain joins vin to c_s1 before the boost
* draws its charge through bb; drawn from vin alone, it pulled vin and bb below ground
* it turns off by itself once g passes vdd - vt, and never conducts from g back into vdd
xgv vdd boost g vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bb onto vin through a transmission gate on rail-to-rail gates, not through a switch on g: with
* its gate on g the switch stayed on while g fell and dragged vin down with the whole boost
xbbn bb boost vin vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbp bb boostb vin vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate of xbtg follows bb while sampling, so that it sees vdd and no more
* no second pull-down from g: its fight with xpgh at the end of smp stopped ngspice
* (timestep too small) every few hundred cycles under every integration method
xpgs pg boost bb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgh pg boost vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge, cascoded by a device at vdd so that no gate sees vin + vdd
* long and weak, so that g falls over about 1 ns; a faster fall put the channel charge of xmain
* onto vin faster than the 10 kohm source takes it back, and vin dipped below ground
xgc g vdd gd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgd gd dis vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference select, gp low for vrefp and gn high for vrefn
* the slow edges come from always-on long devices in series with short switches; a long device
* that switches pumps its channel charge into the gate it drives, which fell to -0.4 V that way
xnpa1 gp ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnpb1 gp bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnna1 gp ref na vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnnb1 na bit np vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak pull-down, so that the step of top reaches s1 over some 20 ns; a fast step arrives while o1
* is still pinned at its floor, and s1 then takes most of it
xnnl np vdd vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpa2 gnb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnpb2 gnb bitb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnna2 gnb ref nn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnnb2 nn bitb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn gn gnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-up for the same slow turn-on; turn-off stays fast for the bit change in p3
xinp gn gnb pn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinl pn vss vdd vdd sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference switches
* their charge is integrated in p3, so they are kept small and equal; a few ns on c_s1 is cheap
xrp top gp vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn top gn vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sampler
