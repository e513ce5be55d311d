.subckt caps1 cs_a cs_b ci_a ci_b cl_a cl_b cc_a cc_b

* 0.5 pf units, bottom plate (minus pin) on every *_a pin

* c_s1 2 pf
xcs1 cs_b cs_a cap_cmim w=18.2u l=18.2u
xcs2 cs_b cs_a cap_cmim w=18.2u l=18.2u
xcs3 cs_b cs_a cap_cmim w=18.2u l=18.2u
xcs4 cs_b cs_a cap_cmim w=18.2u l=18.2u

* c_i1 10 pf
xci1 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci2 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci3 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci4 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci5 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci6 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci7 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci8 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci9 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci10 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci11 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci12 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci13 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci14 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci15 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci16 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci17 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci18 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci19 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci20 ci_b ci_a cap_cmim w=18.2u l=18.2u

* c_l1 6 pf
xcl1 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl2 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl3 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl4 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl5 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl6 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl7 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl8 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl9 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl10 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl11 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl12 cl_b cl_a cap_cmim w=18.2u l=18.2u

* c_c1 3 pf
xcc1 cc_b cc_a cap_cmim w=18.2u l=18.2u
xcc2 cc_b cc_a cap_cmim w=18.2u l=18.2u
xcc3 cc_b cc_a cap_cmim w=18.2u l=18.2u
xcc4 cc_b cc_a cap_cmim w=18.2u l=18.2u
xcc5 cc_b cc_a cap_cmim w=18.2u l=18.2u
xcc6 cc_b cc_a cap_cmim w=18.2u l=18.2u
.ends caps1
