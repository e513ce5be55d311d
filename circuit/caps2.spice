.subckt caps2 cs_a cs_b cd_a cd_b ci_a ci_b cl_a cl_b cc_a cc_b

* 0.5 pf units, bottom plate (minus pin) on every *_a pin

* c_s2 0.4 pf and c_d2 0.16 pf keep y2 within about 0.18 to 0.42 V through the largest steps
xcs1 cs_b cs_a cap_cmim w=16.28u l=16.28u

* c_d2 0.16 pf, one plate
xcd1 cd_b cd_a cap_cmim w=10.3u l=10.3u

* c_i2 4 pf
xci1 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci2 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci3 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci4 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci5 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci6 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci7 ci_b ci_a cap_cmim w=18.2u l=18.2u
xci8 ci_b ci_a cap_cmim w=18.2u l=18.2u

* c_l2 2.5 pf
xcl1 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl2 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl3 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl4 cl_b cl_a cap_cmim w=18.2u l=18.2u
xcl5 cl_b cl_a cap_cmim w=18.2u l=18.2u

* c_c2 1 pf
xcc1 cc_b cc_a cap_cmim w=18.2u l=18.2u
xcc2 cc_b cc_a cap_cmim w=18.2u l=18.2u
.ends caps2
