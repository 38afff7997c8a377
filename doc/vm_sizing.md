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

`make` sizes the block on the wiring of the drawn array (next section). Without `--wiring` the sizing makes a routed estimate instead, and with it the estimate is kept for comparison. Each value of the estimate is the length of the tracks that the array needs, from the active grid (4 rows by 8 columns), the spec's tile pitch (8 um by 12.5 um) and the spec's layers, times the capacitance per um of that layer from the kit's Magic extraction rules. A line's capacitance per um counts its area, its fringe on both edges and a neighbour on each side at the given spacing, with the neighbours taken as ground.

| node | track | capacitance |
|---|---|---|
| each pair drain | 8 um of Metal2, 0.3 um wide at 0.3 um space (382 aF/um) | 3.06 fF |
| each tail node | 4 um of the same | 1.53 fF |
| each output node | along each active row, 9 tiles of 8 um, and a spine of 5 tiles of 12.5 um, on Metal5 0.5 um wide at 8 um space (71.9 aF/um), with a 2 um Metal2 stub at each of 30 units | 48.1 fF |
| each phase line | the same track, with stubs at its 15 units | 36.7 fF |

The sizing file holds each value with the text that says how it was made (`[block.wiring]`), and the tile and tracks of the spec (`[block.layout]`). The drawn array is not 8 by 12.5 um tiles with lines at 8 um space. Its tiles are 10.2 by 8.48 um, and its phase lines run on Metal5 0.3 um wide at a pitch of 2.12 um, so the estimate is a comparison only. The table above is for the spec's 4 um space, with which the kept sizes give 52.7 fF on each output and 41.3 fF on each phase line.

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

The drawn array of commit 7cf709d gives these values (`make wiring`, `specs/vm_wiring.toml`), with the routed estimate of the same sizes beside them:

| node | extracted | routed estimate at 4 um space |
|---|---|---|
| largest pair drain (mean of 60) | 4.86 fF (4.27 fF) | 3.06 fF |
| largest tail node (mean of 30) | 6.26 fF (6.13 fF) | 1.53 fF |
| output node, outp and outn | 78.9 and 83.2 fF | 52.7 fF |
| phase line, ph0, ph90, ph180 and ph270 | 73.5, 74.8, 75.2 and 75.1 fF | 41.3 fF |

Most of the difference lies in what the estimate leaves out. The Metal1 strips of each unit's sources and drains stand 0.3 um apart beside the Activ, so each output strip couples about 1 fF to the pair drains and the tail of its unit, 30 fF on each output in all. Each phase line runs 0.3 um wide at 2.12 um pitch next to two other phase lines, and crosses every output bus and Metal3 line of its row. `doc/vm_layout.md` gives the layout and each net's share.

## The search

The model steers the search and ngspice holds the margin. For each candidate `quevra size vm` writes the block's netlist with the wiring as capacitors and runs a schematic .ac at full-scale code. Starting from the model's choice, it tries each change of the steps at the worst corner first. When that corner rises by 0.02 dB or more it runs all seven corners, and it keeps the change only if the least gain over the corners rises by 0.02 dB or more too. The next change then follows the new worst corner. With the extracted wiring the line-spacing step is not tried, because the drawn lines do not follow the spec's spacing.

When the model misses gain_fs alone, the search starts from the model's best sizing and lets the .ac decide, because the .ac holds that figure. With the extracted wiring the model's best choice misses gain_fs at ss_hot, ff_hot and fs (-3.06, -3.66 and -3.11 dB), and the .ac at the start agrees within 0.21 dB. Commit 3c744b2, `quevra size vm --spec specs/vm.toml --wiring specs/vm_wiring.toml` (the recipe of `make build/vm/sizing.toml`):

| step | change | worst corner's .ac | kept |
|---|---|---|---|
| start | the spec (switch gm/ID 10, 0.4 pF, 100 uA) | ff_hot -3.64 dB (ss_hot -3.27 dB, tt -2.98 dB) | |
| switch gm/ID | 10 to 9 | -3.21 dB | yes |
| switch gm/ID | 9 to 8 | -2.96 dB | yes |
| switch gm/ID | 8 to 7 | ff_hot -2.85 dB, but ss_hot -3.20 dB | no |
| filter capacitance | 0.4 pF to 0.5 pF | ss_hot becomes the worst at -2.67 dB | yes |
| filter capacitance | 0.5 pF to 0.6 pF | -2.49 dB | yes |
| unit current | 100 uA to 110 uA | -2.40 dB | yes |
| unit current | 110 uA to 120 uA | -2.45 dB | no |

The .ac with the extracted wiring in place then keeps this margin over the -3 dB limit, beside the margin that the same sizes keep with the routed estimate at the spec's 4 um space (`[block.wiring_compare]`):

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| gain_fs, dB | -1.77 | -2.40 | -0.95 | -2.32 | -1.00 | -1.46 | -1.98 |
| margin, dB | 1.23 | 0.60 | 2.05 | 0.68 | 2.00 | 1.54 | 1.02 |
| margin with the estimate, dB | 2.10 | 1.41 | 2.98 | 1.62 | 2.79 | 2.40 | 1.90 |

The least margin is 0.60 dB at ss_hot, above the least of 0.5 dB and short of the aim of 1.0 dB (`quevra:tile:vm:wiring` in `signoff/pending`). The sizing keeps a unit current of 110 uA at the spec's point (104 uA at tt). Before the array was drawn, the same search on the routed estimate with lines at 8 um space kept switch gm/ID 8, 0.6 pF and 100 uA, with 1.42 dB at ss_hot (commit 9c8af1c).

## Predicted figures

Commit ea7b9db, `quevra size vm --spec specs/vm.toml --wiring specs/vm_wiring.toml`:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| filter gain, dB | -7.48 | -7.61 | -7.36 | -7.26 | -7.74 | -7.49 | -7.48 |
| VGA gain, dB | 5.72 | 5.33 | 6.49 | 4.86 | 6.69 | 6.09 | 5.53 |
| gain_fs, dB | -1.76 | -2.28 | -0.87 | -2.40 | -1.05 | -1.40 | -1.95 |
| I/Q balance, dB | -0.020 | -0.021 | -0.014 | -0.017 | -0.028 | -0.021 | -0.020 |
| I/Q quadrature, deg | 90.26 | 89.57 | 89.16 | 89.33 | 89.72 | 90.26 | 90.25 |
| core current (diode leg), uA | 0.90 | 0.97 | 0.57 | 1.09 | 1.01 | 0.88 | 0.91 |
| converter current, uA | 0.90 | 1.02 | 0.81 | 0.84 | 0.99 | 0.93 | 0.87 |
| tail-VDS target, V | 0.238 | 0.245 | 0.233 | 0.245 | 0.233 | 0.245 | 0.230 |
| gate bias, V | 0.787 | 0.836 | 0.874 | 0.687 | 0.762 | 0.832 | 0.742 |
| gate-bias droop when disabled, V | 0.127 | 0.140 | 0.106 | 0.136 | 0.115 | 0.125 | 0.126 |
| unit current, uA | 104.4 | 117.5 | 93.6 | 97.4 | 115.1 | 108.3 | 100.8 |
| LSB pair gm, mS | 0.786 | 0.806 | 0.804 | 0.689 | 0.902 | 0.821 | 0.765 |
| tail VDS at 15, 15, V | 0.238 | 0.247 | 0.239 | 0.242 | 0.230 | 0.248 | 0.229 |
| pair VDS at 15, 15, V | 0.239 | 0.188 | 0.183 | 0.306 | 0.263 | 0.202 | 0.277 |
| switch VDS at 15, 15, V | 0.293 | 0.324 | 0.359 | 0.211 | 0.281 | 0.305 | 0.280 |
| output common mode at 15, 15, V | 0.771 | 0.759 | 0.781 | 0.759 | 0.773 | 0.755 | 0.786 |
| output-node capacitance, fF | 203.2 | 202.9 | 203.2 | 203.4 | 204.1 | 203.2 | 203.3 |
| gate load of an I phase, fF | 317.0 | 314.2 | 325.3 | 306.5 | 335.3 | 319.3 | 316.2 |
| gate load of a Q phase (units dumped), fF | 317.4 | 314.3 | 326.1 | 307.9 | 334.8 | 319.5 | 316.8 |
| supply current, mA | 3.27 | 3.68 | 2.93 | 3.05 | 3.60 | 3.39 | 3.16 |
| disabled current, uA | 5.05 | 5.37 | 3.81 | 6.66 | 6.01 | 5.12 | 5.00 |

The gate loads are the capacitive parts of the complex loads, and they and the output-node capacitance include the extracted wiring. The unit cell is a tail of 4.58 um in 2 fingers at L = 0.5 um, a pair of 9.02 um in 4 fingers and switches of 1.675 um in one finger, both at L = 0.13 um. The sizing now draws the pair in an even number of fingers and each switch in one finger, as the array tile needs. The filter capacitors are 0.6 pF. The decoded lines' load is 117 fF, which the drivers (NMOS 0.375 um, PMOS 0.825 um, NOR PMOS 1.65 um) swing well inside 0.5 ns. The state table's radius is 14.174, with ideal RMS errors of 0.875 degrees and 0.162 dB.

The bias resistors are large: Rt is 333 kohm in each of two legs, and the converter's two resistors add up to 866 kohm, about 3 mm of 0.5 um rppd in all. Their area counts against the area stretch row once the block is drawn.

## Against ngspice

Commit ea7b9db, `quevra opcheck vm`: 768 figures at tt, ss_cold, ss_hot and ff_hot, all within 10 percent. They include every tail current, the LSB pair's gm, the VDS of the tail, the pair and the switch that is on, and the level of every decoded line, each in the states 15, 15, full scale, and 15, 15 with both signs set. The largest difference is the disabled supply current at ff_hot, 6.08 percent above the prediction. The measured stack of one LSB unit:

| corner | code | tail VDS, V | pair VDS, V | switch VDS, V |
|---|---|---|---|---|
| tt | 15, 15 | 0.238 | 0.241 | 0.294 |
| tt | full scale | 0.239 | 0.255 | 0.492 |
| ss_cold | 15, 15 | 0.241 | 0.185 | 0.363 |
| ss_hot | 15, 15 | 0.246 | 0.195 | 0.330 |
| ss_hot | full scale | 0.247 | 0.208 | 0.529 |
| ff_hot | 15, 15 | 0.237 | 0.310 | 0.208 |

The gate-bias droop when disabled is 0.131 V at tt, 0.108 V at ss_cold, 0.145 V at ss_hot and 0.140 V at ff_hot, within the plan's 0.15 V at every corner. The sizing predicted 0.140 V at ss_hot. Before the array was drawn the droop at ss_hot was 0.154 V (commit 9c8af1c). No check in `make check` holds the measured droop to 0.15 V yet, so `signoff/pending` keeps the row open.

## The model against ngspice, and the quad stack

Commit ea7b9db, `quevra study vm`, which runs a schematic .ac at full-scale code at every corner of the wired netlist, and of the same netlist with a commutating quad of switch-sized devices at the pair drains under one steering and one dump switch on each side. Both carry the same extracted wiring, the quad's inner nodes the pair drain's:

| corner | predicted gain_fs, dB | folded stack .ac, dB | model less .ac, dB | quad stack .ac, dB |
|---|---|---|---|---|
| tt | -1.76 | -1.77 | 0.01 | -2.94 |
| ss_hot | -2.28 | -2.40 | 0.12 | -4.58 |
| ss_cold | -0.87 | -0.95 | 0.08 | -2.55 |
| ff_hot | -2.40 | -2.32 | -0.08 | -3.46 |
| ff_cold | -1.05 | -1.00 | -0.05 | -2.00 |
| sf | -1.40 | -1.46 | 0.06 | -2.93 |
| fs | -1.95 | -1.98 | 0.03 | -3.04 |

The model reads within 0.12 dB of the .ac at every corner. The folded stack leads the quad stack by 1.00 to 2.18 dB, most at ss_hot, where the quad devices at this switch gm/ID have the least overdrive and the quad's second node costs the most. On the routed estimate of commit 8c5ed31 the model read within 0.16 dB and the folded stack led by 0.84 to 2.10 dB.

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
