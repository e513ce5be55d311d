.subckt sampler vdd vss vin vrefp vrefn top bit bitb smp ref

* sample clock complement
xismpn smpb smp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xismpp smpb smp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input switch
* w 3u gives some 0.2 kohm at vin 1.0 V and ss_cold, small against the 10 kohm source
xmain vin g top vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boost capacitor, 150 ff against some 15 ff on g for 0.9 vdd of drive; bottom plate on bb
xcb bt bb cap_cmim w=10u l=10u

* precharge of bt to vdd while g is low; the well rides on bt
xpre bt g vdd bt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbz bb smpb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bt onto g while sampling
xbtg g pg bt bt sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbbin bb g vin vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate of xbtg follows bb while sampling, so that it sees vdd and no more
* no second pull-down from g: its fight with xpgh at the end of smp stopped ngspice
* (timestep too small) every few hundred cycles under every integration method
xpgs pg smp bb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgh pg smp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge, cascoded by a device at vdd so that no gate sees vin + vdd
* 4u pulls g down against xbtg, which stays on until g falls below bt - vtp
xgc g vdd gd vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgd gd smpb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference select, gp low for vrefp and gn high for vrefn
xnpa1 gp ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnpb1 gp bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-down, so that the step of top reaches s1 over some 20 ns; a fast step arrives while o1
* is still pinned at its floor, and s1 then takes most of it
xnna1 gp ref np vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnnb1 np bit vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpa2 gnb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnpb2 gnb bitb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnna2 gnb ref nn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnnb2 nn bitb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn gn gnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-up for the same slow turn-on; turn-off stays fast for the bit change in p3
xinp gn gnb vdd vdd sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference switches
* their charge is integrated in p3, so they are kept small and equal; a few ns on c_s1 is cheap
xrp top gp vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn top gn vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sampler
