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
within 0.1 % FS from -0.8 to +0.8 FS. The comparator takes a PMOS input pair for inputs near 0.3 V.

The first decision after clear is then a tie. With the circuit's coefficients (C_S2/C_I2 0.1,
C_D2/C_I2 0.04) the difference-equation run keeps y1 within 0.32 to 0.75 V and y2 within 0.24 to
0.38 V through steps of +-0.8 FS only when that decision is 0, and its path also depends on how many
cycles pass before the step. On transistors it came out 1 in every whole-modulator run from a supply
ramp (clear, then about 4 cycles at mid-scale, 8 at +0.8 FS and 8 at -0.8 FS, decks not committed).
y1 then rose to 0.80 to 0.96 V in fast mode and 0.93 to 1.02 V in slow mode, and after the step to
-0.8 FS it sat on the ground rail for a few cycles before the loop recovered, at tt, ss_cold and
ff_hot in fast mode and at tt and ff_hot in slow mode. Not fixed. A
first decision that is forced to 0, or a threshold offset from the reset level of integrator 2, were
not tried.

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
signoff/pending. The stops are traced, and the cost of a run measured, in the next entry.

Stops and cost of the whole-modulator runs, traced
--------------------------------------------------
All runs below are dc in fast mode, 168 cycles, method=gear, reltol 1e-3, tmax 10 ns, schematic
cells with caps1 extracted, on a shared host (4 to 12 other simulations running). The CPU figure is
ngspice's own 'Transient analysis time' (rusage trantime), which on this host runs at wall-clock
rate and reads 5 to 70 % above the process's user time under that load; both runs of a deck (the
probe past the clear and the main run) are in it. Folders are under build/exp of the working copy
that ran them and are not committed.

*Where the default-chgtol runs stop.* Every stop was traced to the last accepted point before it
(decks rerun by hand with ``save all``; the stops repeat to the last digit, so the trajectory is
deterministic and independent of what is saved):

- tt, +0.5 FS, 59.202 us (``nochg_dc_tt_0.5``): 538 ns after clk rose, after a 5 ns step, the next
  step crossed u1 falling (S_U1 opening, the hold-delay chain hold, hs, e).
- ff_hot, -0.5 FS, 59.206 us (``nochg_dc_ff_hot_-0.5``): 541 ns, after a 1.3 ns step, across r1
  rising (S_R1 closing).
- ss_cold, +0.5 FS, 58.679 us (``f1_dc_ss_cold_0.5``, ``cost/G_ss_cold``): 14.5 ns after clk rose,
  after steps of 0.5 to 1.4 ns, across nc1 falling, which opens the bit register (lat) and moves r2
  and qdr; main's ss_cold stop at 67.5 us sat at the same edge (14.8 ns after clk rose).
- tt, +0.5 FS, 108.625 us (``f1_dc_tt_0.5``, ``cost/G_tt``): 156.6 ns, 17 ns after t_d, across qss,
  qdr and r2 rising together while C_D2's plate (qd) left ground; steps had shrunk to 245 ps. Main's
  chgtol 1e-16 deck stopped at 108.6 us at the same input, in the same cycle.
- tt, +0.5 FS, 142.658 us (``cost/R1``, the first deck paused at 59.15 us, which moved it past 59.2
  us): 9.2 ns after clk rose, across lat rising with o2 - vth at -2 mV.
- With only the comparator grid (no probe, no other forced points; ``h_dc_*``): ss_cold stopped at
  35.794 us on smp falling and ff_hot at 27.506 us on the t_d detector, the two edges whose forced
  points had been removed.

No node leaves its range before any of these stops: the last accepted point is ordinary. The failure
is inside the Newton iteration of the step that crosses the edge: with ``set ngdebug`` ngspice
reports every node NaN ('node vrefp is nan', vrefp being the first free node), and every r3_cmc
resistor in the circuit warns that its voltage is past vmax, so the whole iterate has blown up, not
one node. ngspice's OSDI load takes its operating point from the previous iterate (prev_solve is
CKTrhsOld) and has no predictor for the retry, so after the first bad iterate every retry at an
eighth of the step starts from garbage and the step runs down to 1e-20 s. The PSP and r3_cmc models
themselves stay finite at +-1e6 V in dc and in a transient (a lone device driven there), so the
overflow comes from the solve of the whole circuit over a long step across a sharp edge, not from
one device. Ruled out on the same decks: itl4=100 (same stops to the last digit: the step does not
fail by running out of iterations), gmin=1e-9 (no effect on OSDI devices: bit-identical run),
rshunt=1e9 (earlier stop), KLU (a stressed window with tmax 50 ns survived at tt but stopped at
ss_cold and with tmax 100 ns: it moves the stop, it does not remove it), vntol 1e-5, maxord 3 and 4
(no change). In the converged solutions some floating nodes do sit outside the rails: the clock
generator's mk (ramp reset stack, -0.10 to -0.18 V), the comparator's SR-latch NAND node xs1.m
(-0.23 V at ss_cold), the NOR stack nodes of the clock generator (up to vdd + 0.18 V) and the lift
driver's pb and latch l2 in both ugr cells (up to vdd + 0.17 V). They are charge left on stack nodes
by gate coupling; none of them moved before a stop.

*What a cycle costs.* Ten cycles after the clear (15 to 25 us, tt, +0.5 FS; ``cost/V*``, ``T*``,
``E*``, ``B``): the load of the ~420 PSP devices is 90 % of the time, so the cost is the Newton
iterations, 2.7 to 3.4 ms each. A cycle takes 3210 iterations at the default chgtol with no forced
point, 3350 with the grid, t_d and smp clusters, 4800 at chgtol 1e-15 and 6360 to 6760 at chgtol
1e-16. The forced points cost 4 %; chgtol 1e-16 doubles the run. The clock generator run alone (with
its bias block, ``cost/CG``) takes 2640 iterations a cycle, 450 accepted points of which 43 % are
the ramps of the twelve MIM-loaded gap cells: on its own it needs 13 CPU-minutes for 168 cycles.
Looser step control is cheaper but wrong: trtol 20 and chgtol 1e-13 cut a cycle to 2010 iterations
and gave 5 of 12 and 9 of 13 decisions against o2 - vth (up to 185 mV); trap with the grid cut it to
2380 but crossed lat, r1 and smp in steps of 5 to 10 ns, and with trtol 14 still tipped one
decision; tmax 50 ns (gear or trap) and 100 ns stopped within 10 cycles and tipped decisions. A
larger tmax saves nothing: between the edges a cycle spends about 100 iterations at 10 ns.

*Whole runs.*

.. list-table::
   :header-rows: 1

   * - folder
     - setting
     - end
     - CPU (trantime / user)
   * - ``nochg_dc_tt_0.5``
     - default chgtol; grid, t_d and smp points
     - stop 59.202 us (u1)
     - 887 s / 590 s
   * - ``nochg_dc_ff_hot_-0.5``
     - same
     - stop 59.206 us (r1)
     - 906 s / 616 s
   * - ``nochg_dc_ss_cold_0.5``
     - same
     - 168 cycles, 166 decisions agreeing, -0.385 % FS, 616 k iterations
     - 1944 s / 1838 s
   * - ``f1_dc_tt_0.5``
     - default chgtol; plus points at u1 fall, r1 rise, ref rise, z1 and u1 rise
     - stop 108.625 us (qss, qdr, r2)
     - 2394 s / 1405 s
   * - ``f1_dc_ss_cold_0.5``
     - same
     - stop 58.679 us (nc1, lat)
     - 1298 s / 827 s
   * - ``f1_dc_ff_hot_0.5``
     - same
     - 168 cycles, 172 decisions agreeing, -0.048 % FS, 611 k iterations
     - 2064 s / 2101 s
   * - ``f1i_dc_ss_cold_0.5``, ``cost/I_*``
     - the f1 and nochg decks with itl4=100
     - the same stops to the last digit
     -
   * - ``h_dc_ss_cold_0.5``, ``h_dc_ff_hot_0.5``
     - default chgtol; the grid alone, no probe run
     - stop 35.794 us (smp), 27.506 us (t_d)
     - 817 s, 613 s
   * - ``f2_dc_tt_0.5``
     - default chgtol; forced points at the grid, t_d, smp and all 22 phase edges (committed)
     - 168 cycles, 169 decisions agreeing, -0.144 % FS, 707 k iterations
     - 2618 s / 2628 s
   * - ``f2_dc_tt_-0.5``
     - same
     - 168 cycles, 169 decisions agreeing, 0.000 % FS, 693 k iterations
     - 2521 s / 2526 s
   * - ``f2_dc_ss_cold_0.5``
     - same
     - 168 cycles, 166 decisions agreeing, +0.048 % FS, 698 k iterations
     - 2549 s / 2555 s
   * - ``f2_dc_ff_hot_0.5``
     - same
     - 168 cycles, 172 decisions agreeing, -0.144 % FS, 726 k iterations
     - 2703 s / 2722 s

The committed decks at tt, +0.5 FS (``build/exp/exp15`` at chgtol 1e-15, ``exp16`` at 1e-16) were
killed at their 40-minute limit (1834 s user), so the 33 to 36 CPU-minutes recorded above belong to
an earlier circuit; at today's 6400 to 6800 iterations a cycle a chgtol 1e-16 run needs about an
hour.

*Where that leaves the 12-minute bench.* Not met, and not reachable by step control at reltol 1e-3 with
this clock generator: the setting that finished costs about 700 k iterations a run (3300 to 3900 a
cycle), 30 to 45 CPU-minutes, and most of them go to the clock generator's own edges. Getting under 12
minutes needs either far fewer timepoints in the clock generator (fewer gap cells, or gaps that are not
MIM-loaded inverter ramps) or a longer bench limit and fewer whole-modulator runs in CI. Decks at the
default chgtol with forced timepoints around the comparator decision, the t_d detector, both smp edges
and every edge of the clock generator's phases, each placed from its delay measured in the probe run,
were run: each stop above sat on an edge that had no forced points, and none recurred on an edge that
had them; with all 22 phase edges covered the four f2 runs reached their end with every decision
agreeing. They cost about 700 k iterations, half what chgtol 1e-16 would take and 15 % more than f1
(611 k at ff_hot): 42 to 45 minutes of trantime on the host at a load of 12, some 32 minutes at the 2.7
ms an iteration of a quiet host. Those decks are not in the product: they set chgtol in the deck, where
the solver options belong to the configuration, and they would still run past the bench's limit. Four
runs are no proof that the stops are gone: an edge that the probe does not list (a bit-dependent edge
of dac2 or the sampler, or one that moves with the corner) can still take a long step. The power bench,
which runs 32 cycles after the clear, on those decks reached its end at tt at 131.6 uW in 666 s of
trantime, 876 s on the clock with its probe run (``f2_power_tt``). sumnode_fast at tt also reached its
end (1160 s of trantime, ``f2_sumnode_fast_tt``) and misses its row: N2 falls to 35.4 mV, O2 to -74 mV
and O1 to -25 mV, a finding for the integrators, not the simulator.

Tried on the sampler and set aside: gating xgv by smp and discharging g by nor(smp, boost)
precharges g before the boost, which raised bb's lowest point to -57 mV at tt (-82 before) and -44
mV at ff_hot (-79), kept vin above ground (+119 mV at tt, -16 before) and left the offset of the two
samples at 0.12 and 0.28 mV (``off_m1_tt``), but bb still fell to -79 mV at ss_cold (``smp_m1_*``),
and none of the stops sat on a sampler edge, so the sampler is unchanged (circuit kept in
``build/exp/sampler.spice.m1``).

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

g now takes its charge from bt while bz still holds bb at vss: dis falls with smp, pg falls only after
dis (pg = nand(smp, disb)), smpl drops bz, and boost = nor(smpb, bz) joins bb to vin only once bz is
low, xbbn before xbbp. g is near 1 V before bb leaves vss, so xmain conducts and C_S1 holds vin. xbbz
is 2 um wide, and 37 fF on bb takes the kick of bz while bb floats with bt (-74 mV at ss_cold without
it). The gates that rise take the slow edge of smp where they can, no stacked node is left to float
while bit is held, the long device of the gate discharge stays on behind a short switch, and gnb falls
over 0.55 ns through an always-on long device. The lowest node is -32.3 mV (gnb, tt), -31.0 mV (na,
ss_cold) and -27.5 mV (gnb, ff_hot), bb stays above -27 mV and vin above 142 mV, the bottom plate
never joins vin and vss at once, and the gate drive rises from 1058, 977 and 1117 mV to 1120, 1033 and
1195 mV (run build/exp/smp_fix). At the crossings the lowest node is -24 to -30 mV, and -39 mV on gp,
whose circuit is unchanged, at ss_fast_passives; ss_cold_high has no sample, as the clock generator
never starts p1 there (run build/exp/smp_cross).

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
summing-node strip under the OTA-input lines where they cross a patch (doc/design.rst, Layout).

TopVia2 off TopMetal2 in caps1
------------------------------
The summing-node strip under each OTA-input crossing took a TopVia2 to both summing-node lines
beside the OTA-input line. The first of them ends at the row's last summing-node drop, so in three
gap rows four of those vias (at x 166.45 and 201.45 um) lay on TopMetal1 with no TopMetal2 over
them, against TV2.d. The kit's deck, and so the sign-off's DRC, passed them: its TV2.d is an
enclosed check of TopVia2 in TopMetal2, which finds no edge pair for a via with no TopMetal2 around
it. The strip now takes a via only to a line that reaches over it (the drawing script stops if a
strip would have none), and ``layout/rules.py`` counts every via from Via1 to TopVia2 that does not
lie wholly on both its metals: 0 on caps1 and OTA1. Without the four vias the extraction (signoff
pex, integrator1 configuration) gives 10.42 fF rather than 10.18 fF from the OTA input to the top
plate and 95.9 fF rather than 96.3 fF to the summing node, and settle_fast at ss_cold reads 280.77
ns against 280.76 ns with them (runs tv2_sf_new and tv2_sf_old). The README's other extracted
figures come from runs made with the four vias in, except the offset (below).

Offset bench releasing clear at another edge in its measured run
----------------------------------------------------------------
On caps1 without those four vias, the offset bench's 30 samples (CI run of 1f80414) gave no value
for samples 2 and 13: the measured run released clear a cycle before (10.48 against 11.45 us) and a
cycle after (11.45 against 10.48 us) the edge that the first run had found, so its first cycle took
bit 1. The first run toggled bit from the first rise of clk and the measured run from three cycles
before the edge, so the two transients differed while ready rose, and in these two samples that
moved clear, which falls two rises of clk after ready, by a cycle (the timing of ready against clk
was not measured). bit is now held at 0 through the whole first run and, in the measured run, until
the end of the first cycle after clear, so that both runs are the same transient past the edge. All
30 samples then release clear at the same edge in both runs and read 0.08 to 0.42 mV, mean + 3 sigma
0.46 mV (run off30b).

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
inverter skewed to trip near vdd - \|vtp\|, so its trip falls where the rc is slow, and a 122 um rppd
gives 47 to 60 ns over ff_hot and ss_cold in place of 42 to 69. The three gaps after the hold are half
gaps. P1 falls at 80 ib_drv in integrator 1 (sink, a new parameter of ugr) in place of 64. ss_cold now
reads 282.6 ns, tt 217.3 and ff_hot 213.6 (settle bench). The ramp ratio tracks the bias, which is
about three times as fast at ff_hot, and there the step from lifted y1 takes S1 to -20.6 mV and O1 to
-146 mV, against 10.8 and -130 mV before; at 96 ib_drv S1 fell to -64 mV, so the ratio stays at 80.
The rc and \|vtp\| follow separate corners, so a standalone run of the hold reads 41.6 ns at ss with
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

settle_slow stopped at the trip of the hold detector
----------------------------------------------------
A rerun of the ff_hot deck of mrg_settle2 with every node saved (run hold_probe) stops at the same
33.3403 us. The clock generator is quiet through the first 40 ns of p2, so in every cycle after clear
the steps grew to 3.9 to 4.4 ns before the hold node reached the detector's trip. The last accepted
step, 4.29 ns, ended 43.4 ns after clk fell, with hold at 0.709 V and the detector output hs at
1.15 V. The next step would have spanned the fall of hs, the rise of e and the fall of u1 that opens
S_U1, which in the cycle before took 43 to 48.5 ns with steps down to 30 ps. While clear was high, u1
is held and e drives only the gap chain, and the same trip was crossed in 10 ns steps without a stop.
So the failing step is the one that would also open S_U1. The trip comes 47 to 60 ns after clk falls
over tt, ss_cold and ff_hot (41.6 ns at the crossings), and the bench has no edge near it that would
shorten the step.

bench/settle.inc now forces timepoints 2 ns apart from 34 to 72 ns after every fall of clk, using one
PWL source repeated every period. No step from 36 ns to the rise of e is then longer than 1.01 to
1.05 ns in any cycle at ff_hot (run hold_grid_probe). The clock generator is unchanged. settle_slow
reaches its end at every corner: 734.6 ns at ss_cold, 515.2 at tt and 401.8 at ff_hot. settle_fast
reads 280.8, 214.1 and 213.8 ns (run grid1). Each figure is within 0.4 ns of the earlier runs at the
same corner. The ff_hot run of settle_slow took 10 CPU-minutes. In slow mode at ff_hot, the first p2
after the step from lifted y1 takes S1 to 15.3 mV (listed with the sumnode rows).

S1 below ground at the X1 join, ff_hot
--------------------------------------
In the settle bench's step from lifted y1 at ff_hot (integrator1 configuration, caps1 and OTA1
extracted) S1 falls to -25.4 mV. A rerun of that deck with the phases saved shows the order of events
at the start of p2: S_R1 closes with X1 lifted 0.27 V above S1 (0.54 against 0.27 V), the charge it
shares kicks S1 up by 38 mV, and OTA1 answers by taking O1 from 0.27 V to its floor (-0.06 V) within
3 ns, while P1 starts its fall at 80 ib_drv. The reference switch closes 3 ns after S_R1 and steps the
top plate of C_S1 from 0.95 to 0.21 V with O1 still on its floor, so nothing holds S1, which reaches
-20 mV 14 ns after the join; O1 leaves its floor only some 15 ns after the join. The reference step
and the join should not meet: either the reference waits until O1 has left its floor, or the join
kicks less (a smaller lift, or P1 falling before S_R1 closes). Not fixed yet; it is fault 15 of the
review.

Ending the block benches early with stop and resume
---------------------------------------------------
The settle and offset benches run to the latest release of clear over the corners plus their cycles,
which is up to a third longer than a run needs at tt and ff_hot. Ending them where their last cycle
ends, with ngspice's ``stop when`` and ``resume``, kept settle_fast at all three corners but broke
settle_slow: at ff_hot it stopped with 'timestep too small' at 16.08 us (xhi.xclk.d0), and at ss_cold
it failed its own checks, where the uninterrupted decks had run through (run st2 against grid1). A
resumed transient does not retrace the uninterrupted one, and these decks are too close to their stops
to accept that, so every bench runs uninterrupted to its fixed end. For the offset bench, bench logic
was to hand bit its parity at the edge where clear falls instead, which failed in turn. An ideal
switch tracked the bit source while clear was high and a B-source chose the parity from the held
level. Four samples ran through (run off4), but in a CI run of 30 (94acafa, stopped once its offset
samples had failed) two stopped with 'timestep too small' on the switch itself (samples 2 and 25, at
10.21 and 14.55 us, near the fall of clear), and sample 25 had already taken bit 1 in its first cycle.
The offset bench is back to its two runs, a first run to find the edge and the measured run, and keeps
the timepoints through the hold trip and a check that the first cycle takes vrefn.

Reference-select stacks below ground as bit changes
---------------------------------------------------
The sampler bench drives bit and bitb from fixed sources, so its -50 mV bound held while the
reference-select gates never saw bit or bitb fall. In the modulator the bit register changes after
each rise of clk. The inner nodes of each stack (na, np, nn, nl) then float while both devices beside
them are off, and the gate overlap of a device whose gate falls pulls them below ground. With bit and
bitb changing 5 ns after every rise of clk through 0.5 ns edges and 1 kOhm, na falls to -178.8 mV at
tt, -197.3 mV at ss_cold and -154.6 mV at ff_hot (run smp_bit, deck not committed), where the same
bench with bit held reads -32.3, -31.0 and -27.5 mV (run smp_held). Whole-modulator runs through steps
of +-0.8 FS took nn to -270 to -283 mV at the three corners (decks not committed). Not fixed. Neither
a stack whose inner nodes cannot float (a keeper, or the bit device at the rail end) nor a sampler
bench whose bit changes every cycle was tried.
