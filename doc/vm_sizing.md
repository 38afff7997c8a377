# Sizing the phase shifter

`quevra size vm` turns `specs/vm.toml` into `build/vm/sizing.toml`. This page describes the bias circuit that the sizing is written for, how each size is fixed, what the sizing predicts at the seven corners, how the prediction compares with ngspice, and the gain shortfall that is still open.

## The circuit

The array and its filter follow the plan. Every unit cell stacks a tail, a pair, a commutating quad at the pair drains and cascode steering switches. Each phase of the two-stage RC polyphase filter drives 15 pair gates, and the filter is held at the gate bias through two bias resistors behind the coupling capacitors. The 30 units, 2 spares and a ring of 28 dummy units sit in a 6 by 10 grid in the common-centroid order of `src/centroid.rs`.

The bias is built as follows.

| part | what it does |
|---|---|
| constant-gm core | MN1 (one finger) and MN2 (four fingers) with Rs, and a resistor Rt in both source legs. The drop I Rt across Rt is the tail-VDS target. The core is always on. |
| start-up | a long PMOS whose gate is the core's diode node, and an NMOS that pulls the PMOS mirror gate low while the core is off |
| PMOS mirrors | fingers of 2 um at L = 0.5 um copy the core current. Each enabled mirror's switch sits on its drain side (see the note below). |
| tail-line master | a tail and a pair like a unit's, fed by the master mirror, with the pair's drain on the tail gate. Its tail VDS is held at the array's, so every array tail copies its current. |
| replica | at 1/16 of a unit's current. Its tail copies a diode fed by gated fingers and a trickle, and its pair, quad and switch drain to vdd, so its pair drain sits where the array's do. |
| error amplifier and follower | a PMOS pair compares the replica's tail VDS with the target, and a PMOS source follower drives the gate bias of the pairs and the filter |

When `en` is low the master and the array tails are off, the replica runs on its trickle, and the loop holds the gate bias within the spec's droop. The core runs on at about 3 uA.

Note that an enable switch on a mirror's source side would cut its current by gm/ID times the switch's drop, which is 17 percent for 7 mV in weak inversion. The first opcheck run showed exactly that, so the switches were moved to the drain side.

## The procedure

Each step fixes one figure from the gm/ID tables at tt, 27 C:

1. The pair width gives the spec's gm/ID at half a unit's current. The tail and the switch widths follow from their own gm/ID. The quad is as wide as the switch.
2. The core current is set to 0.75 of the spec's core budget per branch. Rs solves VGS1 = VGS2 + I Rs at that current, and Rt is raised until the worst corner keeps the tail-VDS floor plus 30 mV.
3. The mirror finger counts are scaled until the master, replica and follower carry their intended currents at tt.
4. The load resistor is the largest that keeps the output common mode and the steering switch's VDS at every corner.
5. The bias model then predicts every corner. It solves the core, mirrors, master, replica and array at each device's own VDS and VSB. The gain chain is the nodal solution of the filter into the gate load, times 15 pair gm into the output node, through the pair-drain and switch-source nodes of the cascode.

These steps run for unit currents from the spec's value down to half of it, and the current whose worst corner has the most predicted gain is kept.

## Predicted figures

Commit a47601d, `quevra size vm --spec specs/vm.toml` with the committed spec (switch gm/ID 10, 6 pF coupling, 0.4 pF filter):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| filter gain, dB | -5.99 | -6.05 | -5.84 | -5.91 | -6.12 | -5.99 | -5.99 |
| VGA gain, dB | 4.49 | 3.60 | 2.91 | 4.79 | 5.47 | 4.40 | 4.63 |
| gain_fs, dB | -1.50 | -2.45 | -2.93 | -1.12 | -0.65 | -1.58 | -1.37 |
| core current, uA | 1.50 | 1.66 | 1.03 | 1.67 | 1.64 | 1.47 | 1.51 |
| tail-VDS target, V | 0.308 | 0.310 | 0.230 | 0.382 | 0.301 | 0.303 | 0.310 |
| gate bias, V | 0.859 | 0.896 | 0.833 | 0.865 | 0.836 | 0.882 | 0.831 |
| gate-bias droop when disabled, V | 0.124 | 0.136 | 0.093 | 0.142 | 0.113 | 0.121 | 0.123 |
| unit current, uA | 60.7 | 65.7 | 40.9 | 68.8 | 67.3 | 59.6 | 60.8 |
| LSB pair gm, mS | 0.446 | 0.434 | 0.386 | 0.437 | 0.519 | 0.443 | 0.452 |
| tail VDS at 15, 15, V | 0.294 | 0.294 | 0.218 | 0.366 | 0.289 | 0.289 | 0.297 |
| pair VDS at 15, 15, V | 0.165 | 0.130 | 0.214 | 0.137 | 0.184 | 0.150 | 0.186 |
| quad VDS at 15, 15, V | 0.073 | 0.077 | 0.066 | 0.074 | 0.073 | 0.073 | 0.073 |
| switch VDS at 15, 15, V | 0.312 | 0.348 | 0.442 | 0.178 | 0.300 | 0.339 | 0.288 |
| output common mode at 15, 15, V | 0.844 | 0.849 | 0.939 | 0.754 | 0.845 | 0.851 | 0.844 |
| output-node capacitance, fF | 99.0 | 98.8 | 98.4 | 101.4 | 99.5 | 98.9 | 99.2 |
| gate load, all units to the outputs, fF | 118.1 | 116.1 | 115.7 | 120.7 | 125.0 | 117.8 | 118.3 |
| gate load, all units to vdd, fF | 117.5 | 115.4 | 115.6 | 119.4 | 124.5 | 117.2 | 117.8 |
| supply current, mA | 1.90 | 2.06 | 1.28 | 2.16 | 2.11 | 1.87 | 1.91 |
| disabled current, uA | 4.42 | 4.78 | 2.98 | 5.90 | 5.01 | 4.35 | 4.46 |

The disabled current splits into the core (2.1 to 3.3 uA), the replica trickle (0.44 to 0.79 uA, diode and stack together), the follower and amplifier trickles (about 0.35 uA each), and leakage, which reaches 0.77 uA at ff_hot. The state table's radius is 14.174, with ideal RMS errors of 0.875 degrees and 0.162 dB. The gain margin reached is 0.07 dB over the -3 dB limit at ss_cold, against an aim of 1.5 dB.

## Against ngspice

Commit a47601d, `quevra opcheck vm`: 308 figures at tt, ss_cold, ss_hot and ff_hot, all within 10 percent. The largest difference is the disabled supply current at ff_hot, 9.77 percent above the prediction. The model reads the trickle PMOS (0.7 um fingers) and the core NMOS (0.6 um fingers) from tables of 2 um fingers, and the narrower fingers carry about 20 percent more than the tables say. The measured stack of one LSB unit at code 15, 15:

| corner | tail VDS, V | pair VDS, V | quad VDS, V | switch VDS, V | droop when disabled, V |
|---|---|---|---|---|---|
| tt | 0.295 | 0.167 | 0.068 | 0.320 | 0.125 |
| ss_cold | 0.218 | 0.220 | 0.060 | 0.456 | 0.094 |
| ss_hot | 0.289 | 0.138 | 0.074 | 0.362 | 0.147 |
| ff_hot | 0.376 | 0.124 | 0.069 | 0.169 | 0.128 |

## Gain against capacitance

Commit a47601d, `quevra study vm --spec specs/vm.toml --check 6:0.4,2:0.2`. The plate area counts the two coupling capacitors and the eight filter capacitors. The predicted gain_fs:

| coupling, pF | filter, pF | plates, um2 | tt, dB | ss_hot, dB |
|---|---|---|---|---|
| 2 | 0.2 | 3716 | -3.13 | -4.13 |
| 2 | 0.4 | 4778 | -3.51 | -4.67 |
| 3 | 0.3 | 5579 | -2.39 | -3.39 |
| 4 | 0.3 | 6910 | -2.00 | -2.96 |
| 4 | 0.4 | 7441 | -2.05 | -3.09 |
| 6 | 0.2 | 9043 | -2.08 | -2.98 |
| 6 | 0.3 | 9574 | -1.61 | -2.53 |
| 6 | 0.4 | 10105 | -1.50 | -2.45 |
| 6 | 0.6 | 11168 | -1.50 | -2.51 |

The two points were checked by a schematic .ac of the block at full-scale code:

| coupling, pF | filter, pF | corner | predicted, dB | .ac, dB |
|---|---|---|---|---|
| 6 | 0.4 | tt | -1.50 | -1.99 |
| 6 | 0.4 | ss_hot | -2.45 | -3.35 |
| 2 | 0.2 | tt | -3.13 | -3.93 |
| 2 | 0.2 | ss_hot | -4.13 | -5.30 |

Gain rises with coupling up to 6 pF and with filter capacitance up to 0.4 pF, where the gate load stops mattering. More capacitance only costs area, so the spec takes 6 pF and 0.4 pF.

## The open gain shortfall

The model predicts 0.5 to 1.2 dB more gain than the schematic .ac. At the chosen point the .ac gives -3.35 dB at ss_hot, 0.35 dB short of the -3 dB limit. Splitting the .ac at ss_hot showed the filter 0.4 dB below the model and the VGA 0.8 dB below it. The VGA's loss sits in the two cascode nodes: a copy of the netlist with the quad devices shorted gained 1.8 dB, and a quad of twice the width lost 0.1 dB more.

Three designs were tried against the ss_hot gain, each checked by .ac:

| attempt | change | ss_hot gain_fs by .ac |
|---|---|---|
| 1 | switch gm/ID 12, 4 pF coupling, 0.4 pF filter | -3.54 dB |
| 2 | switch gm/ID 10, 6 pF coupling (the committed spec) | -3.35 dB |
| 3 | switch gm/ID 8, 6 pF coupling, and the tail-VDS target held at 0.235 V by a source in the bench, as a flat target would | -3.84 dB, with -2.97 dB at ss_cold |

The runs behind the table were these. Attempt 1 is `quevra study vm --coupling 4 --filter 0.4 --check 4:0.4` on the spec of commit 76845f8 (switch gm/ID 12), run from the working tree just after that commit. Attempt 2 is the study of commit a47601d above. Attempt 3 is `quevra study vm` at commit a47601d on a copy of the spec with switch gm/ID 8, whose netlist was then run with the .ac deck of `src/size/study.rs` after the error amplifier's target input was moved to a source in the bench. Attempt 3's netlist is not in the repository.

The third attempt shows that a target flat over the corners frees headroom at the hot corners, but not enough. The quad in triode costs the gain that the plan's first model did not count. That row stays open (`vm:spec:gain_fs`, `quevra:size:vm` in `signoff/pending`) until the topology or the model changes.
