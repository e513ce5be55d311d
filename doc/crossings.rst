Corner crossings
================

The short block benches were run once, outside CI, at the crossings that the specification's ranges
allow, by ``make crossings`` (``signoff sim bench/crossings.toml``) on 2026-12-24. Every analog block
is simulated from its schematic, with caps1 from its extraction.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - stab fast / slow (deg)
     - noise fast / slow (uVrms)
     - startup (us)
     - clock generator
   * - ss_hot_low
     - ss, 1.1 V, 70 C, slow
     - 91.4 / 61.2
     - 8.29 / 8.60
     - 0.12
     - order 0, t_d 143 ns, least gap 11.8 ns
   * - ss_cold_high
     - ss, 1.3 V, -10 C, slow
     - 88.9 / 60.2
     - 7.29 / 7.51
     - 0.17
     - fails: t_d never ends (36 order errors)
   * - ff_hot_low
     - ff, 1.1 V, 70 C, fast
     - 84.7 / 58.7
     - 9.37 / 9.51
     - 0.00
     - order 0, t_d 83 ns, least gap 5.7 ns
   * - ff_cold_low
     - ff, 1.1 V, -10 C, fast
     - 83.7 / 57.5
     - 8.18 / 8.35
     - 0.03
     - order 0, t_d 117 ns, least gap 5.3 ns
   * - ss_fast_passives
     - ss, 1.1 V, -10 C, fast
     - 84.3 / 57.2
     - 8.04 / 8.38
     - 0.29
     - order 0, t_d 136 ns, least gap 9.3 ns
   * - ff_slow_passives
     - ff, 1.3 V, 70 C, slow
     - 88.6 / 62.2
     - 8.46 / 8.52
     - 0.00
     - order 0, t_d 145 ns, least gap 5.5 ns

One failure is open and listed in ``signoff/pending`` (crossings). At ss, 1.3 V and -10 C the t_d
ramp of the clock generator never reaches the trip of its inverter, so lat never falls and p1 never
starts. In the first run the stab and noise benches found no operating point at ss_cold_high and
ss_fast_passives. Their figures above come from a second run of those two benches at those two
crossings (``signoff sim bench/crossings.toml stab noise``), after slow mode was made a fresh circuit
in the stab bench and the solver got a 1 TOhm shunt on every node (doc/failures.rst).
``make crossings`` does not run the settle, offset and whole-modulator benches, the change of the
slow pin during a conversion or an input beyond the references. One settle run in fast mode at ss,
1.3 V and -10 C was made outside it (deck not committed) and is given in the README.

The sampler on its present edge order was run at the same crossings with bit held (sampler bench,
run smp_cross, folder not kept). Its lowest node lies at -24 to -30 mV, except gp at -39 mV at
ss_fast_passives, all within the 50 mV bound, and ss_cold_high gives no figure, since p1 never
starts there. With bit changing every cycle, as in the modulator, the middle nodes of the
reference-select stacks fall below that bound at tt, ss_cold and ff_hot (README), and that case was
not run at the crossings.
