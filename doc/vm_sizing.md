# Sizing the phase shifter

`quevra size vm` turns `specs/vm.toml` into `build/vm/sizing.toml`. This page describes the circuit that the sizing is written for, how each size is fixed, how the wiring of the layout is counted, what the sizing predicts at the seven corners, and how the prediction compares with ngspice.

## The circuit

The array and its filter follow the plan. Every unit cell stacks a tail, a pair and three NMOS steering switches on each pair drain: one to the output of the same sign (gate `p`), one to the output of the opposite sign (gate `n`) and one to vdd (gate `d`). The block's logic decodes the sign and magnitude bits into these lines, exactly one high per bit, with static CMOS gates: an inverter makes `d` from the magnitude bit, and two-input NORs make `p` from the sign and `d`, and `n` from the sign's complement and `d`. The two switches that drain into one output share one drain diffusion, and so do the two dump switches. Each phase of the two-stage RC polyphase filter drives 15 pair gates, and the filter is held at the gate bias through two bias resistors behind the coupling capacitors. The 30 units, 2 spares and a ring of 28 dummy units sit in a 6 by 10 grid in the common-centroid order of `src/centroid.rs`.

The bias holds the load drop nearly constant over the corners.

| part | what it does |
|---|---|
| constant-gm core | MN1 (one finger) and MN2 (four fingers) with Rs, and a resistor Rt in both source legs. The lift I Rt rises with temperature while VGS1 falls, so the diode voltage Vn at MN1's gate stays within a few percent over the corners. The core is always on. |
| start-up | a long PMOS whose gate is Vn, and an NMOS that pulls the PMOS gates low while the core is off |
| converter | an always-on amplifier forces Vn across two rppd resistors in series through one PMOS mirror finger. Its current sets the mirror gate x3, and the point between the two resistors is the tail-VDS target. |
| PMOS mirrors | fingers of 2 um at L = 0.5 um copy the converter current. Each enabled mirror's switch sits on its drain side. |
| tail-line master | a tail and a pair like a unit's, fed by the master mirror, with the pair's drain on the tail gate. Its tail VDS is held at the array's, so every array tail copies its current. |
| replica | at 1/25 of a unit's current. Its tail copies a diode fed by gated fingers and a trickle, and its pair drains into a switch whose gate and drain sit at vdd, so its pair drain sits where the array's do. |
| error amplifier and follower | a PMOS pair compares the replica's tail VDS with the target, and a PMOS source follower drives the gate bias of the pairs and the filter |

The unit current follows Vn over an rppd resistor, so it scales as 1/R, and the load drop, I times an rppd load, holds at every corner. A constant-gm bias would instead make the hottest corner carry the most current, which fixes the load for every corner and leaves the cold corners short of gain. The first sizing of this project used that bias and missed gain_fs at ss_hot by 0.35 dB in a schematic .ac. The change was reviewed before it was adopted (see the design review record, section Review of the V/R bias).

When `en` is low the master and the array tails are off, the replica runs on its trickle, and the loop holds the gate bias near its active value; at ss_hot the measured droop is 0.154 V, past the spec's 0.15 V (below). The core and the converter run on at about 3.4 uA.

Note that an enable switch on a mirror's source side would cut the mirror's current by gm/ID times the switch's drop, which is 17 percent for 7 mV in weak inversion. The switches therefore sit on the drain side.

## The procedure

Each step fixes one figure from the gm/ID tables at tt, 27 C:

1. The wiring of the array is estimated (next section), and the gain chain carries it.
2. The pair width gives the spec's gm/ID at half a unit's current. The tail and the switch widths follow from their own gm/ID.
3. The core current is set to 0.45 of the spec's core budget per branch, so that the core and the converter together stay within it. Rt lifts the core by 0.3 V at tt, and Rs solves VGS1 = VGS2 + I Rs at that current.
4. The converter's resistors carry the core's current at tt, and their lower share is raised until the worst corner keeps the tail-VDS floor plus 30 mV.
5. The mirror finger counts are scaled until the master, replica and follower carry their intended currents at tt.
6. The load resistor is the largest that keeps the output common mode and the steering switch's VDS at every corner.
7. The gates that drive the decoded lines are sized for the largest line, bit 3's, which takes two switch gates in each of 8 units and runs across the array like a phase line. The driver's saturation current at tt must swing that load by half the supply in 0.5 ns, and the NOR's series PMOS are twice the inverter's.
8. The bias model then predicts every corner. It solves the core, converter, mirrors, master, replica and array at each device's own VDS and VSB, reading a device of any finger width between the tables of the two nearest widths. The core's two legs are solved at their own currents, because the start-up kick's leakage and the PMOS copy's larger VSD put a few percent between them. The array unit is solved at code 15, 15, at the full-scale code and with its current dumped into vdd.
9. The gain chain is taken at the full-scale code. The pair drain and the output are solved together: the pair drain carries the pair's drain and gds, the three switch sources and its wiring, the switch that is on couples it to the output by its source transconductance and its gds, and the output carries the load, two switch drains of every unit, its wiring and the 15 steering units' feedback. The filter is solved into a complex load on each phase: the 15 pair gates with their gate-drain capacitance multiplied by the swing at their drains, less the overlap that the 2-finger tables overstate for a pair of more fingers, and the phase-line wiring. The I phases see steering units and the Q phases units dumped into vdd. The pair's gate-drain capacitance (0.47 fF/um) and the overlap at a device's ends (0.72 fF) are fixed values from an ngspice .op of the pair at L = 0.13 um.

These steps run for unit currents from the spec's value down to half of it, and the model keeps the current whose worst corner has the most predicted gain. That choice is only where the search starts.

## Wiring

The wiring is a routed estimate until the array is drawn. Each value is the length of the tracks that the array needs, from the active grid (4 rows by 8 columns), the spec's tile pitch (8 um by 12.5 um) and the spec's layers, times the capacitance per um of that layer from the kit's Magic extraction rules. A line's capacitance per um counts its area, its fringe on both edges and a neighbour on each side at the given spacing, with the neighbours taken as ground.

| node | track | capacitance |
|---|---|---|
| each pair drain | 8 um of Metal2, 0.3 um wide at 0.3 um space (382 aF/um) | 3.06 fF |
| each tail node | 4 um of the same | 1.53 fF |
| each output node | along each active row, 9 tiles of 8 um, and a spine of 5 tiles of 12.5 um, on Metal5 0.5 um wide at 8 um space (71.9 aF/um), with a 2 um Metal2 stub at each of 30 units | 48.1 fF |
| each phase line | the same track, with stubs at its 15 units | 36.7 fF |

The sizing file holds each value with the text that says how it was made (`[block.wiring]`), and the tile and tracks that the search kept (`[block.layout]`), so the drawn array can be held to the 8 um spacing that the margin needs. `quevra size vm --wiring FILE` reads extracted values instead, once the array is drawn.

### Extracted wiring

Once the array is drawn, `make wiring` extracts `vm_array` with `signoff extract` and writes `specs/vm_wiring.toml` with `quevra wiring vm`. With `parasitics = "rc"` the flat netlist holds every capacitor that Magic found, and signoff names the pieces of a resistive net NET__*. The figure of a net is the sum of every capacitor on any of its pieces. A coupling capacitor between two nets counts for both, and a capacitor between two pieces of one net is left out. The stack nodes are found by the pair transistors, because signoff names the inner nets of units that it cannot tell apart by their place (`net_4_06_5_025`) rather than by their instance (`xui0_0_da`). A net on the channel of a transistor gated by one phase line is a pair drain, and a net under both lines of a pair is a tail. The spare and dummy units, whose gates are on vss, are left out, so the 30 units on the phase lines give 60 pair drains and 30 tails.

| key | figure |
|---|---|
| `pair_drain_ff` | the largest pair drain (da or db) |
| `tail_ff` | the largest tail |
| `output_ff` | the larger of outp and outn |
| `phase_ff` | the largest of ph0, ph90, ph180 and ph270 |

The `[nets]` table holds every phase line and output, the count and the least, mean and largest of the pair drains and of the tails, and the asymmetry ((largest - least) / least, in percent) of the phase lines and of the outputs. `quevra size vm` refuses a `[nets]` table that does not agree with the four values. Every figure is placed to ground in the .ac check. Note that a capacitor between da and db, or between outp and outn, is counted once on each node, although the differential signal loads each node with twice its value.

With `--wiring`, `quevra size vm` also makes the routed estimate. After the search it runs the final sizes once more with the estimate's wiring at every corner, prints both margins at each corner, and records the least margin of each with its corner, beside the estimate's four values, in `[block.wiring_compare]`. The search itself runs on the extracted wiring alone.

`make wiringcheck` extracts the array again into `build/vm/wiring.toml` and fails when any of the four values differs from `specs/vm_wiring.toml` by more than 3 percent.

## The search

The model steers the search and ngspice holds the margin. For each candidate `quevra size vm` writes the block's netlist with the wiring as capacitors and runs a schematic .ac at full-scale code. Starting from the model's choice, it tries each change of four steps at the worst corner first. When that corner rises by 0.02 dB or more it runs all seven corners, and it keeps the change only if the least gain over the corners rises by 0.02 dB or more too; the next change then follows the new worst corner. Commit 9c8af1c, `make build/vm/vm.spice`:

| step | change | worst corner's .ac | kept |
|---|---|---|---|
| start | the spec (switch gm/ID 10, 4 um line space, 0.4 pF, 100 uA) | ff_hot -2.71 dB (ss_hot -2.44 dB, tt -2.09 dB) | |
| switch gm/ID | 10 to 9 | -2.21 dB | yes |
| switch gm/ID | 9 to 8 | -1.94 dB, and ss_hot becomes the worst at -2.07 dB | yes |
| switch gm/ID | 8 to 7 | ss_hot -2.34 dB | no |
| line spacing | 4 um to 6 um | ss_hot -2.00 dB | yes |
| line spacing | 6 um to 8 um | -1.96 dB | yes |
| filter capacitance | 0.4 pF to 0.5 pF | -1.73 dB | yes |
| filter capacitance | 0.5 pF to 0.6 pF | -1.58 dB | yes |
| unit current | 100 uA to 110 uA | -1.57 dB | no |

A lower switch gm/ID makes the switch narrower (1.6 um at gm/ID 8 against 2.53 um at 10), which takes drain capacitance off the outputs and source capacitance off the pair drains. The .ac with the wiring in place then keeps this margin over the -3 dB limit:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| gain_fs, dB | -0.88 | -1.58 | -0.01 | -1.36 | -0.17 | -0.58 | -1.08 |
| margin, dB | 2.12 | 1.42 | 2.99 | 1.64 | 2.83 | 2.42 | 1.92 |

The least margin is 1.42 dB at ss_hot, against the least of 0.5 dB and the aim of 1.0 dB. The sizing keeps a unit current of 100 uA at tt.

## Predicted figures

Commits 8c5ed31 and 9c8af1c (the same sizing), `make build/vm/vm.spice`, which runs `quevra size vm --spec specs/vm.toml`:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| filter gain, dB | -7.18 | -7.30 | -7.06 | -6.98 | -7.43 | -7.19 | -7.18 |
| VGA gain, dB | 6.38 | 5.88 | 7.16 | 5.61 | 7.26 | 6.74 | 6.19 |
| gain_fs, dB | -0.80 | -1.42 | 0.10 | -1.36 | -0.17 | -0.46 | -0.99 |
| I/Q balance, dB | -0.029 | -0.027 | -0.021 | -0.028 | -0.036 | -0.029 | -0.029 |
| I/Q quadrature, deg | 90.27 | 89.59 | 89.17 | 89.34 | 89.74 | 90.27 | 90.26 |
| core current (diode leg), uA | 0.90 | 0.97 | 0.57 | 1.09 | 1.01 | 0.88 | 0.92 |
| converter current, uA | 0.90 | 1.02 | 0.81 | 0.84 | 0.99 | 0.93 | 0.87 |
| tail-VDS target, V | 0.238 | 0.245 | 0.233 | 0.245 | 0.233 | 0.245 | 0.230 |
| gate bias, V | 0.791 | 0.840 | 0.878 | 0.690 | 0.765 | 0.835 | 0.745 |
| gate-bias droop when disabled, V | 0.128 | 0.141 | 0.107 | 0.137 | 0.116 | 0.126 | 0.127 |
| unit current, uA | 100.1 | 112.9 | 89.6 | 93.4 | 110.2 | 103.9 | 96.6 |
| LSB pair gm, mS | 0.754 | 0.771 | 0.768 | 0.661 | 0.864 | 0.786 | 0.733 |
| tail VDS at 15, 15, V | 0.241 | 0.250 | 0.241 | 0.244 | 0.232 | 0.250 | 0.231 |
| pair VDS at 15, 15, V | 0.235 | 0.184 | 0.179 | 0.302 | 0.259 | 0.198 | 0.274 |
| switch VDS at 15, 15, V | 0.295 | 0.325 | 0.361 | 0.212 | 0.282 | 0.306 | 0.281 |
| output common mode at 15, 15, V | 0.771 | 0.759 | 0.782 | 0.759 | 0.774 | 0.755 | 0.786 |
| output-node capacitance, fF | 165.0 | 164.8 | 165.1 | 165.3 | 165.9 | 165.0 | 165.1 |
| gate load of an I phase, fF | 271.1 | 268.2 | 279.0 | 261.4 | 288.5 | 273.2 | 270.5 |
| gate load of a Q phase (units dumped), fF | 270.6 | 267.6 | 279.0 | 261.7 | 287.0 | 272.6 | 270.1 |
| supply current, mA | 3.14 | 3.53 | 2.81 | 2.93 | 3.45 | 3.25 | 3.02 |
| disabled current, uA | 5.05 | 5.36 | 3.81 | 6.60 | 6.01 | 5.12 | 5.00 |

The gate loads are the capacitive parts of the complex loads. The unit cell is a tail of 4.38 um in 2 fingers at L = 0.5 um, a pair of 8.64 um in 4 fingers and switches of 1.6 um in one finger, both at L = 0.13 um. The filter capacitors are 0.6 pF. The decoded lines' load is 77 fF, which the drivers (NMOS 0.3 um, PMOS 0.54 um, NOR PMOS 1.08 um) swing well inside 0.5 ns. The state table's radius is 14.174, with ideal RMS errors of 0.875 degrees and 0.162 dB.

The bias resistors are large: Rt is 333 kohm in each of two legs, and the converter's two resistors add up to 866 kohm, about 3 mm of 0.5 um rppd in all. Their area counts against the area stretch row once the block is drawn.

## Against ngspice

Commit 9c8af1c, `quevra opcheck vm`: 768 figures at tt, ss_cold, ss_hot and ff_hot, all within 10 percent. They include every tail current, the LSB pair's gm, the VDS of the tail, the pair and the switch that is on, and the level of every decoded line, each in the states 15, 15, full scale, and 15, 15 with both signs set. The largest difference is the disabled supply current at ff_hot, 5.85 percent above the prediction. The measured stack of one LSB unit:

| corner | code | tail VDS, V | pair VDS, V | switch VDS, V |
|---|---|---|---|---|
| tt | 15, 15 | 0.240 | 0.238 | 0.296 |
| tt | full scale | 0.241 | 0.252 | 0.494 |
| ss_cold | 15, 15 | 0.243 | 0.182 | 0.366 |
| ss_hot | 15, 15 | 0.248 | 0.192 | 0.332 |
| ss_hot | full scale | 0.249 | 0.205 | 0.531 |
| ff_hot | 15, 15 | 0.239 | 0.308 | 0.210 |

The gate-bias droop when disabled is 0.136 V at tt, 0.111 V at ss_cold, 0.154 V at ss_hot and 0.149 V at ff_hot. At ss_hot it is above the plan's 0.15 V, although the sizing predicted 0.141 V, and `signoff/pending` keeps it open.

## The model against ngspice, and the quad stack

Commit 8c5ed31, `quevra study vm`, which runs a schematic .ac at full-scale code at every corner of the wired netlist, and of the same netlist with a commutating quad of switch-sized devices at the pair drains under one steering and one dump switch on each side. Both carry the same wiring, the quad's inner nodes the pair drain's:

| corner | predicted gain_fs, dB | folded stack .ac, dB | model less .ac, dB | quad stack .ac, dB |
|---|---|---|---|---|
| tt | -0.80 | -0.88 | 0.08 | -1.87 |
| ss_hot | -1.42 | -1.58 | 0.16 | -3.68 |
| ss_cold | 0.10 | -0.01 | 0.11 | -1.47 |
| ff_hot | -1.36 | -1.36 | -0.01 | -2.26 |
| ff_cold | -0.17 | -0.17 | 0.00 | -1.01 |
| sf | -0.46 | -0.58 | 0.12 | -1.91 |
| fs | -0.99 | -1.08 | 0.09 | -1.93 |

The model reads within 0.16 dB of the .ac at every corner. The folded stack leads the quad stack by 0.84 to 2.10 dB, most at ss_hot, where the quad devices at this switch gm/ID have the least overdrive and the quad's second node costs the most.

The model came to this by a split of the .ac. An earlier form of the gain chain, with a one-node pair drain, a purely capacitive gate load and shared drains counted twice, read 1.70 to 2.48 dB above the .ac of the same wired netlist. A probe on a copy of the crate, whose code is not kept, split that .ac at tt, ss_hot and ff_hot into the filter, 15 pair gm, the share of the pair current that reaches the output and the output node, and found these terms:

| term | what the earlier model left out | effect at tt, ss_hot, ff_hot |
|---|---|---|
| gate load on the filter | the pairs' gate-drain capacitance, which the swing at the pair drain multiplies (about 78 fF more per phase, and a real part), less 17 fF that the 2-finger tables overstate for a pair of more fingers | -0.60, -0.57, -0.58 dB |
| share at the pair drain | the pair's gds and the switch's own gds | -1.08, -1.47, -0.84 dB |
| output node | the tables' 2-finger switch already has a shared drain, so a factor for shared drains counted the sharing twice, and the 15 steering units' own output admittance | -0.57, -0.54, -0.69 dB |
| pair gm at ff_hot | the core's two legs do not carry equal currents | +0.41 dB at ff_hot |

The gain chain of step 9 and the core's legs of step 8 carry all four.

## How the bias was chosen

Before the V/R bias, three constant-gm designs were tried against the ss_hot gain, each checked by a schematic .ac:

| attempt | change | ss_hot gain_fs by .ac |
|---|---|---|
| 1 | switch gm/ID 12, 4 pF coupling, 0.4 pF filter | -3.54 dB |
| 2 | switch gm/ID 10, 6 pF coupling | -3.35 dB |
| 3 | switch gm/ID 8, 6 pF coupling, and the tail-VDS target held at 0.235 V by a source in the bench | -3.84 dB |

Attempt 1 is `quevra study vm --coupling 4 --filter 0.4 --check 4:0.4` on the spec of commit 76845f8, run from the working tree just after that commit. Attempt 2 is `quevra study vm --check 6:0.4,2:0.2` at commit a47601d. Attempt 3 is a netlist from `quevra study vm` at commit a47601d on a copy of the spec with switch gm/ID 8, run with the .ac deck of `src/size/study.rs` after the error amplifier's target input was moved to a source in the bench. Attempt 3's netlist is not in the repository. A copy of attempt 2's netlist with the quad devices shorted gained 1.8 dB at ss_hot, which shows what the quad in triode costs.
