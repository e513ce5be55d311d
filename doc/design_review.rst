Design review
=============

Each row gives a failing case found in the plan before design work began, in the review of the
first whole-modulator build, or during integration, with its severity, the fix and the run that
covers it. Runs named by
row are those of ``signoff run signoff/bastrel.toml`` at tt, ss_cold and ff_hot unless a corner is
named. Rows whose runs still stop in the simulator are listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The clock generator asked for a clock at three times the sample rate. With the specified
       1.024 MHz clock the modulator sampled at 341 kHz (OSR 85), and the kT/C term alone rose to
       7.4 uVrms.
     - blocks
     - clk is taken at fs. p2 is the low half of clk, and a bias-timed delay t_d splits the high half
       into p3 and p1.
     - every modulator bench runs on 1.024 MHz or 256 kHz (``bench/modulator.inc``)
   * - 2
     - Integrator 2 through steps of +-0.8 FS wanted 1.2 to 1.37 V at its output, its lift capacitor
       fell short and its summing nodes reached -0.02 to 0.03 V at the corners.
     - blocks
     - Integrator 2 rescaled (C_I2 4 pF, C_S2 1 pF, C_D2 0.4 pF, C_L2 2.5 pF), S_R2 closes before O1
       falls and S_Z2 before S_U2.
     - sumnode_fast, sumnode_slow
   * - 3
     - OTA1 could not source the current that the P1 ramp pulls out of S1 (about 105 uA against 44 uA
       from a class-A stage), so S1 fell to -29 to -48 mV at ff_hot.
     - blocks
     - Class-AB output stage, P1 ramp of 110 ns, a1 = 0.2.
     - sumnode rows, settle_fast, settle_slow, stab rows
   * - 4
     - The start of p2 sent O1 to its floor while P1 was still high, and settling took 359 ns fast and
       1.38 us slow at ss_cold with the bias 30 % low.
     - blocks
     - The P1 ramp starts as S_R1 closes, and OTA1's GBW is set at ss_cold with slow passives.
     - settle_fast, settle_slow at ss_cold
   * - 5
     - S_U opens last, so its channel charge (about 1 fC on N1, 1 mV at the input) is not stored by
       the double sampling.
     - blocks
     - Half-size dummy on N clocked in antiphase, C_C1 raised to 3 pF.
     - offset (30 mismatch samples at tt), stab_fast, stab_slow
   * - 6
     - The name "reset switch" had been given to the switch from O to N, whereas the switch whose
       source the level-shift capacitor protects is the one between X and S.
     - blocks
     - Switches renamed S_R (X to S), S_U (O to N) and S_Z (S to vlo); the summing-node rows take
       S, N and X.
     - sumnode rows
   * - 7
     - A transient started from an operating point leaves about -9.6 pC on the X1 island, which 32
       discarded cycles do not flush (up to 3.7 % FS of DC error).
     - blocks
     - An on-chip clear holds both integrators until the bias is ready and two clocks have passed.
       Benches ramp the supply and decode only after the clear.
     - dc, func_wide, func_slow, sumnode rows
   * - 8
     - Recovering vlo to 1 mV within 150 ns needed a 23 to 45 uA buffer and broke the power row.
     - costs margin
     - vlo only has to keep the summing nodes up, because its error at the end of p1 reaches the
       integrator as a first difference.
     - power, sumnode rows
   * - 9
     - The noise bench as planned read about 20 % low, because the p1 sample is taken at unity gain and
       the whole capacitance of S1 and N1 was not counted.
     - costs margin
     - ``bench/noise.py`` takes both samples from .noise in their own configurations with their
       correlation, and measures the capacitance of S1 in the circuit.
     - noise_fast, noise_slow
   * - 10
     - The transistor rows imply about 30 whole-modulator runs of 160 cycles, close to the CI budget.
     - costs margin
     - Maximum time step set per mode, offset on integrator 1 alone, planted faults on block benches.
     - CPU time of one 160-cycle run and the wall time of CI, recorded in the README

Review of the first whole-modulator build
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - Most whole-modulator runs stopped with 'timestep too small'. A step across a regenerative edge
       gives the PSP model an iterate that overflows, and chgtol exceeded the charge of those few-fF
       nodes. reltol had been loosened to 5e-3.
     - blocks
     - reltol is 1e-3 in every deck and the options live in signoff/bastrel.toml. Forced timepoints run
       through the comparator decision, the t_d detector and both smp edges, and chgtol is 1e-16. dc at
       tt (-0.5, 0 FS) and ff_hot (-0.5 FS) then ran 168 cycles, but tt at +0.5 FS still stopped at
       108.6 us, and at the default chgtol ss_cold stops at 67.5 us on the top plate of C_S1. The
       settle benches met the same kind of stop where the hold detector of the clock generator trips
       and opens S_U1 after a long step (settle_slow at ff_hot). Timepoints 2 ns apart through the trip
       let them run to their end at every corner.
     - open, listed in signoff/pending (dc, func_wide, func_slow, sumnode rows, power)
   * - 12
     - The CPU budget of 5 minutes a run assumed default step control.
     - blocks
     - Not met. A run of 168 cycles at chgtol 1e-16 takes 33 to 36 CPU-minutes, so the 25 whole-
       modulator runs would take CI past its 120 minutes. Each such bench is capped at 12 minutes in
       signoff/bastrel.toml.
     - open, listed in signoff/pending; CI wall time in the README
   * - 13
     - At ff_hot 13 of 14 comparator decisions contradicted o2 - vth at a 2 ns step.
     - blocks
     - A 0.2 ns timepoint grid through every decision, and bench/bitstream.py fails a run with any
       registered bit that contradicts o2 - vth by more than 20 mV.
     - test_bitstream; dc at tt and ff_hot, 169 to 172 decisions with none contradicting
   * - 14
     - Into p1, P lifted X with S_R off and S_U not yet on, so O1 reached 1.74 to 1.81 V.
     - blocks (reliability)
     - S_U closes first (after S_Z), and P is lifted by a latched, current-limited driver with a soft
       start. O1 peaks at 1.02 to 1.05 V. P1 still dips to -69 mV (tt) and -100 mV (ff_hot), O1 to -133
       mV at the start of p2 at ff_hot, the top plate of C_S1 reaches 1.28 to 1.34 V on the first
       sample after clear, and a reference switch sees 1.45 V gate to channel.
     - lift bench at tt, ss_cold, ff_hot; the remaining excursions are listed (lift)
   * - 15
     - In p2 the reference step reached S1 while O1 was on its floor: S1 at 30 mV at ff_hot (y1 0.57 V,
       vin 0.95 V, bit 0).
     - blocks
     - Not fixed. With the present phases and P1 falling at 80 ib_drv, S1 falls to -20.6 mV in fast
       mode in that case at ff_hot (settle bench, OTA1 from its schematic; -25.4 mV with OTA1
       extracted), against 0.8 mV at 64 ib_drv. Traced: the join of X1 kicks S1 up and sends O1 to
       its floor within 3 ns, and the reference switch closes 3 ns after S_R1 (doc/failures.rst). A
       later reference, a smaller lift or a higher vlo were not tried.
     - settle bench (s1_step_min_mv), listed under the sumnode rows
   * - 16
     - Noise read 14.1 uVrms at tt against 10.
     - blocks
     - OTA1 is its own cell (ota1): pair 40u/1u at twice the current, C_c 1.6 pF, tail gate filtered.
       The vcm filter corner is 16 kHz. With the array extracted: 8.2/8.4 uVrms at tt, 9.4/9.5 at
       ff_hot (fast/slow).
     - noise_fast, noise_slow at every corner
   * - 17
     - The noise bench sat at a railed operating point, counted a charge that cancels, left out the top
       plate's kT/C and shared files between modes.
     - costs margin
     - Inductive dc paths with operating-point and gain assertions, the integrate sample on C_I1 less
       C_L1's share, the reset sample k V_N1 - V_top with the source noisy, files per mode.
     - test_noise; noise
   * - 18
     - The input switch opened before S_U1, so its charge landed in the sample.
     - blocks offset
     - S_Z1 opens at the fall of clk, S_U1 47 to 60 ns later from an rppd and MIM delay whose detector
       trips near vdd - \|vtp\|, then the input switch, S_R1 and the reference, half a gap apart.
     - clockgen bench (order_errors 0 at tt, ss_cold, ff_hot, make blocks); offset -0.20 mV at tt
       without mismatch
   * - 19
     - Paying for the noise change by switching off the vlo buffer, the driver reference or the vcm
       generator breaks the loop.
     - blocks
     - Trimmed only: the vlo buffer at half its bias (a third rang inside p1), the lift-driver
       reference 1 uA with larger mirror ratios. The power bench has not finished a run.
     - power, listed in signoff/pending
   * - 20
     - y2 rested on OTA2's floor over some step instants.
     - costs margin
     - C_S2 0.4 pF and C_D2 0.16 pF. A difference-equation run over step instants from cycle 32 to 400
       gives y2 0.18 to 0.40 V centred at 0.29 V, so vth stays at 0.30 V. OTA2 keeps 100 to 102 deg of
       margin with its output at 0.24 V.
     - stab (OTA2 at 0.24 V); sumnode rows
   * - 21
     - The sampler's bottom-plate switches conducted together and control nodes fell to -0.14 to -0.40
       V.
     - costs margin
     - Break-before-make through a transmission gate, gate precharged from vdd, slow gate edges, and g
       charged from the boost capacitor while bb is still grounded. With bit held the lowest node is
       -32 mV at tt, -31 mV at ss_cold, -27 mV at ff_hot. With bit changing every cycle, as in the
       modulator, the middle nodes of the reference-select stacks fall below -50 mV.
     - sampler bench with bit held (make blocks); the stacks are open, listed in signoff/pending
       (sampler_stack)
   * - 22
     - The offset bench fed OTA1 and vcm/vlo from ideal sources, and the clockgen bench was not run in
       CI.
     - blocks (rules)
     - The settle and offset benches run integrators 1 and 2 on their own bias block and clock
       generator (bench/stage.inc), the stab bench takes every current from a bias block, and make
       check runs the clockgen bench at three corners.
     - settle_fast, settle_slow, offset, stab; make blocks

Integration
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - In fast mode with vin at +0.5 FS and the previous bit 0, C_S1 puts 1.2 pC on vlo. A 3 uA buffer
       would still slew when sampling ends and draw about 0.4 uA through C_S1 and the 10 kOhm source,
       a direct input error of up to 4 mV that depends on the bit.
     - costs margin
     - vlo is buffered on 11 pF. The kick of +-1.44 pC is 91 to 97 mV and the residue 280 ns later is
       0.1 mV at tt and 0.9 mV at ss_cold, but the slope is still 7 to 12 mV/us against the 1 mV/us
       aimed at, which through C_S1 is up to 0.24 mV on the 10 kOhm source. The sampled charge against
       vin for both bits is not benched yet, and the model that would carry the residue is not built.
     - open, listed in signoff/pending (vlo_kick)
   * - 24
     - Into p2, S_Z1 opened first while S_U1 still held N1, so C_S1 saw an AC ground through C_C1 and
       the charge of the input switch reached the integrator, about 0.83 mV at the input per fC,
       varying with vin.
     - blocks
     - The order into p2 is S_Z1, then S_U1, then the input switch, so S1 and N1 both float when the
       input switch opens.
     - clockgen bench (order_errors 0 at tt, ss_cold and ff_hot), dc and func_wide
   * - 25
     - With t_d 40 % long, p1 is 280 ns, and a 250 ns P2 ramp with a 4 MHz OTA2 left S2 about 78 mV low,
       so y2 lost 27 mV a cycle and y1 rose above OTA1's range at 1.1 V.
     - blocks
     - The P2 ramp is about 150 ns in fast mode, scaled by the same bias as t_d (16 x ib_drv2 on
       C_L2), and OTA2 sources 20 uA during it. Integrator 2's settling inside p1 has no bench of its
       own yet.
     - open, listed in signoff/pending (settle_int2); sumnode rows cover the summing nodes
   * - 26
     - With vth at 0.60 V, a difference-equation run from the clear state sent y1 to 1.14 V and y2 to
       2 V, and the 128-bit mean read -1.5 % FS at +0.75 FS.
     - blocks
     - vth is 0.30 V, the reset level of integrator 2, and the comparator has a PMOS input pair.
     - func_wide, dc, func_slow
   * - 27
     - The noise of the vcm generator and bias core, about 0.4 uV/rtHz, lies near every multiple of fs,
       where the double sampling does not cancel it; the first noise estimate read 109 uVrms.
     - blocks
     - vcm filtered by 0.5 Mohm and 10 pF, bypassed until ready, with a 4 uA generator.
     - noise_fast, noise_slow
   * - 28
     - Into p1, C_S2 left vlo after P1 had risen, while the lift of X1 held O1 about 1 V above y1 for
       some 20 ns, so integrator 2 gained about 0.07 V a cycle and OTA2 saturated.
     - blocks
     - C_S2 leaves vlo first in p1, before S_R1 opens and P1 rises.
     - clockgen bench (order_errors); dc, func_wide, sumnode rows
   * - 29
     - Into p3, the plate of C_D2 fell before S_Z2 held S2, and S2 and N2 reached -0.45 V.
     - blocks
     - S_Z2 closes before the plate of C_D2 falls.
     - clockgen bench (order_errors); sumnode_fast, sumnode_slow
