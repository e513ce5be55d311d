.subckt sampler vdd vss vin vrefp vrefn top bit bitb smp ref

* late copy of smp, about 1 ns behind it
xlt1n smplb smp vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlt1p smplb smp vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclt smplb vss cap_cmim w=4u l=4u
xlt2n smpl smplb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlt2p smpl smplb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* order at the rise of smp: dis falls, so that the gate discharge is off; pg then joins bt to g
* while bz still holds bb at vss, so that the charge of g comes from vss and not through vin; smpl
* drops bz, and boost joins bb to vin only once bz is low (xbbn first, xbbp through boostb after it)
* order at the fall of smp: pg rises and boost falls, so that bb leaves vin; dis then rises and g
* falls; bz grounds bb after smpl and boost are both low; bb never joins vin and vss at once
* the old order joined bt to g as bb joined vin, while xgd still pulled on g and xpre returned bt to
* vdd: some 17 fc went out through bb before xmain conducted, and bb fell to -82 mv (tt)
* most gates take the slow edge of smp directly; an output driven from a fast internal edge dips
* below ground through the overlap of its own devices before it rises
xsbn smpb smp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbp smpb smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bz = nor(smpl, boost); no pull-down from boost, which is high only with smpl, and whose fall
* through it pulled bz to -50 mv (ss_cold)
xbzp1 bzm boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbzp2 bz smpl bzm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.6u holds bz against the fall of boost through the overlap of xbon1 (-44 mv at ff_hot at 0.3u)
xbzn2 bz smpl vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* boost = nor(smpb, bz), so that boost rises only once bz is low; bz switches the pmos at vdd, so
* that its fall reaches boost through the 0.3u xbon1 alone (the 1u pmos at boost took it to -40 mv)
xbop1 bsp bz vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbop2 boost smpb bsp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbon1 boost bz vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbon2 boost smpb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* boostb falls after boost rises; xbsp1 lifts it on the slow fall of smp before boost falls (as an
* inverter of boost alone it dipped to -53 mv at ss_cold), and one pull-down leaves no stacked node
* to float (a stack between smp and boost was pumped to -0.11 to -0.26 v)
xbsp1 boostb smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbsp2 boostb boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbsn1 boostb boost vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dis = nor(smp, boost): off as smp rises, on only once boost has fallen; boost switches the pmos at
* vdd, so that its fast fall does not reach dis (-52 mv at ss_cold as an inverter of boost)
xdsp1 dism boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdsp2 dis smp dism vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.5u, so that dis is down well before smpl, and g has its charge from bt before bz falls
xdsn1 dis smp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* disb waits for dis, so that bt never meets the gate discharge on g
xdbn disb dis vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdbp disb dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input switch
* w 3u gives some 0.2 kohm at vin 1.0 V and ss_cold, small against the 10 kohm source
xmain vin g top vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boost capacitor, 150 ff against some 15 ff on g for 0.9 vdd of drive; bottom plate on bb
xcb bt bb cap_cmim w=10u l=10u
* 37 ff on bb: between the fall of bz and the rise of boost, bb floats with bt and g, and the fall
* of bz through xbbz took it to -74 mv (ss_cold) without this capacitor, -27 mv at most with it
xcbb bb vss cap_cmim w=5u l=5u

* precharge of bt to vdd while g is low; the well rides on bt
xpre bt g vdd bt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u, so that the 35 to 70 ua with which bt charges g leaves bb within some 25 mv of vss
xbbz bb bz vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bt onto g while sampling
* 1u, so that bt charges g well within the 1 ns before smpl releases bb
xbtg g pg bt bt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* part of the charge of g from the supply, alongside bt, so that less of it passes through bb
* it turns off by itself once g passes vdd - vt, and never conducts from g back into vdd
xgv vdd disb g vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bb onto vin through a transmission gate on rail-to-rail gates, not through a switch on g: with
* its gate on g the switch stayed on while g fell and dragged vin down with the whole boost
xbbn bb boost vin vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbp bb boostb vin vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate of xbtg follows bb while sampling, so that it sees vdd and no more
* no second pull-down from g: its fight with xpgh at the end of smp stopped ngspice
* (timestep too small) every few hundred cycles under every integration method
* pg = nand(smp, disb) onto bb: it falls only after dis, and rises on the fall of smp before dis
* rises; smp switches the device at bb, so that pgm rises with pg at the fall and never floats low
xpgs pg disb pgm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgs2 pgm smp bb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgh pg smp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgh2 pg disb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge, cascoded by a device at vdd so that no gate sees vin + vdd
* long and weak, so that g falls over about 1 ns; a faster fall put the channel charge of xmain
* onto vin faster than the 10 kohm source takes it back, and vin dipped below ground
xgc g vdd gd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a short switch over an always-on long device, as in the reference select: the long device that
* switched pumped its channel charge into gd and g (-0.12 v at ss_cold once dis fell before the
* boost); 0.3u, so that its own channel charge moves g by some 13 mv
xgd gd dis gl vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgl gl vdd vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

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
* gnb falls over some 0.55 ns through xnnl2: falling in 0.1 ns, it took gn to -66 mv (ss_cold)
* through the overlap of xinn and xinp before the weak pull-up could answer; 0.3u, as xnnl2 sets
* the edge
xnna2 gnb ref nn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnnb2 nn bitb nl vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnnl2 nl vdd vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinn gn gnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-up for the same slow turn-on; turn-off stays fast for the bit change in p3
xinp gn gnb pn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinl pn vss vdd vdd sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference switches
* their charge is integrated in p3, so they are kept small and equal; a few ns on c_s1 is cheap
xrp top gp vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn top gn vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sampler
