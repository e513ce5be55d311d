# Bastrel

Bastrel is a 1.2 V second-order switched-capacitor delta-sigma modulator on IHP SG13G2 for the ECG and
bioimpedance channel of a wearable patch. It is built on two unity-gain-reset (UGR) integrators, in which
the OTA is closed on itself through a switch during reset instead of through floating switches, so that
every switch has one terminal at a rail, a reference or a summing node and works at 1.1 V. A
level-shift capacitor on each summing node keeps the source of the reset switch above ground in every
phase. The input is single-ended from a 10 kOhm source over 0.2 to 1.0 V (full scale 0.4 V peak about
0.6 V), the references are 0.2 and 1.0 V, and the output is a 1-bit stream at fs. Fast mode runs
fs = 1.024 MHz for a 2 kHz band, slow mode fs = 256 kHz for 500 Hz with a quarter of the bias, both at an
OSR of 256.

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

Figures from one whole run of `signoff run signoff/bastrel.toml` on 2026-12-24 (the command that CI
makes), at tt, ss_cold and ff_hot, on the schematic: every analog block as transistors, with estimated MIM
bottom-plate and wire loads. No figure comes from the model or from an extracted layout, since neither
exists yet. The worst corner is given.

| row | limit | figure | corner | kind | status |
|---|---|---|---|---|---|
| sumnode_fast | >= 50 mV | not measured | | transistors | simulator stop before the end of the step window |
| sumnode_slow | >= 50 mV | not measured | | transistors | simulator stop |
| dc | +-2 % FS | +130 % FS (1 of 9 runs) | ff_hot, -0.5 FS | transistors | unmet; 8 runs stopped |
| func_wide | +-2 % FS | +1.25 % FS (1 of 4 runs) | tt, -0.75 FS | transistors | met where it ran; 3 runs stopped |
| func_slow | +-2 % FS | not measured | | transistors | simulator stop |
| settle_fast | <= 300 ns | 252 ns | ss_cold | schematic, bench phases | met |
| settle_slow | <= 1200 ns | 856 ns | ff_hot | schematic, bench phases | met |
| noise_fast | <= 10 uVrms | 16.1 uVrms (14.1 at tt) | ff_hot | schematic estimate | unmet |
| noise_slow | <= 10 uVrms | 18.4 uVrms (13.9 at tt) | ss_cold | schematic estimate | unmet |
| offset | +-1 mV, 3 sigma | -0.23 mV | tt, 30 samples | transistors | met |
| power | <= 150 uW | 135 uW | tt | transistors | met |
| stab_fast | >= 50 deg | 65.9 deg | ff_hot | schematic | met |
| stab_slow | >= 50 deg | 57.3 deg | ff_hot | schematic | met |
| startup | <= 20 us | 0.39 us | ss_cold | schematic | met |
| sndr_fast, sndr_slow, agree | | | | model | model not built |
| dec_* | | | | logic | decimator not built |

The whole run took 21 minutes of wall time on 8 cores (126 CPU-minutes). A 100 us whole-modulator run at tt took
5.1 CPU-minutes in fast mode at the 2 ns maximum step, so a run of 160 cycles takes about 9, above the
5 minutes budgeted. Most whole-modulator runs still stop with 'timestep too small' at the top plate of C_S1
(`doc/failures.rst`), which is why most transfer and summing-node rows are not measured yet.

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
make run      # the dc bench at tt (three DC inputs); plots the last cycles of the +0.5 FS run
make check    # unit tests, then signoff run on each configuration in signoff/
```

`bash .ci/run` installs the Python packages and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block; integrator1, integrator2 and bastrel hold instances only |
| bench/ | ngspice testbenches and the measurement scripts they call |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, planted faults in tests/faults/ |
| doc/ | design notes, design review, failures, plots |
