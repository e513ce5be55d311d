.subckt ota vdd vss inp inn out ib

* bias diode
xpd ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* tail at 3 ib, which keeps the gbw above 13 MHz at ss_cold with the bias 30 % low
xpt tail ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u

* input pair
* weak inversion for gm, own well so that the source follows a 0.3 V input
xp1 d1 inn tail tail sg13_lv_pmos w=20u l=1u ng=8 as=3.825p ad=3.825p ps=25.56u pd=25.56u
xp2 d2 inp tail tail sg13_lv_pmos w=20u l=1u ng=8 as=3.825p ad=3.825p ps=25.56u pd=25.56u

* self-cascoded mirror load
* the wide upper device raises the first-stage gain without a cascode bias line, and the
* wide lower one keeps d1 low enough that the d2 side stays saturated with out near 0.25 V at ff_hot
xn1a m1 d1 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b d1 d1 m1 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn2a m2 d1 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2b d2 d1 m2 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* output sink
xno out d2 vss vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.19p ad=1.19p ps=9.38u pd=9.38u

* output source
* 6 ib quiescent; the gate is coupled to d2, so it pushes up to about 100 uA while the sink lets go
xpo out pg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
xcq pg d2 cap_cmim w=20u l=20u
* a real resistor of about 1.8 Mohm in place of a pseudo-resistor: gate leakage would shift pg by
* tens of mV through back-to-back diodes, and this returns pg to ib within a few us after any error
xrq ib pg vdd rhigh w=0.5u l=600u

* miller compensation
* the nulling resistor puts the zero near the output pole in both modes
xrz d2 dz vss rppd w=0.5u l=40u
xcc dz out cap_cmim w=21.6u l=21.6u
.ends ota
