* gates
.subckt cmp_inv a y vdd vss wn=0.15u wp=0.3u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cmp_inv

.subckt cmp_nand2 a b y vdd vss wn=0.3u wp=0.3u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cmp_nand2

.subckt comparator vdd vss inp inn clk lat clear bit bitb

* clock, strong enough for the tail and the four reset switches
xck clk clkb vdd vss cmp_inv wn=0.6u wp=1.2u

* strongarm, pmos input for inputs near 0.3 V
* tail
xmt tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, 0.48 um2 for an offset sigma of a few mV; larger gates kick inn past 5 mV at ff_hot
xm1 x1 inp tail vdd sg13_lv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm2 x2 inn tail vdd sg13_lv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* cross-coupled pair, o2 rises when inp is above inn
xm3 o1 o2 x1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 o2 o1 x2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 o1 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset to vss while clk is low
xr1 x1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2 x2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3 o1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr4 o2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sr latch, both outputs of the strongarm see the same load
xb1 o1 o1b vdd vss cmp_inv
xb2 o2 o2b vdd vss cmp_inv
xs1 o2b qb q vdd vss cmp_nand2
xs2 o1b q qb vdd vss cmp_nand2

* bit register, transparent while lat is high
xlk lat latb vdd vss cmp_inv
xcb clear clearb vdd vss cmp_inv
xt1n q lat m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt1p q latb m vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg1 m clearb held_b vdd vss cmp_nand2
xg2 held_b held vdd vss cmp_inv
xt2n held latb m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt2p held lat m vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* outputs drive the sampler and dac2 gating
xob held_b bit vdd vss cmp_inv wn=0.5u wp=1u
xobb held bitb vdd vss cmp_inv wn=0.5u wp=1u
.ends comparator
