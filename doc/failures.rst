Design failures
===============

Each entry gives what failed, where it was seen, its cause and the fix. Figures are from schematic
runs at tt unless a corner is named.

Start-up transient with vth at 0.60 V
-------------------------------------
A difference-equation run of the loop from the clear state, with the comparator threshold at 0.60 V as
first planned, sent y1 to 1.14 V and y2 to 2 V before the loop locked, and the triangular-weighted mean
read -1.5 % FS at +0.75 FS and -2.0 % FS at +0.8 FS. The clear leaves integrator 2 at its reset level
vcm, 0.3 V below that threshold, which the loop must first integrate away. The threshold was moved to
0.30 V, the reset level of integrator 2, so the loop starts at its own centre. The same run then reads
within 0.1 % FS from -0.8 to +0.8 FS, and y1 and y2 stay within 0.32 to 0.75 V and 0.24 to 0.38 V
through steps of +-0.8 FS. The comparator takes a PMOS input pair for inputs near 0.3 V.

Bias current following the supply
---------------------------------
The first beta-multiplier core changed its current by about 15 % between 0.9 and 1.2 V through
drain-induced barrier lowering. Cascodes on the core mirrors hold the drains at fixed levels.

Class-AB gate bias drifting
---------------------------
A pseudo-resistor biasing the quasi-floating gate of the OTA output PMOS let leakage pull that gate
40 to 85 mV off its bias. It was replaced by about 1.8 Mohm of rhigh.

Offset from the charge of S_R
-----------------------------
With the dummy of S_U alone, integrator 1 still showed about -0.8 mV of input offset, because S_R drops
its channel charge on S as it opens and S_Z then clears only part of the island. A dummy on S clocked by
pib removes most of it (offset bench: -0.18 mV at tt without mismatch).

Summing node dip at the start of p2
-----------------------------------
A fast turn-on of the reference switches stepped the top plate of C_S1 while O1 was still on its floor
after S_R1 closed, and S1 fell to 38 mV at ff_hot. The reference switches now turn on over about 20 ns
and turn off quickly, and S stays near 100 mV there (settle bench).

vcm drifting through p2
-----------------------
With 1 pF on vcm, the input pairs of the three OTAs kicked it every phase and it was still drifting at
the end of p2, which slowed settle_fast at ff_hot from 182 to 310 ns. vcm is now filtered (below).

Sampled noise of vcm
--------------------
The first noise estimate read 109 uVrms. Below about 30 Hz the integrate configuration of the noise
bench had lost its loop through the 1 Tohm dc path of the fixture, which was raised to 1e18 ohm; above
that, the noise of the bias core and of the vcm generator (about 0.4 uV/rtHz on the generator node,
corner near 500 kHz) dominated near every multiple of fs, where the double sampling does not cancel it.
vcm is now generated at 4 uA into rhigh and filtered by 0.5 Mohm and 10 pF, with the filter bypassed
until ready. The estimate fell to 14.0 uVrms in fast mode, where the white noise of OTA1 now dominates.

Slow start of vcm behind its filter
-----------------------------------
With the generator at 1 uA, charging the 10 pF filter capacitor took more than 50 us after the supply
ramp, longer than any clear. The generator current was raised to 4 uA, which brings vlo within 5 mV
11 us after a 1 us supply ramp (startup bench).

Integrator 2 drifting to its rail
---------------------------------
In the first whole-modulator runs y2 climbed by about 0.07 V a cycle more than the loop equation allows
and OTA2 saturated at 1.2 V. C_S2 takes its sample of O1 at the moment its plate leaves vlo, and that
moment came right after P1 rose. The lift of X1 through C_I1 pushes O1 up to about 1.5 V for some
20 ns, faster than OTA1 can hold it, so C_S2 sampled the spike instead of y1. The clock generator now
opens the vlo switch of C_S2 first in p1, then puts the plate onto S2 and closes S_R2, and only then
opens S_R1 and lifts P1.

S2 and N2 below ground in p3
----------------------------
At the start of p3 the plate of C_D2 fell from vrefp to vss before S_Z2 held S2, and S2 and N2
dipped to -0.45 V. S_Z2 now closes one gap before the plate of C_D2 falls.

Simulator stops in the whole modulator
--------------------------------------
Whole-modulator runs stopped with 'timestep too small', every node NaN from then on. A step across a
regenerative edge (the StrongARM and its SR latch, the t_d detector, the bootstrapped gate at smp)
gives the PSP model, which has no voltage limiting, an iterate that overflows, and ngspice's
convergence test, which compares differences against a tolerance, accepts a NaN as converged. With
chgtol at 1e-14 the truncation check never shortens the step across nodes of a few fF. The decks had
loosened reltol to 5e-3, which is no fix and is gone. Forced timepoints from pulse sources of the
bench, every clock period, now run through the comparator decision, the t_d detector and both smp
edges, placed from delays measured in a first run past the clear, and chgtol is 1e-16. With these,
dc at tt (-0.5 and 0 FS) and at ff_hot (-0.5 FS) ran 168 cycles with every decision agreeing with its
input, at 33 to 36 CPU-minutes a run, but tt at +0.5 FS still stopped at 108.6 us. At the default
chgtol the same decks with the new clock generator stop at the p3 edges (ss_cold, 67.5 us, on the top
plate of C_S1). The cause is not removed, and the rows that need the whole modulator are listed in
signoff/pending.

Comparator decisions tipped by the step
---------------------------------------
At a 2 ns maximum step ngspice stepped over the StrongARM's 50 ps regeneration and held it
metastable or tipped it either way: 13 of 14 decisions contradicted the sign of o2 - vth at ff_hot.
A 0.2 ns grid of timepoints through the decision fixed every decision in the runs made, and the
decoder now fails a run in which a registered bit contradicts o2 - vth by more than the 20 mV
offset budget.

Sampler bottom plate shorting the input
---------------------------------------
The two switches of the boost capacitor's bottom plate conducted together at both smp edges and
shorted vin to ground for some 0.15 ns, and a long-channel switch pumped its channel charge into the
gate it drives (gn at -0.42 V, bb at -0.21 V at tt). The bottom plate now breaks before it makes,
through a transmission gate to vin on rail-to-rail gates, the gate is precharged from vdd and falls
over about 1 ns, and the long devices stay on. Every sampler node stays above -44 mV at tt, ss_cold
and ff_hot (sampler bench).

Sampler bottom plate below ground at the rise of smp
----------------------------------------------------
On the reordered clock generator the sampler bench found bb at -82 mV (tt), -77 mV (ss_cold) and
-80 mV (ff_hot), pg at -64 to -70 mV with it, and at ss_cold gn at -66 mV and dis at -52 mV (run
build/exp/base). bb fell at the rise of smp, in the channel at vin 0.2 V with the top plate at
vrefp: within 0.1 ns boost joined bb to vin and pg joined bt to g while g was still near ground, xgd
still pulled on g (dis followed boost) and xpre returned bt to vdd. Some 17 fC left bt (13 fC at
ss_cold), and its bottom plate drew that charge through xbbn from vin, which the 10 kOhm source
could not hold before xmain conducted: vin fell to -16 mV and bb to -82 mV behind xbbn. The
set-aside trial precharged g from xgv on smp, but xgv reaches only vdd - vt (0.53 V at ss_cold),
short of vin + vt, and that g turned xpre off, so that bb floated with bt when boostb fell and
reached -79 mV there. gn and dis dipped as inverter outputs whose input fell in about 0.1 ns,
through the overlap of their own devices.

g now takes its charge from bt while bz still holds bb at vss: dis falls with smp, pg falls only
after dis (pg = nand(smp, disb)), smpl drops bz, and boost = nor(smpb, bz) joins bb to vin only once
bz is low, xbbn before xbbp. g is near 1 V before bb leaves vss, so xmain conducts and C_S1 holds
vin. xbbz is 2 um wide, and 37 fF on bb takes the kick of bz while bb floats with bt (-74 mV at
ss_cold without it). The gates that rise take the slow edge of smp where they can, no stacked node
is left to float, the long device of the gate discharge stays on behind a short switch, and gnb
falls over 0.55 ns through an always-on long device. The lowest node is -32.3 mV (gnb, tt), -31.0 mV
(na, ss_cold) and -27.5 mV (gnb, ff_hot), bb stays above -27 mV and vin above 142 mV, the bottom
plate never joins vin and vss at once, and the gate drive rises from 1058, 977 and 1117 mV to 1120,
1033 and 1195 mV (run build/exp/smp_fix). At the crossings the lowest node is -24 to -30 mV, and
-39 mV on gp, whose circuit is unchanged, at ss_fast_passives; ss_cold_high has no sample, as the
clock generator never starts p1 there (run build/exp/smp_cross).

The change costs nothing measurable at tt: the nominal offset reads 0.253 mV against 0.254 mV and
the gain 0.2595 against 0.2597 (runs build/exp/off_nom_smp and build/exp/off_nom_base, the offset
deck with the nominal models in place of the mismatch sections), and settle_fast 214.1 ns against
214.0 ns (runs build/exp/settle_smp and build/exp/settle_base).

Noise bench at a railed operating point
---------------------------------------
dc paths of 1e12 to 1e18 ohm let leakage rail O1 at 32 mV in the integrate deck of the noise and
stability benches, so OTA1 had a gain of 15 there. Inductors now hold the islands at their dc
levels, O1 sits 0.24 V above N1, and the noise bench fails when the hold, O1's range or the gain
is missed. Its integrate sample had counted C_L1's charge in full, which returns only as a first
difference, and its reset sample read N1 alone, which counted a flat tail of S_U1's noise that S1
follows. The samples are now the charge on C_I1 less C_L1's share and k V_N1 - V_top.

OTA1's tail noise
-----------------
The noise of the bias current reached the integrate sample through OTA1's tail and made about a
third of its noise at ff_hot. The tail gate is filtered near 100 kHz by rhigh and 2 pF.

noise_slow at ff_hot
--------------------
With OTA1 as its own cell (pair twice as wide at twice the current, C_c 1.6 pF) slow mode read
10.10 uVrms at ff_hot. The noise of vcm between fs/8 and fs folds in, and the vcm filter corner
(32 kHz) sat at fs/8 in slow mode. The filter resistor was doubled, for a corner of 16 kHz, and the
row reads 9.46 uVrms there with the capacitor array extracted (noise bench).

vlo buffer at a third of its bias
---------------------------------
Cut to a third of its bias to pay for OTA1, the vlo buffer still restored the C_S1 kick within a
cycle but rang inside p1, and the first settle step at ss_cold moved by 28 mV. It runs at half its
bias (vlo_kick bench: kick of 51 to 62 mV, error below 0.03 mV a cycle later).

Lift with the OTA open
----------------------
Into p1, P1 lifted X1 before S_U1 closed, so OTA1 had no feedback and O1 reached 1.74 to 1.81 V. S_U
now closes first and the lift plate is driven by a latched, current-limited driver. With a strong
pull-up O1 still reached 1.28 V at tt, because P's current arrived through C_I1 faster than OTA1
answered, so the pull-up has a soft start of about 20 ns. Releasing the sink at the S_U edge let P
follow O1 down to -0.20 V, so the sink stays on until the soft start has begun, and starting the
ramp-down as S_U opened pulled O1 and O2 to -98 mV, so P is held at vdd until S_R closes. A surge of
the switched sink as S_R1 closed kicked its mirror gate and dragged S1 down by 0.15 V, which 1.5 pF
on each mirror gate removed. O1 now peaks at 1.02 to 1.05 V (lift bench), but P1 still dips to
-69 to -100 mV and O1 to -133 mV at ff_hot, which stays listed.

Top plate above the supply as S_U1 closes
-----------------------------------------
With S1 floating as S_U1 closed, the jump of N1 to O1 carried S1 and the floating top plate of C_S1
to 1.52 V at tt, and C_D2's plate to 1.34 V in p3. S_Z now closes before S_U in both integrators.

t_d with the real bias current
------------------------------
Fed from the bias block, the NMOS-threshold detector of t_d spread fourfold over the corners, which
left p3 under 90 ns, and its positive feedback stopped ngspice at ff_hot on a ramp node of a few
fF. An inverter whose trip follows vdd/2 now ends t_d (96 to 205 ns fast), and the 40 ns hold of S_U1
after S_Z1 comes from an rppd and MIM delay (42 to 69 ns) in place of a ramp on the bias current.

Clear released early
--------------------
In the block benches the four latches of the clear counter set together as ready rose, so clear fell
at the first clk edge or mid-cycle. Each latch is now held reset until the one before it has set,
with stronger reset devices, and clear falls at the second rising edge of clk after ready at every
corner (clockgen bench).

Capacitor array coupling into the summing node
----------------------------------------------
The first routing of caps1 shielded the summing node and OTA1's input with lines of the OTA output.
Extracted, it moved the offset bench from -0.15 to -2.19 mV and the gain from 0.199 to 0.258 (tt,
two mismatch samples). The summing node and the OTA input are held in p1, so coupling to the OTA
output, X or P moves charge into C_I1 every cycle, and coupling from the OTA input to the top plate
scales the gain through C_C1. The array now shields them with the top plate of C_S1, runs every line
only as far as its last unit, crosses the two groups only over top-plate patches and puts a
summing-node strip under the OTA-input lines (doc/design.rst, Layout).

Offset bench on OTA1's floor
----------------------------
On the bench that runs integrator 1 on its own clock generator, mismatch moves the release of clear by
one cycle, which inverted the alternating bit pattern. Half of the samples then stepped y1 down from
its reset level first and ran it near 0.22 V, where OTA1 compresses, and two samples read 0.28 and
0.89 mV (3 sigma 1.9 mV). A first run now finds the clear edge and places the pattern so that the
first cycle integrates against vrefn, and the same two samples read 0.12 and 0.28 mV.

Stability bench without an operating point
------------------------------------------
At ss_cold the stability bench found no operating point (CI run of the previous build). Direct Newton
and both gmin-stepping methods fail even on a single bias block at tt, because the PSP devices have no
junction limiting and the ready chain is two inverters after a current-balance node. Source stepping
then decided the bench by chance, so that the same netlist passed or failed as a parameter was written
as a constant, and the slow-mode op, started from the fast-mode solution after an alter, lost the bias
core to NaN. Slow mode is now a parameter with a reset, so each op starts from zero, and every node
has 1 TOhm to ground (rshunt in the solver options), which gives capacitor-only nodes such as the
bootstrap plates a DC level. Both ops are found at tt, ss_cold and ff_hot, still by source stepping at
tt and ss_cold (stab bench, run stab_rsh).

settle_fast at ss_cold behind the hold of S_U1
-----------------------------------------------
With S_U1 held at least 40 ns after S_Z1, settle_fast read 334.3 ns at ss_cold with caps1 extracted.
The settle bench's waveforms there put S_U1 at 70 ns into p2, the input switch at 82 ns, S_R1 at 96 ns
and the reference at 109 ns, and P1 reached 2 % of its swing at 198 ns. The worst step is vin 0.28 V
against vrefp from the clear state: the lift charge that S_R1 joins to S1 and the rising reference
hold O1 on its floor (-15 mV) from about 105 to 170 ns, until P1 has taken the charge back, and O1
then settles with a time constant of 23 ns. Three changes share the 52 ns. The hold detector is an
inverter skewed to trip near vdd - |vtp|, so its trip falls where the rc is slow, and a 122 um rppd
gives 47 to 60 ns over ff_hot and ss_cold in place of 42 to 69. The three gaps after the hold are half
gaps. P1 falls at 80 ib_drv in integrator 1 (sink, a new parameter of ugr) in place of 64. ss_cold now
reads 282.6 ns, tt 217.3 and ff_hot 213.6 (settle bench). The ramp ratio tracks the bias, which is
about three times as fast at ff_hot, and there the step from lifted y1 takes S1 to -20.6 mV and O1 to
-146 mV, against 10.8 and -130 mV before; at 96 ib_drv S1 fell to -64 mV, so the ratio stays at 80.
The rc and |vtp| follow separate corners, so a standalone run of the hold reads 41.6 ns at ss with
fast passives and at ff_cold_low.

settle_slow reads 399.1 ns at ff_hot with these changes, but at ss_cold the bench now stops with
'timestep too small' at 5.959 us, inside the clear, 6 ns after a fall of clk. At that step the SR
latch behind the StrongARM of the load comparator in the xhi stage tips from q 1.1 V, qb 0 to 0.26 and
0.80 V while the reset of the t_d ramp carries it through the detector's trip. The old design and the
new clock generator with a sink of 64 both run past that instant; whether the latch really tips there
or ngspice steps across its edge is not settled. The settle decks force no timepoints through the
comparator, which there is a load alone.

With OTA1 extracted and the 1 TOhm node shunt, settle_slow runs through at ss_cold (734.8 ns, run
mrg_settle) and stops at ff_hot instead, at 33.34 us, 43 ns after a fall of clk (run mrg_settle2). A
rerun of that deck that saves the clock generator shows the hold node rising through 0.71 V with the
detector output starting to fall, while the steps had grown to 4.3 ns under the 10 ns maximum; the
next step fails and is cut to 1e-20 s without recovering. It is the same event as the earlier stop of
one offset sample at 13.95 us, where the hold crossed the old detector's trip. The hold detector's
trip has no forced timepoints in the block benches, and settle_slow stays listed with no figure at
ff_hot.
