.subckt ugr vdd vss o n s x p vlo pz pr prb pi pib ib_drv sink=64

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

* lift driver
* p rises at 128 ib_drv from the moment s_u closes and falls at sink x ib_drv from the moment s_r
* closes.
* Between those edges p is always driven, so it never floats with o or x; clear holds p low.
xpd ib_drv ib_drv vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.5 pF on each mirror gate; without them the drain steps of the switched mirrors kicked the gates
* through cgd and the sink drew some 200 uA as s_r closed, which dragged s1 down by 0.15 V
xcpd ib_drv vdd cap_cmim w=31.6u l=31.6u

* phase latch
* lift is set by s_u and reset by s_r, and holds through the gaps between them
xl1n1 low pr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1n2 low lift vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1p1 l1 pr vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl1p2 low lift l1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl2n1 lift pi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl2n2 lift low vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl2p1 l2 pi vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl2p2 lift low l2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* soft start
* gu falls over some 20 ns once lift is set, so the pull-up current grows no faster than the ota can
* sink it through c_i (a hard start pushed o1 to 1.28 V), and the sink lets go as the pull-up takes over
xgup gu lift vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgun gu lift vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-up
* 128 uA in fast mode lifts p1 at some 34 V/us, above c_i1/c_l1 times the slew of ota1 (about 22 V/us),
* so x never falls while o drops to its reset level
xup pa ib_drv vdd vdd sg13_lv_pmos w=128u l=1u ng=128 as=21.93p ad=21.93p ps=172.86u pd=172.86u
xer pb pi pa vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xeu p gu pb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ramp switches above the sink, so that the sink drain rests at vss and the ramp starts without a surge
xsw p pi k vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswg p gu k vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sink at sink x ib_drv, every finger 1u wide so the ratios hold
xpm vbn ib_drv vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd vbn vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbn vbn vss cap_cmim w=31.6u l=31.6u
xsink k vbn vss vss sg13_lv_nmos w={sink*1u} l=1u ng={sink} as={sink*0.1727p} ad={sink*0.1727p} ps={sink*1.361u} pd={sink*1.361u}
.ends ugr
