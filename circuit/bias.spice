.subckt bias vdd vss slow ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready

* beta multiplier core, 1 uA a branch
* m1 and m2 stay in weak inversion, so that the drop on rs is ptat
xm1 nb nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xm2 m2 nb rs vss sg13_lv_nmos w=64u l=1u ng=32 as=11.22p ad=11.22p ps=77.22u pd=77.22u
xrs rs vss vss rppd w=0.5u l=144u
* the cascodes hold the drains of m2 and m3 at fixed levels, because drain-induced barrier lowering
* otherwise made the current follow vdd by about 15 % between 0.9 and 1.2 V
xm2c pb vcn m2 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xm3 m3 pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xm3c nb vcp m3 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xm4 pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* cascode gate levels, 0.25 uA each
xcpd vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcpn vcp nb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnp cn1 pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnc vcn vcp cn1 vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnd vcn vcn cn2 vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnd2 cn2 cn2 vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* the weak pull-up holds st high, and xsi injects, until m1 conducts
xsu st vss vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsd st nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xsi pb st nb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink reference
* 4 fingers of 0.25 uA; slow adds 14 more through one switch, so that every sink drops to a quarter
* (the switched fingers carry about 0.87 of a main finger, so 14 and not 12)
xmr mr pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xmrc ns vcp mr vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xnd ns ns vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xns nsw ns vss vss sg13_lv_nmos w=14u l=2u ng=14 as=2.55p ad=2.55p ps=20.1u pd=20.1u
xsw ns slow nsw vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks
* 0.25 uA a finger, cascoded on vcn
xo1 o1 ns vss vss sg13_lv_nmos w=16u l=2u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u
xo1c ib_ota1 vcn o1 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xo2 o2 ns vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.19p ad=1.19p ps=9.38u pd=9.38u
xo2c ib_ota2 vcn o2 vss sg13_lv_nmos w=3u l=0.5u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u
* the lift drivers mirror these up 64 and 128 times, so their references stay small
xd1 d1 ns vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xd1c ib_drv1 vcn d1 vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.51p ad=0.51p ps=4.34u pd=4.34u
xd2 d2 ns vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2c ib_drv2 vcn d2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck ck ns vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xckc ib_clk vcn ck vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.51p ad=0.51p ps=4.34u pd=4.34u
xvb vb ns vss vss sg13_lv_nmos w=3u l=2u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xvbc ibv vcn vb vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* vcm and vth
* rhigh against the rppd of rs: its negative temperature coefficient takes out most of the ptat slope
* vcm generator at 4 uA into rhigh, so that it charges the filter capacitor within the clear
xpc mc pb vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.4p ad=3.4p ps=21.7u pd=21.7u
xpcc vcmr vcp mc vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.4p ad=3.4p ps=21.7u pd=21.7u
xrc vcmr vss vss rhigh w=0.5u l=25.9u
xcc vcmr vss cap_cmim w=26u l=26u

* vcm filter, 1 mohm and 10 pf, corner near 16 khz, a sixteenth of fs in slow mode
* the core and mirror noise on vcmr is some 0.4 uV/rtHz and aliases into the band from every
* multiple of fs, while the double sampling cancels only what lies far below fs
xrf vcmr vcm vss rhigh w=0.5u l=368u
xcf vcm vss cap_cmim w=81.6u l=81.6u
* bypassed until ready, so that vcm starts from the generator level and not from 0
xbp vcmr rb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vth at 0.5 uA on 2 pF against comparator kickback
xpt mt pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptc vth vcp mt vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt vth vss vss rhigh w=0.5u l=207u
xct vth vss cap_cmim w=36.5u l=36.5u

* vlo buffer
* 11 pF keeps the c_s1 kick near 0.1 V; the series resistor keeps the ota stable into it
xbuf vdd vss vcm vbo vbo ibv ota
xrb vbo vlo vss rppd w=0.5u l=2u
xcl vlo vss cap_cmim w=85u l=85u

* supply sense
* s rises once vdd exceeds vcm by the gate drive that the long pmos needs against 0.25 uA
xsp s vcmr vdd vdd sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn s nb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbp sb s vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsbn sb s vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ready delay
* a copy of the core current less 0.4 of it charges cq for about 7 us once st and sb are low,
* so that vcm has reached its generator level through the bypass before the filter takes over
xqp mq pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xqc q vcp mq vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xqn q nb vss vss sg13_lv_nmos w=3.2u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xqr q st vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqs q sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcq q vss cap_cmim w=68.3u l=68.3u

* ready output
* the diode under the first inverter raises its threshold, so that q must climb well above vdd/2
xi1p rb q vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xi1n rb q ri vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xi1d ri ri vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xi2p ready rb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n ready rb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
