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
Whole-modulator runs stopped with 'timestep too small' at the top plate of C_S1 (xi1.top), at a
cycle between 5 and 130 us that changed with the input, under gear, trapezoidal and backward-Euler
integration, with KLU and Sparse, and with a 1 Gohm leak on that node. A bench of the sampler alone
reproduced it at the falling edge of smp; there the gate of the boost PMOS had a second pull-down
from g that fought its pull-up while g was still high. Removing it, with a stronger gate discharge,
lets the sampler alone run 1536 cycles and keeps a gate drive of 0.94 V above vin, but the whole
modulator still stopped, also with the bootstrapped switch replaced by a plain transmission gate in a
scratch copy. The stops come at phase edges while a switch on that node sits at zero drain-source
voltage. The whole-modulator decks now run at reltol 5e-3 with a 2 ns (fast) or 8 ns (slow) maximum
step, which carried one 100 us run through; the cause is not found, and every row whose runs still
stop is listed in signoff/pending.
