# Bastrel

Bastrel is a 1.2 V second-order switched-capacitor delta-sigma modulator on IHP SG13G2 for the ECG and
bioimpedance channel of a wearable patch. It is built on two unity-gain-reset (UGR) integrators, in
which the OTA is closed on itself through a switch during reset instead of through floating switches,
so that every switch has one terminal at a rail, a reference or a summing node and works at 1.1 V. A
level-shift capacitor on each summing node lifts the source of the reset switch to keep it above
ground, which integrator 1 does not yet hold at ff_hot (sumnode rows below). The input is single-ended
from a 10 kOhm source over 0.2 to 1.0 V (full scale 0.4 V peak about 0.6 V), the references are 0.2
and 1.0 V, and the output is a 1-bit stream at fs. Fast mode runs fs = 1.024 MHz for a 2 kHz band,
slow mode fs = 256 kHz for 500 Hz with a quarter of the bias, both at an OSR of 256.

```
 vin -10k-> [sampler] -C_S1-> (S1)--C_C1--(N1)-[OTA1]--(O1)--C_S2--> [dac2]-(S2)--C_C2--(N2)-[OTA2]--(O2)--> [comparator] --> bit
            vrefp, vrefn         |  X1--C_I1--O1                            |  X2--C_I2--O2              vth      |
                                 |  X1--C_L1--P1                            |  X2--C_L2--P2                       |
                          [ugr1] S_U1 O1-N1, S_Z1 S1-vlo, S_R1 X1-S1   [ugr2] likewise; C_D2 from vrefp, vrefn, vss |
 clk (fs) --> [clockgen] --> ordered phases, clear, sclk -------------------------------------------------------+
 slow ------> [bias] --> ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk, vcm 0.30 V, vlo 0.30 V, vth 0.30 V, ready
```

The technique follows J. Inoue and H. Matsumoto, "Low-Voltage Switched-Capacitor Integrators and their
Application" (Miyazaki University), sections 2 to 5, and M. Keskin, U. Moon and G. C. Temes, "A 1-V
10-MHz Clock-Rate 13-Bit CMOS Delta-Sigma Modulator Using Unity-Gain-Reset Opamps", IEEE JSSC 37(7), 2002.
The design itself and its phases are in `doc/design.rst`, the review of the plan in
`doc/design_review.rst` and the design failures met so far in `doc/failures.rst`.

## Results

Figures from `signoff sim signoff/bastrel.toml BENCH` runs made on 2026-12-24 and 2026-12-25, one
bench at a time, at tt, ss_cold and ff_hot unless a corner is named. Every analog block is simulated
from its transistor schematic with estimated wire loads, except integrator 1's capacitor array (caps1)
and OTA1, which are drawn and simulated from their extraction. No figure comes from a model, and the
sampler is not drawn yet. The worst corner is given, and the run folder under `build/exp/` is named.
`bash .ci/run` repeats every row in one `signoff run`.

| row | limit | figure | corner | kind | run | status |
|---|---|---|---|---|---|---|
| sumnode_fast, sumnode_slow | >= 50 mV | fails: S1 -25.4 mV fast, 15.3 mV slow (settle bench); about -33 mV in both modes through steps of +-0.8 FS (whole-modulator decks not committed) | ff_hot | transistors, caps1 and OTA1 extracted | grid1 (slow), integrator1 configuration (fast) | unmet, listed |
| dc | +-2 % FS | not measured since the phase changes | | transistors | | over its 12-minute limit; see below |
| func_wide, func_slow | +-2 % FS | not measured | | transistors | | over its 12-minute limit |
| settle_fast | <= 300 ns | 280.8 ns (214.2 at tt, 214.0 at ff_hot) | ss_cold | transistors, caps1 and OTA1 extracted | grid1, CI run of 94acafa | met |
| settle_slow | <= 1200 ns | 734.7 ns (515.3 at tt, 402.6 at ff_hot) | ss_cold | transistors, caps1 and OTA1 extracted | grid1, CI run of 94acafa | met |
| noise_fast | <= 10 uVrms | 8.13 uVrms at tt; 9.37 at ff_hot with OTA1 from its schematic | tt, ff_hot | schematic estimate | mrg_noise, noise_rsh | met |
| noise_slow | <= 10 uVrms | 8.42 uVrms at tt; 9.46 at ff_hot with OTA1 from its schematic | tt, ff_hot | schematic estimate | mrg_noise, noise_rsh | met |
| offset | +-1 mV, 3 sigma | 0.08 to 0.42 mV on 30 samples, mean + 3 sigma 0.46 mV | tt | transistors, caps1 and OTA1 extracted | off30b | met |
| power | <= 150 uW | not measured on the committed bench; 131.6 uW on a deck with forced timepoints on every phase edge | tt | transistors, caps1 extracted | f2_power_tt | whole-modulator run over its limit |
| stab_fast, stab_slow | >= 50 deg | 81.2 deg, 57.5 deg | ff_hot | transistors, OTA1 extracted | mrg_stab | met |
| startup | <= 20 us | 0.39 us | ss_cold | transistors | earlier CI run | met |
| sndr_fast, sndr_slow, agree | | | | model | | model not built |
| dec_* | | | | logic | | decimator not built |

settle_fast and settle_slow are timed on integrator 1's largest steps (vin 0.95 V against vrefn and
0.28 V against vrefp, from the clear state, and 0.95 V again from y1 near 0.60 V), from the fall of
clk until O1 stays within 0.1 % of the step of its value at the end of p2. Timed against 0.1 % of each
cycle's own step instead, both rows fail. In slow mode at ff_hot O1 moves at -0.10 to -0.13 mV/us late
in every p2, whatever the step, which is about 1.2 nA onto C_I1, so a step of 79 to 95 mV enters 0.1 %
of itself only after 1.15 to 1.32 us. In fast mode at ss, 1.3 V and -10 C a step of 133 mV takes 301
ns. Against 0.1 % of the largest step every cycle of those runs settles within 426 ns in slow mode and
288 ns in fast mode (settle bench with every cycle timed, deck not committed).

Whole-modulator runs are over their limit. At the configuration's chgtol of 1e-16 a cycle takes 6400
to 6800 Newton iterations, about an hour for the 168 cycles of a dc run (the budget is 10 CPU-minutes),
and at +0.5 FS at tt a run still stopped at 108.6 us. At the default chgtol the runs stop on a long
step across a clock-generator phase edge; with forced timepoints on all 22 phase edges, four dc runs
on decks that set chgtol themselves (not committed) reached their end with every decision agreeing
(tt +0.5 FS -0.144 % FS, tt -0.5 FS 0.000 %, ss_cold +0.5 FS +0.048 %, ff_hot +0.5 FS -0.144 %) at
30 to 45 CPU-minutes each, most of it spent on the clock generator's own edges. The traces, the
costs and what was tried are in `doc/failures.rst`. Each whole-modulator bench is limited to 12
minutes and its rows stay in `signoff/pending`.

The offset bench still runs twice per sample, a first run to find the edge at which clear falls and
then the measured run; attempts to run it once are in `doc/failures.rst`.

The clock generator and sampler benches have no locked row, so `signoff run` skips them; `make blocks`
runs them at the three corners. The clock generator makes no order or clear error, and holds S_U1 47
to 60 ns after S_Z1, with its smallest gap 2.8 ns at ff_hot (clockgen bench at the three corners, run
fin_clockgen). With bit held, no sampler node falls below -33 mV at the three corners (sampler bench,
runs smp_fix and smp_held), and `make blocks` fails below -50 mV. With bit changing every cycle, as in
the modulator, the middle nodes of the reference-select stacks fall below that bound, to -155 to -197
mV (run smp_bit, deck not committed), which the sampler bench does not see because it holds bit
(`doc/failures.rst`, listed as sampler_stack). The layouts of caps1 and OTA1 (below) pass the
sign-off's DRC and LVS, and the project's own measure (`layout/rules.py`) of LU.b, of wide-line
spacing and of every via from Via1 to TopVia2 lying wholly on both metals it joins, which the kit's
deck, and so the sign-off's DRC, does not flag for a via that lies wholly off its metal.

![caps1 layout](doc/caps1_layout.png)
![OTA1 layout](doc/ota1_layout.png)

Rows that are unmet or not built are listed with their reasons in `signoff/pending`, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| vin | input | signal, 0.2 to 1.0 V, from 10 kOhm |
| vrefp, vrefn | input | references, 1.0 V and 0.2 V |
| clk | input | fs, 50 % duty; p2 is its low half |
| slow | input | high for slow mode (quarter bias) |
| bit | output | bitstream, 1 when the input is above the feedback level |
| sclk | output | bit clock; bit is stable at its rising edge |

## Tools

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
numpy, pytest and matplotlib, and `signoff`, the sign-off command installed on the machine, which runs
every bench at every corner and judges each figure against `signoff/bastrel.limits.toml`. Only a last
line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

```
make run        # the dc bench at tt (three DC inputs); plots the last cycles of the zero-input run
make check      # unit tests, the block benches without a row, then signoff run on each configuration
make crossings  # the short block benches at the corner crossings, outside CI (doc/crossings.rst)
```

`bash .ci/run` installs the Python packages and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block; integrator1, integrator2 and bastrel hold instances only |
| bench/ | ngspice testbenches and the measurement scripts they call |
| layout/ | the klayout.db script that draws caps1 and OTA1, and the own measure of two layout rules |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, planted faults in tests/faults/ |
| doc/ | design notes, design review, failures, plots |
