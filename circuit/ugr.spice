.subckt ugr vdd vss o n s x p vlo pz pr prb pi pib ib_drv

* unity-gain switch
* w 4u keeps ron near 0.6 kohm at ss_cold, so the pole with c_c1 in reset stays near 90 mhz
xsu o pr n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half-size dummy on n, both ends on n, in antiphase to cancel the charge of xsu
xsud n prb n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* s to vlo
* small, because its charge lands on s and is not stored; ron stays well below the 10 kohm source
xsz s pz vlo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* x to s
* w 2u keeps the pole of ron with c_s1 and c_c1 above 50 mhz at the lifted start of p2
xsr x pi s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half-size dummy on s in antiphase; it releases its charge into the island as xsr closes, which
* replaces what xsr leaves on s at p1 and s_z then clears (about 0.8 mV at the input without it)
xsrd s pib s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lift driver control
xinvn pibb pib vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp pibb pib vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up
* 16u brings c_l1 to vdd within a few ns, before the unity-gain switch drops o
xup p pibb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u

* ramp switch above the sink, so that the sink drain rests at vss and the ramp starts without a surge
xsw p pibb k vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ramp sink at 16 ib_drv through 1:0.5 and 1:32 mirrors, every finger 1u wide so the ratios hold
xpd ib_drv ib_drv vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u
xpm vbn ib_drv vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd vbn vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink k vbn vss vss sg13_lv_nmos w=32u l=1u ng=32 as=5.61p ad=5.61p ps=44.22u pd=44.22u
.ends ugr
