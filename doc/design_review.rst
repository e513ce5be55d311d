Design review
=============

Each row gives a failing case found in the plan before design work began, in the second reading of
the plan, or during integration, with its severity, the fix and the run that covers it. Runs named by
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

Second review and integration
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - In fast mode with vin at +0.5 FS and the previous bit 0, C_S1 puts 1.2 pC on vlo. A 3 uA buffer
       would still slew when sampling ends and draw about 0.4 uA through C_S1 and the 10 kOhm source,
       a direct input error of up to 4 mV that depends on the bit.
     - costs margin
     - vlo is buffered on 11 pF. The kick of +-1.44 pC is 91 to 97 mV and the residue 280 ns later is
       0.1 mV at tt and 0.9 mV at ss_cold, but the slope is still 7 to 12 mV/us against the 1 mV/us
       aimed at, which through C_S1 is up to 0.24 mV on the 10 kOhm source. The sampled charge against
       vin for both bits is not benched yet, and the model that would carry the residue is not built.
     - open, listed in signoff/pending (vlo_kick)
   * - 12
     - Into p2, S_Z1 opened first while S_U1 still held N1, so C_S1 saw an AC ground through C_C1 and
       the charge of the input switch reached the integrator, about 0.83 mV at the input per fC,
       varying with vin.
     - blocks
     - The order into p2 is S_Z1, then S_U1, then the input switch, so S1 and N1 both float when the
       input switch opens.
     - clockgen bench (order_errors 0 at tt, ss_cold and ff_hot), dc and func_wide
   * - 13
     - With t_d 40 % long, p1 is 280 ns, and a 250 ns P2 ramp with a 4 MHz OTA2 left S2 about 78 mV low,
       so y2 lost 27 mV a cycle and y1 rose above OTA1's range at 1.1 V.
     - blocks
     - The P2 ramp is about 150 ns in fast mode, scaled by the same bias as t_d (16 x ib_drv2 on
       C_L2), and OTA2 sources 20 uA during it. Integrator 2's settling inside p1 has no bench of its
       own yet.
     - open, listed in signoff/pending (settle_int2); sumnode rows cover the summing nodes
   * - 14
     - With vth at 0.60 V, a difference-equation run from the clear state sent y1 to 1.14 V and y2 to
       2 V, and the 128-bit mean read -1.5 % FS at +0.75 FS.
     - blocks
     - vth is 0.30 V, the reset level of integrator 2, and the comparator has a PMOS input pair.
     - func_wide, dc, func_slow
   * - 15
     - The noise of the vcm generator and bias core, about 0.4 uV/rtHz, lies near every multiple of fs,
       where the double sampling does not cancel it; the first noise estimate read 109 uVrms.
     - blocks
     - vcm filtered by 0.5 Mohm and 10 pF, bypassed until ready, with a 4 uA generator.
     - noise_fast, noise_slow
   * - 16
     - Into p1, C_S2 left vlo after P1 had risen, while the lift of X1 held O1 about 1 V above y1 for
       some 20 ns, so integrator 2 gained about 0.07 V a cycle and OTA2 saturated.
     - blocks
     - C_S2 leaves vlo first in p1, before S_R1 opens and P1 rises.
     - clockgen bench (order_errors); dc, func_wide, sumnode rows
   * - 17
     - Into p3, the plate of C_D2 fell before S_Z2 held S2, and S2 and N2 reached -0.45 V.
     - blocks
     - S_Z2 closes before the plate of C_D2 falls.
     - clockgen bench (order_errors); sumnode_fast, sumnode_slow
