# quevra

quevra sizes and lays out inductorless receive blocks for phased-array elements on IHP SG13G2 1.2 V CMOS. It draws every cell itself from the kit's layout rules, using only `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`, and writes each cell's SPICE netlist, GDS and LEF from one placement. Two blocks are planned: a 10-bit Cartesian vector-modulator phase shifter at 2.4 GHz (`vm`) and the baseband transimpedance amplifier behind a passive mixer (`tia`).

This release characterises the kit's 1.2 V transistors into gm/ID tables, sizes the phase shifter from its specification, writes the whole phase shifter's netlist and checks it against ngspice, and draws the VGA unit cell `vm_unit`. The layout of the whole phase shifter and the TIA are not built yet. What is still open is listed in `signoff/pending`.

## Setting up

You need the following on the machine:

| tool | use |
|---|---|
| Rust (cargo) | builds quevra |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, layout rules and the DRC deck |
| ngspice 45 | simulation of the benches |
| Magic and netgen | extraction and LVS |
| KLayout | the kit's DRC deck |
| `signoff` | the project's sign-off command |

On a fresh clone, two commands do everything:

```
make          # build quevra, characterise the kit, size the phase shifter and write its views
make check    # run the tests, rebuild every view from source and sign off both blocks
```

`make check` is the project's test command, and CI runs it through `.ci/run`. Only a last line of `SIGNOFF PASS` from `signoff` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the block is not signed off yet.

## Characterising the kit

```
quevra char --device sg13_lv_nmos --corners mos_tt,mos_ss,mos_ff --out build/gmid
```

The command sweeps one two-finger device per run in ngspice and writes one table for each finger width, corner and temperature, such as `build/gmid/sg13_lv_nmos.2um.mos_ss.-40C.txt`. `make` characterises both devices in one call, in fingers of 2, 1 and 0.3 um, at all five corners and the three default temperatures.

| option | meaning | default |
|---|---|---|
| `--device` | `sg13_lv_nmos`, `sg13_lv_pmos`, or both separated by a comma | required |
| `--corners` | any of `mos_tt`, `mos_ss`, `mos_ff`, `mos_sf`, `mos_fs` | all five |
| `--temps` | temperatures in C, -55 to 150 (write `--temps=-40,27` when the list starts with a minus sign) | -40,27,85 |
| `--lengths` | gate lengths in um, rising | 0.13,0.18,0.25,0.35,0.5,0.7,1.0 |
| `--fingers` | finger widths in um | 2,1,0.3 |
| `--out` | folder for the tables | required |
| `--workers` | parallel ngspice runs | one per core |

Each table holds every combination of L, VSB (0 to 1 V in 0.2 V steps), VDS (0.1 to 1.2 V in 0.1 V steps) and VGS (0 to 1.2 V in 25 mV steps). Voltages are magnitudes, so the PMOS table reads VSG, VSD and VBS in the same columns. The operating-point values come from the PSP model's own outputs.

| column | meaning |
|---|---|
| `id_w_ua_um` | drain current per width, uA/um |
| `gm_id_v` | gm/ID, 1/V |
| `gm_gds` | self-gain gm/gds |
| `ft_ghz` | transit frequency gm/(2 pi Cgg), GHz |
| `cgg_w_ff_um`, `cdd_w_ff_um` | gate and drain capacitance per width, fF/um |

The tables are plain text. Lines that begin with `#` hold the device, corner, temperature, width and row count, and the next line names the columns, so `pandas.read_csv(path, sep=" ", comment="#")` loads one. quevra's look-up interpolates in L, VDS and VSB between grid points and solves for VGS at the requested gm/ID on the strong-inversion side. A device of another finger width is read between the two nearest tables, linearly in the width, because narrow fingers carry noticeably less current than the 2 um tables say; a finger wider than 2 um reads the 2 um table. A query outside the tables is refused, never extrapolated.

Each worker runs ngspice with one thread in its own folder below `--out`/runs. When a run fails, quevra stops, names that folder and leaves it as it was, and no table is written. The command prints the wall time of the runs against their summed CPU time, and `doc/performance.md` records what one full characterisation took.

## Sizing the phase shifter

```
quevra size vm --spec specs/vm.toml
```

The command reads the block's specification, the gm/ID tables in `build/gmid` and the corners of `signoff/vm.limits.toml`, characterises rppd and cap_cmim at each corner in ngspice, and writes `build/vm/sizing.toml`. The bias that it sizes holds the load drop nearly constant over the corners: an always-on constant-gm core, whose diode voltage is flat to a few percent, is forced across an rppd resistor, and that current sets the tail currents through a tail-line master. A replica at a small share of a unit's current sets the gate bias of the pairs and the filter, so that the array's tails keep the tail-VDS target. `doc/vm_sizing.md` describes the circuit and what it reaches. It tries unit currents from the spec's value down to half of it and keeps the one whose worst corner has the most predicted full-scale gain. It prints a table of every corner: the gain chain, the operating point, the VDS of each stack device at code 15, 15, the output-node capacitance, the gate load on the filter and each part of the disabled current.

The sizing is refused, and nothing is written, when any corner misses one of these: gain_fs, the tail VDS of an array unit or of the replica, the pair's VDS, the steering switch's VDS, the output common mode, the disabled current, the core and replica trickle currents, the gate-bias droop when disabled, or the supply current. The message names each corner and figure. The gain margin reached is printed against the spec's aim.

| spec table | what it sets |
|---|---|
| `interface` | frequency, source and load, supply |
| `budget` | unit current, supply and disabled currents, core current, replica share and trickle, gate-bias droop |
| `devices` | gm/ID of the pair, tail and switches, their lengths, and the finger width |
| `headroom` | least tail VDS, switch VDS and output common mode |
| `polyphase` | stagger of the two poles, filter and coupling capacitance, and the bias time constant R_b C_c |
| `gain` | limit and margin of gain_fs, and the RMS limits that weigh the state table |

Every key is checked, and an unknown key or an out-of-range value is refused with the file and the key.

`quevra study vm --spec specs/vm.toml` sizes the block over a grid of coupling and filter capacitance and prints the predicted gain_fs at tt and ss_hot with the capacitor area. At the points given by `--check` it writes the block's netlist and runs a schematic .ac at full-scale code at every corner, so that you can see how far the prediction is from ngspice.

## Checking the sizing against ngspice

```
quevra opcheck vm
```

The command runs an ngspice .op of `build/vm/vm.spice` at tt, ss_cold, ss_hot and ff_hot, at code 15, 15, at the full-scale code and disabled. It prints each figure beside the sizing's prediction as it goes, with the VDS of every device of one LSB unit, and fails when any figure differs by more than 10 percent:

| figure | states |
|---|---|
| core reference current | all |
| gate bias of the filter and the pairs | all |
| gm of one LSB pair device | enabled |
| every array tail current and the master's | enabled |
| tail VDS of the replica and of an array unit | enabled |
| output common mode | enabled |
| supply current | disabled |

## Drawing the cells

```
quevra tile vm --out build/vm
```

The command reads `build/vm/sizing.toml` (or `--sizing`), draws the unit cell and writes its views, and writes the whole block's netlist and placement. The block's own layout is not drawn yet. With `--cell unit` only the unit cell is drawn, which works from a sizing file that holds the unit cell alone, such as `tests/cases/vm_sizing_provisional.toml`.

| file | contents |
|---|---|
| `vm_unit.spice` | the subcircuit that LVS holds the layout to |
| `vm_unit.gds` | the layout, one flat cell in 1 nm database units |
| `vm_unit.lef` | the abstract: outline, pins and obstructions |
| `vm_unit.place.json` | the placement that all three views are written from |
| `vm.spice` | the whole phase shifter, with the unit cell's subcircuit ahead of it |
| `vm.place.json` | the whole block's placement: parts, nets and the array's slots |

A run that fails writes nothing. Every error names the file and, for a bad sizing, the key.

## The sizing file

The sizing file is TOML, written by `quevra size vm` under a generated-file notice. Its `[unit]` tables size the unit cell, and its `[block]` tables hold everything else: the replica, the tail-line master, the reference core, the mirrors, the error amplifier and follower, the logic, the load, filter, coupling and bias resistors, the state table, and the prediction at each corner. Each of the four parts of the unit cell takes the same three keys.

| key | meaning |
|---|---|
| `kit` | must be `ihp-sg13g2` |
| `unit.PART.w_um` | total gate width in um, split evenly over the fingers |
| `unit.PART.l_um` | gate length in um, 0.13 or more |
| `unit.PART.fingers` | number of gate fingers |

PART is one of `tail`, `pair`, `quad` and `switch`. Every size must lie on the kit's 5 nm grid after it is split into fingers, and each finger must be at least 0.3 um wide so that it holds a contact. The committed file `tests/cases/vm_sizing_provisional.toml` holds the unit cell alone, and the tests draw from it.

## The unit cell

`vm_unit` stacks an NMOS tail current source, a differential pair, a commutating quad at the pair drains and four cascode switches, all inside a p+ guard ring tied to `vss`. The tail is on at every code, so the pair loads the polyphase filter the same way at every code. The sign bit selects whether the quad passes or crosses the pair's currents, and the magnitude bit steers them to the outputs or dumps them into `vdd`.

| port | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | pair gates, driven by the array's two phases |
| `vtail` | in | tail gate bias |
| `s`, `sb` | in | sign bit and its complement; `s` high crosses the currents |
| `m`, `mb` | in | magnitude bit and its complement; `m` high steers the current to the outputs |
| `outp`, `outn` | out | current outputs, summed in the block's load resistors |
| `vdd`, `vss` | supply | dump node and ground |

Every port is a labelled Metal2 track in the top cell. Sources and drains rise on Metal1 to tracks above the devices, and gates drop to tracks below them.

## Signing off

`make check` runs the tests, characterises, sizes and draws everything again from source, runs `quevra opcheck vm`, and signs off. `make signoff` runs `signoff run` on `signoff/vm.toml` and `signoff/tia.toml`. Each run writes its report to `build/signoff/NAME/report.json`, with each tool's script and log beside it. The specification's corners and rows are the locked copies `signoff/vm.limits.toml` and `signoff/tia.limits.toml`, which must stay equal to the project's locked specification.
