.subckt bias vdd vss slow ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready

* beta multiplier core, 1 uA a branch; both devices stay in weak inversion so that the drop on rs is ptat
xm1 nb nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xm2 m2 nb rs vss sg13_lv_nmos w=64u l=1u ng=32 as=11.22p ad=11.22p ps=77.22u pd=77.22u
xrs rs vss vss rppd w=0.5u l=144u
* cascode holds the drain of m2 near that of m1, so that drain-induced leakage does not follow vdd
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

* start-up, the weak pull-up holds st high until m1 conducts
xsu st vss vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsd st nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xsi pb st nb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink reference, 4 fingers of 0.25 uA; slow adds 12 more so that every sink drops to a quarter
xmr mr pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xmrc ns vcp mr vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xnd ns ns vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xns nsw ns vss vss sg13_lv_nmos w=12u l=2u ng=12 as=2.21p ad=2.21p ps=17.42u pd=17.42u
xsw ns slow nsw vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks, cascoded on vcn so that their drains sit near the reference diode
xo1 o1 ns vss vss sg13_lv_nmos w=16u l=2u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u
xo1c ib_ota1 vcn o1 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xo2 o2 ns vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.19p ad=1.19p ps=9.38u pd=9.38u
xo2c ib_ota2 vcn o2 vss sg13_lv_nmos w=3u l=0.5u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u
xd1 d1 ns vss vss sg13_lv_nmos w=16u l=2u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u
xd1c ib_drv1 vcn d1 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xd2 d2 ns vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xd2c ib_drv2 vcn d2 vss sg13_lv_nmos w=2.5u l=0.5u ng=2 as=0.64p ad=0.64p ps=4.88u pd=4.88u
xck ck ns vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xckc ib_clk vcn ck vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.51p ad=0.51p ps=4.34u pd=4.34u
xvb vb ns vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.19p ad=1.19p ps=9.38u pd=9.38u
xvbc ibv vcn vb vss sg13_lv_nmos w=3u l=0.5u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u

* vcm and vth, 0.5 uA each into rppd matched to rs, so the level is a ptat multiple of the core drop
xpc mc pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcc vcm vcp mc vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrc vcm vss vss rhigh w=0.5u l=207u
xcc vcm vss cap_cmim w=36.5u l=36.5u
xpt mt pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptc vth vcp mt vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt vth vss vss rhigh w=0.5u l=207u
xct vth vss cap_cmim w=36.5u l=36.5u

* vlo buffer, 11 pF against the c_s1 kick; the series resistor keeps the ota stable into it
xbuf vdd vss vcm vbo vbo ibv ota
xrb vbo vlo vss rppd w=0.5u l=2u
xcl vlo vss cap_cmim w=85u l=85u

* ready: a cascoded copy of the core current against 0.8 of it from nb charges cq; the copy needs
* more headroom than the core and the first inverter trips high, so ready waits for both supply and time
xqp mq pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xqc q vcp mq vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xqn q nb vss vss sg13_lv_nmos w=3.2u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xqr q st vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqs q sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp s vcm vdd vdd sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn s nb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbp sb s vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsbn sb s vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcq q vss cap_cmim w=36.5u l=36.5u
xi1p rb q vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xi1n rb q ri vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xi1d ri ri vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xi2p ready rb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n ready rb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
