Bastrel design
==============

Loop
----
Integrator 1 computes y1(n) = y1(n-1) + (C_S1/C_I1)(vin - vdac) with C_S1/C_I1 = 0.2, where vdac is
vrefp when the bit is 1 and vrefn when it is 0. C_S1 serves as input and DAC capacitor, so the DC gain
depends on vrefp - vrefn and on no capacitor ratio. Integrator 2 receives C_S2 (y1 - vcm) as O1
resets, and the ground-referenced charge C_D2 vref, so y2(n) = y2(n-1) + 0.1 (y1 - vcm) - 0.04 vref.
The comparator sets the bit when y2 is above vth. Because C_D2 is referenced to ground, y1 settles
near 0.54 V on average, and y2 near vth.

vth equals the reset level of integrator 2 (0.30 V), so that the loop starts from the clear state at
its own centre, and the first decision after clear is a tie. A difference-equation run keeps y1
within 0.32 to 0.75 V and y2 within 0.24 to 0.38 V through steps of +-0.8 FS only when that decision
is 0. On transistors it came out 1, and y1 has reached the ground rail through these steps at tt,
ss_cold and ff_hot (doc/failures.rst, start-up transient).

Unity-gain-reset integrator
---------------------------
Each integrator has four capacitors and three switches around its OTA. C_S samples, C_I integrates, and
C_C sits in series with the OTA's inverting input N. S_U closes the OTA on itself during reset, S_Z
holds the summing node S at vlo, and S_R joins the floating plate X of C_I to S outside reset. While
the OTA is reset, X floats and the lift capacitor C_L, driven by the plate P, lifts it, so the source of
S_R never falls below its held level. This is the level-shift capacitor of Inoue and Matsumoto,
section 3. C_C stores the OTA's offset and low-frequency noise against vlo during reset, and C_S1 samples
vin against the same node, so both cancel as in correlated double sampling (Inoue and Matsumoto,
section 5).

.. list-table::
   :header-rows: 1

   * - capacitor
     - integrator 1 (pF)
     - integrator 2 (pF)
   * - C_S
     - 2
     - 0.4
   * - C_I
     - 10
     - 4
   * - C_L
     - 6
     - 2.5
   * - C_C
     - 3
     - 1
   * - C_D
     -
     - 0.16

Phases
------
p2 is the low half of clk, so integrator 1 has T/2 to integrate (488 ns fast, 1.95 us slow). The high
half is split into p3, its first t_d (about 150 ns fast, four times longer in slow mode, set by the
ib_clk current), and p1, the rest.

.. list-table::
   :header-rows: 1

   * - phase
     - integrator 1
     - integrator 2
     - comparator and bit
   * - p1
     - reset and sample vin
     - integrate C_S2 and C_D2
     - bit steers C_D2
   * - p2
     - integrate, C_S1 to vrefp or vrefn
     - hold
     - bit steers C_S1; evaluates at the rising edge of clk
   * - p3
     - hold
     - reset
     - bit register transparent; nothing the bit steers is closed

The order of the edges at each phase change is part of the design:

- Into p1: S_R1 off, then P1 high, then S_R2 on and the plate of C_S2 onto S2, then S_Z1 and S_U1
  on, then the input switch on. Integrator 2 must listen before O1 falls.
- Into p2: S_Z1 off, then S_U1 off, then the input switch off, then S_R1 on with the ramp of P1
  starting at once, then the reference switch on. S1 and N1 both float before the input switch opens,
  so its charge does not reach the integrator (bottom-plate sampling).
- Into p3: S_R2 off, P2 high, S_Z2 on before S_U2, all at least 4 ns after clk rises, so O2 stays
  put while the comparator senses it.

At power-up the clock generator holds both integrators in clear (S_U, S_Z and S_R on, P low, bit 0)
until the bias block's ready output is high and two clock edges have passed.

Blocks
------
.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - bias
     - cascoded beta multiplier with start-up, five current sinks (x1/4 in slow mode), vcm from 4 uA into rhigh with a 0.5 Mohm and 10 pF filter bypassed until ready, vlo buffered on 11 pF, vth, ready
   * - ota
     - two-stage Miller OTA, PMOS input pair, capacitively coupled class-AB output PMOS
   * - ugr
     - S_U with a half-size dummy, S_Z, S_R with a dummy on S, lift-plate driver ramping at 16 ib_drv
   * - caps1, caps2
     - cap_cmim arrays in 0.5 pF units, bottom plates on the driven side
   * - sampler
     - bootstrapped NMOS input switch, reference switches with slow turn-on and fast turn-off
   * - dac2
     - switches of C_S2 (to S2 or vlo) and C_D2 (to vss, vrefp or vrefn)
   * - comparator
     - StrongARM with PMOS input pair, SR latch, bit register (D latch with clear)
   * - clockgen
     - gate-delay taps with MIM loads, current-starved t_d from ib_clk, clear counter

Bias currents with slow low: ib_ota1 4 uA, ib_ota2 1.5 uA, ib_drv1 4 uA, ib_drv2 1.25 uA,
ib_clk 1 uA. Each is sunk by the bias block from a diode-connected PMOS inside its consumer.

Layout
------
Integrator 1's capacitor array (caps1) is drawn by ``layout/integrator1.py`` with the kit's cmim
PCell. Its 42 units of 0.5 pF (18.2 um square) sit in six rows of seven, common-centroid by
construction (rows 4 to 6 are rows 1 to 3 turned by 180 degrees), inside a ring of 30 dummies whose
plates are shorted together on the driven top plate of C_S1. The sampler is not drawn yet.

The array is routed for charge, not for area. The summing node (C_S1's top plate and C_C1's bottom
plate) and the OTA input (C_C1's top plate) are held in p1, so any coupling from them to the lift
plate, the floating plate X or the OTA output moves a fixed charge into C_I1 every cycle. On the
offset bench the input-referred shift is about 1.0 mV for each fF from the OTA input to the lift
plate, 0.6 mV/fF from the summing node to the lift plate, 0.35 mV/fF from the OTA input to X and
0.2 mV/fF from the summing node to X. Coupling to the driven top plate only scales C_S1, so that net
is the shield:

- Bottom plates run on Metal4 in the channels between columns, each line only as far as its last
  unit. The lift plate and the OTA output leave upwards and the rest downwards, so that no line
  crosses a bus of the other group, and the summing-node line runs between two top-plate lines.
- Top plates run on TopMetal2 in the gaps between rows, the floating plate towards the right and the
  summing node and OTA input towards the left. The OTA input line has a summing-node line beside it
  on one side over its whole length, and on the other as far as the row's last summing-node drop (in
  three gap rows it runs on 35 to 70 um past that drop), and crosses every top-plate patch over a
  summing-node strip on TopMetal1, because its coupling to the top plate scales the integrator gain
  through C_C1. Top-plate shields stand between the two groups wherever they meet.
- Where a line of one group crosses a channel line of the other, a Metal5 patch on the top plate
  lies between them.

Extracted, the array couples about 0.5 fF from the summing node and 0.1 fF from the OTA input to the
lift plate, and 1.1 fF and 0.2 fF to X. It adds about 0.2 pF across C_S1 and 10 fF from the OTA input
to the top plate, which raise the integrator gain on the offset bench from about 0.205 to 0.26, and
about 0.35 pF to the OTA output.

OTA1 is drawn by the same script from the kit's MOS, tap, rhigh, rppd and cmim PCells, and covers
98 by 95 um. The NMOS mirror and output sink sit in two rows over one substrate tie at the bottom,
the input pair in its own well tied to tail above them, and the bias diode, tail and output source
in one vdd-well row above that. Each net has a Metal3 column in a channel right of the rows; the
three resistors lie right of the channel and the three capacitors in a row above everything. The
resistors are straight segments in series (rhigh of 25 um, ten for the tail filter and 24 for the
class-AB gate, in a vdd well because their bulk is vdd; rppd of 9 um, two for the zero), because a
bent PCell's length does not extract as drawn.

The input pair is the matched part. Each device is four parts of four fingers in two rows, ABBA over
BAAB, continuous with a two-finger dummy at each row end whose gate, drain and source go to tail.
The inn gates of both rows share one plate between the rows, and d1 takes the drain track next to
it, so that inn sees the diode node rather than d2. The inputs' columns run between the supply
columns. The mirror halves share a source in one row. Extracted, the wiring adds 355 fF in all,
15 fF on inn and 19 fF on inp (most of it to tail), 0.6 fF from inn to d2 and 1.8 fF between the
inputs.

.. image:: ota1_layout.png
