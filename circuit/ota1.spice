.subckt ota1 vdd vss inp inn out ib

* bias diode
xpd ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* tail at 6 ib, twice the first cut's current
* its gate is filtered near 100 khz, because the bias current noise otherwise reaches the
* integrate sample through the tail and made a third of its noise at ff_hot
xpt tail tg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
xrt ib tg vdd rhigh w=0.5u l=250u
xct tg vdd cap_cmim w=36.5u l=36.5u

* input pair
* twice the first cut's width, so gm/I holds at twice the current
xp1 d1 inn tail tail sg13_lv_pmos w=40u l=1u ng=16 as=7.225p ad=7.225p ps=48.28u pd=48.28u
xp2 d2 inp tail tail sg13_lv_pmos w=40u l=1u ng=16 as=7.225p ad=7.225p ps=48.28u pd=48.28u

* self-cascoded mirror load
* l 3u on the lower devices lowers their gm and their share of the noise; at 4u the gain
* at ff_hot falls below 55 dB with o near 0.27 V
xn1a m1 d1 vss vss sg13_lv_nmos w=4u l=3u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xn1b d1 d1 m1 vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u
xn2a m2 d1 vss vss sg13_lv_nmos w=4u l=3u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xn2b d2 d1 m2 vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u

* output sink
xno out d2 vss vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.19p ad=1.19p ps=9.38u pd=9.38u

* output source
* 6 ib quiescent; the gate is coupled to d2, so it sources about 100 uA on demand
xpo out pg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
xcq pg d2 cap_cmim w=20u l=20u
xrq ib pg vdd rhigh w=0.5u l=600u

* miller compensation
* 1.6 pF sets the sampled white noise. rz keeps the zero ahead of the output pole in slow mode,
* where 1/gm of the output stage is four times larger; from l 20u up it slowed the fast-mode
* settling at ss_cold to 300 ns and more
xrz d2 dz vss rppd w=0.5u l=18u
xcc dz out cap_cmim w=32.7u l=32.7u
.ends ota1
