# quevra

quevra sizes and lays out inductorless receive blocks for phased-array elements on IHP SG13G2 1.2 V CMOS. It draws every cell itself from the kit's layout rules, using only `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`, and writes each cell's SPICE netlist, GDS and LEF from one placement. Two blocks are planned: a 10-bit Cartesian vector-modulator phase shifter at 2.4 GHz (`vm`) and the baseband transimpedance amplifier behind a passive mixer (`tia`).

This release characterises the kit's 1.2 V transistors into gm/ID tables, sizes the phase shifter from its specification and the wiring of its drawn array, writes the whole phase shifter's netlist and checks it against ngspice, and runs the phase shifter's benches on that netlist. It draws the phase shifter's array `vm_array` from two tiles, the VGA unit cell `vm_unit` and the dummy `vm_dummy`, and checks the array's dummy ring and guard ring in the written GDS. The rest of the phase shifter (the polyphase filter, the coupling capacitors, the load, the bias and the logic) is listed in its netlist but not drawn yet, and the TIA is not built yet. What is still open is listed in `signoff/pending`.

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
| Python 3 with venv and pip | the benches' post-processing (numpy, matplotlib) and its tests (pytest), installed into `build/venv` |

`.ci/run` installs the Debian packages that the build uses (make, git, patch, gcc, libc6-dev and python3-venv) with apt-get where one is missing. The other tools of the table must already be on the machine.

On a fresh clone, two commands do everything:

```
make          # build quevra, characterise the kit, size the phase shifter and write its views
make check    # run the tests, rebuild every view from source, check the array's layout and wiring, and sign off both blocks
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

The tables are plain text. Lines that begin with `#` hold the device, corner, temperature, width and row count, and the next line names the columns, so `pandas.read_csv(path, sep=" ", comment="#")` loads one. quevra's look-up interpolates in L, VDS and VSB between grid points and solves for VGS at the requested gm/ID on the strong-inversion side. A device of another finger width is read between the two nearest tables, linearly in the width, because narrow fingers carry noticeably less current than the 2 um tables say. A finger wider than 2 um reads the 2 um table. A query outside the tables is refused, never extrapolated.

Each worker runs ngspice with one thread in its own folder below `--out`/runs. When a run fails, quevra stops, names that folder and leaves it as it was, and no table is written. The command prints the wall time of the runs against their summed CPU time, and `doc/performance.md` records what one full characterisation took.

## Sizing the phase shifter

```
quevra size vm --spec specs/vm.toml --wiring specs/vm_wiring.toml
```

The command reads the block's specification, the gm/ID tables in `build/gmid`, the corners of `signoff/vm.limits.toml` and the wiring of the drawn array, characterises rppd and cap_cmim at each corner in ngspice, and writes `build/vm/sizing.toml`. `make` sizes the block with this command. The bias that it sizes holds the load drop nearly constant over the corners: an always-on constant-gm core, whose diode voltage is flat to a few percent, is forced across an rppd resistor, and that current sets the tail currents through a tail-line master. A replica at a small share of a unit's current sets the gate bias of the pairs and the filter, so that the array's tails keep the tail-VDS target. `doc/vm_sizing.md` describes the circuit and what it reaches.

The sizing counts the layout's wiring at four kinds of node: each pair drain, each tail node, each output node and each phase line. The gain model carries these capacitances, and the sizing file records each value with the text that says where it came from (`[block.wiring]`). With `--wiring FILE` the sizing reads the four values from a wiring file that `quevra wiring vm` wrote from the extracted array (see "The array's wiring" below). `make` passes the committed `specs/vm_wiring.toml`. A wiring file with an unknown key or a negative value is refused with the file and the key, and so is one whose four values disagree with its own `[nets]` table.

Without `--wiring` the sizing estimates the four values from the array's grid, the tile pitch and the tracks of the spec's `layout` table, with the capacitance per um of each layer read from the kit's Magic extraction rules (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech`). With `--wiring` it makes this routed estimate too, for comparison. After the search it runs the kept sizes once more with the estimate's wiring at every corner, and prints the margin that each wiring keeps at each corner. The sizing file records the least margin of each wiring with its corner, beside the estimate's four values, in `[block.wiring_compare]`. `doc/vm_sizing.md` and `doc/vm_layout.md` give these figures.

The model steers the search, and the margin is held on ngspice. For each candidate the command writes the block's netlist with the wiring as capacitors (`build/vm/vm_wired.spice`) and runs a schematic .ac at full-scale code. It starts from the model's choice of unit current at every corner, then tries these steps in order. Each change is run first at the worst corner. When that corner's .ac rises by 0.02 dB or more, all seven corners are run, and the change is kept only if the least gain over the corners rises by 0.02 dB or more too. A ladder stops at its first change that is not kept:

| step | figure it moves | tried |
|---|---|---|
| switch gm/ID | output-node capacitance, through the switch width | the spec's value less 1, 2 and 3 |
| line spacing | output bus and phase-line wiring | 1.5 and 2 times the spec's, with the routed estimate only, because the extracted wiring does not follow the spec's spacing |
| filter capacitance | the filter's impedance (its resistors scale down) | 1.25 and 1.5 times the spec's |
| unit current | gm and the load | 1.1, 1.2 and 1.3 times the spec's, within the supply row |

It prints which figure set each choice, the .ac of every corner, and the least margin over the spec's gain limit. The sizing file records the tile and tracks that the search kept (`[block.layout]`). A sizing whose .ac keeps less than `gain.least_ac_margin_db` at any corner is refused and nothing is written. `gain.ac_margin_aim_db` is the aim.

The model refuses a sizing when any corner misses one of these figures: the tail VDS of an array unit or of the replica, the pair VDS of an array unit or of the master, the steering switch's VDS, the output common mode, the disabled current, the core current with its converter, the replica trickle current, the gate-bias droop when disabled, or the supply current. The message names each corner and figure, and a change of the search that the model refuses ends its ladder. A miss of gain_fs alone is not refused, because the .ac holds that figure. When the model misses only gain_fs, the search starts from the model's best sizing, prints the miss, and lets the .ac decide.

| spec table | what it sets |
|---|---|
| `interface` | frequency, source and load, supply |
| `budget` | unit current, supply and disabled currents, core current, replica share and trickle, gate-bias droop |
| `devices` | gm/ID of the pair, tail and switches, their lengths, and the finger width |
| `headroom` | least tail VDS, switch VDS and output common mode |
| `polyphase` | stagger of the two poles, filter and coupling capacitance, and the bias time constant R_b C_c |
| `gain` | limit and model margin of gain_fs, the least and aimed .ac margin, and the RMS limits that weigh the state table |
| `layout` | tile pitch, the layer, width and spacing of the phase lines and output buses, of the stack nodes, and the stub of each tile |

Every key is checked, and an unknown key or an out-of-range value is refused with the file and the key.

`quevra study vm` reads `build/vm/sizing.toml` and runs a schematic .ac at full-scale code at every corner of two netlists with the same sizes and the same wiring capacitors: the folded stack that the block uses, and a stack with a commutating quad at the pair drains under one steering and one dump switch on each side. It prints the model's prediction beside both.

## Checking the sizing against ngspice

```
quevra opcheck vm
```

The command runs an ngspice .op of `build/vm/vm.spice` at tt, ss_cold, ss_hot and ff_hot, at code 15, 15, at the full-scale code, at code 15, 15 with both signs set (so that the `n` lines are high) and disabled. It prints each figure beside the sizing's prediction as it goes, with the VDS of every stack device of one LSB unit, and fails when any figure differs by more than 10 percent:

| figure | states |
|---|---|
| core reference current | all |
| gate bias of the filter and the pairs | all |
| gm of one LSB pair device | enabled |
| every array tail current and the master's | enabled |
| tail VDS of the replica and of an array unit | enabled |
| VDS of the pair and of the switch that is on, in one LSB unit | enabled |
| level of every decoded line: the line that must be high against `vdd`, and `vdd` less each line that must be low | enabled |
| output common mode | enabled |
| supply current | disabled |

The decks step the sources in 64 steps (`optran 0 0 64 0 0 0`), because 32 did not converge at ss_cold with the block disabled.

## Checking the .ac against a single tone

```
quevra fftcheck vm
```

The command checks the gain and phase that an .ac gives the states bench against a single-tone .tran. It runs `build/vm/vm.spice` at tt at four states of the sizing's state table, k = 8, 24, 40 and 56 (45, 135, 225 and 315 degrees), so that every combination of `si` and `sq` is run. Each bench has the states bench's interface: the corner's supply, `en` high, a 100 ohm differential source made of 50 ohm from each input to an ideal source with the two sources in antiphase, and 50 fF from each output to ground. The gain is v(outp,outn) over v(inp,inn) at the input pins, at 2.4 GHz.

Each state's run holds an .ac at 2.4 GHz and a .tran of a -40 dBm tone (available power from the source). The .tran settles for 8 carrier periods and then records 8 periods, with a step of at most 1/64 of a period. The record is resampled onto a uniform grid of that step, and a single-bin DFT at the tone frequency over the whole periods of the record gives the tone's bin of vin and of vout, which is the FFT's bin of the tone. The command prints both results of each state as its run is read, then the worst difference of each kind, and fails when any state is over a limit:

| figure | .ac | .tran | limit |
|---|---|---|---|
| gain, dB | v(outp,outn)/v(inp,inn) at 2.4 GHz | bin of vout over bin of vin | 0.1 dB |
| phase, degrees | phase of the same ratio | phase of the ratio of the bins | 1 degree, wrapped into -180 to 180 |

A sizing whose table lacks one of the four states is refused with the file and the key (`block.states.states`). A failed run, a missing log or raw file, and a value that cannot be read fail the check as well. The decks find the operating point by 32 source steps alone (`optran 0 0 32 0 0 0`), as the benches do. The options `--sizing`, `--netlist`, `--corners` and `--out` (default `build/vm/fftcheck`) work as for opcheck, and `--workers` as for char.

## Drawing the phase shifter

```
quevra tile vm --out build/vm
```

The command reads `build/vm/sizing.toml` (or `--sizing`) and draws the unit tile, the dummy tile and the array. For each of `vm_unit`, `vm_dummy` and `vm_array` it writes four views. For the whole block `vm` it writes the netlist and the placement alone, because the block is drawn only up to its array. `make` runs the command after the sizing.

| file | contents |
|---|---|
| `CELL.spice` | the cell's subcircuit, which LVS holds the layout to, after the subcircuits of the cells placed in it |
| `CELL.gds` | the layout in 1 nm database units, with the cells placed in it by reference |
| `CELL.lef` | the abstract: outline, pins and obstructions |
| `CELL.place.json` | the placement that the other three views are written from |
| `vm.spice` | the whole phase shifter, which instantiates the array as `Xarray`, after the subcircuits of `vm_unit`, `vm_dummy` and `vm_array` |
| `vm.place.json` | the whole block's parts and nets |

CELL stands for `vm_unit`, `vm_dummy` or `vm_array`. Each tile is one flat cell with its outline on the kit's prBoundary layer (189/4), and `vm_array.gds` holds both tiles and places them by reference. The block's netlist lists the polyphase filter, the coupling capacitors, the load, the bias and the logic, but they are not drawn yet, so `vm` has no GDS or LEF.

With `--cell unit` only `vm_unit` and `vm_dummy` are drawn. This works from a sizing file that holds the unit cell alone, such as `tests/cases/vm_unit_sizing.toml`, which the tests draw from.

A sizing that cannot be drawn is refused before any file is written, and the error names the file and the key.

## The sizing file

The sizing file is TOML, written by `quevra size vm` under a generated-file notice. Its `[unit]` tables size the unit cell, and its `[block]` tables hold everything else: the replica, the tail-line master, the reference core, the mirrors, the error amplifier and follower, the logic, the load, filter, coupling and bias resistors, the state table, the tile and tracks that the wiring assumes (`[block.layout]`), the active rows and columns of the array (`[block.grid]`), the wiring with its sources (`[block.wiring]`), the prediction at each corner, and the .ac of the wired netlist at each corner (`[[block.ac_check]]`). A sizing made with `--wiring` also holds the comparison with the routed estimate (`[block.wiring_compare]`). Each of the three parts of the unit cell takes the same three keys.

| key | meaning |
|---|---|
| `kit` | must be `ihp-sg13g2` |
| `unit.PART.w_um` | total gate width in um, split evenly over the fingers |
| `unit.PART.l_um` | gate length in um, 0.13 or more |
| `unit.PART.fingers` | number of gate fingers |

PART is one of `tail`, `pair` and `switch`, and all six steering switches of a unit take the `switch` size. Every size must lie on the kit's 5 nm grid after it is split into fingers, and each finger must be at least 0.3 um wide so that it holds a contact. `quevra size vm` gives the pair an even number of fingers and each switch one finger, as the array tile needs (see "The array tiles"). The committed file `tests/cases/vm_unit_sizing.toml` holds the unit cell alone.

## The array tiles

`vm_unit` stacks an NMOS tail current source, a differential pair and three NMOS steering switches on each pair drain. The tail is on at every code, so the pair loads the polyphase filter the same way at every code. Each bit of each array has three decoded lines, and exactly one is high: `p` steers each pair drain to the output of its own sign, `n` crosses it to the other output, and `d` dumps both into `vdd`. The block's logic decodes `si`, `sq`, `i3` to `i0` and `q3` to `q0` into these lines with static CMOS gates (an inverter for `d`, two-input NORs for `p` and `n`).

The tile holds one row of devices. The tail has its own Activ, and the two pair devices and the six switches share one stepped Activ, so every pair drain is one diffusion with the sources of its switches beside it. The Activ steps where a wide pair finger meets a narrow switch finger. The two switches that drain into one output lie on either side of that output's strip, and so do the two dump switches on the `vdd` strip, so each output sees half a drain diffusion per switch. The netlist gives each device the source and drain areas and perimeters of its drawn diffusion (`as`, `ad`, `ps`, `pd`), so that a schematic simulation sees the sharing.

Gates drop on Metal1 to Metal2 tracks below the row, and sources and drains rise on Metal1 to Metal2 tracks above it. The two pair drains keep an empty track between them. A `vss` tap strip runs along the top edge of the tile across its whole width, so the taps of the tiles in one row of the array join by abutment. The tile has no guard ring of its own, because the array's guard ring surrounds every tile.

The tile draws the pair in an even number of fingers, so that both ends of each pair device are drains, and each switch in one finger. A sizing with an odd pair count or a switch of more than one finger is refused, and the error names the key (`unit.pair.fingers` or `unit.switch.fingers`).

| port | direction | pin | meaning |
|---|---|---|---|
| `inp`, `inn` | in | Metal4 riser | pair gates, driven by the array's two phases |
| `vtail` | in | Metal2 track | tail gate bias |
| `p`, `n`, `d` | in | Metal2 track | decoded lines of the unit's bit: straight, crossed, dumped |
| `outp`, `outn` | out | Metal4 pad | current outputs, summed in the block's load resistors |
| `vdd` | supply | Metal4 pad | dump node |
| `vss` | ground | Metal1 on the tap strip | ground |

`vm_dummy` has the outline, the device row, the Metal2 tracks and the tap strip of `vm_unit`, with every device terminal and every wire on `vss`. One Metal2 bar ties every track to the tap, and the dummy's only port is `vss`. Its netlist lists no device. quevra leaves out of every netlist a device whose terminals are all on one net, because such a shorted dummy conducts nothing and LVS drops it on both sides, and so no simulation spends time on the dummies. The dummy draws no Metal3 or Metal4, so the array's buses can pass over it.

## The array

`vm_array` places the tiles on a grid at the pitch of their outlines. The active grid has the rows and columns of the sizing's `[block.grid]` table, four rows of eight tiles, and its 32 slots hold 15 I units, 15 Q units and 2 spares. Bit k of each array takes 2^k units. The units lie in a common-centroid order (`src/centroid.rs`). The slots fall into groups of four under the two mirror axes of the grid, and each group takes one bit, with its I units on one diagonal and its Q units on the other, so every bit of two or more units is made of point-symmetric pairs. One group holds I0 and Q0 on one diagonal and the two spares on the other. The I units take the phases ph0 and ph180, and the Q units ph90 and ph270. The spares are drawn as `vm_dummy`, and one ring of `vm_dummy` tiles surrounds the active grid. A closed p+ guard ring tied to `vss` surrounds the dummy ring, and the tap strip of every row of tiles joins it on both sides. The units of each bit are numbered in grid order (`ui0_0`, `uq3_7`), the spares are `us_0` and `us_1`, and the dummies of the ring are `ud_0` upward.

Each active column carries vertical Metal3 lines for `vtail` and for the decoded lines of the bits in that column, and each line drops through Via2 onto the matching Metal2 track of every unit that takes its net. Below the array one Metal4 bar per net joins the columns. The decoded lines leave on their bars at the right edge, and `vtail` leaves on Metal5 at the left edge, toward the bias.

The phase lines run on Metal5 across every active row, a quarter of the tile height apart in the order ph0, ph90, ph180 and ph270, so each line has its quadratures for neighbours. Each phase line starts from its own Metal4 spine over the left dummy column, and every run of every line has the same length. Each unit's Metal4 risers reach its two phase lines through Via4. The outputs and `vdd` rise on Metal4 over every active column to Metal5 bars over the top dummy row, and leave on Metal4 at the top edge. `outp` has a `vdd` bus beside it where `outn` has the `inn` riser, so each output bus has a neighbour at the same distance on both sides. The nets beside them differ, so their couplings are not equal (the layout document gives them).

| port | direction | pin | place |
|---|---|---|---|
| `ph0`, `ph90`, `ph180`, `ph270` | in | Metal4 | bottom edge, at the foot of each spine over the left dummy column |
| `vtail` | in | Metal5 | left edge |
| `pi0`, `ni0`, `di0` to `pq3`, `nq3`, `dq3` | in | Metal4 | right edge, one bar per line |
| `outp`, `outn` | out | Metal4 | top edge |
| `vdd` | supply | Metal4 | top edge, between the outputs |
| `vss` | ground | Metal1 | bottom side of the guard ring, at its left end |

The netlist lists the ports in the order of the table, with the decoded lines by array and bit (`pi0 ni0 di0 pi1` and so on up to `dq3`).

## Checking the array's layout

```
quevra layoutcheck vm
```

The command reads the written GDS of the array back (`--gds`, default `build/vm/vm_array.gds`) and the active grid from the `[block.grid]` table of the sizing (`--sizing`, default `build/vm/sizing.toml`). It never reads the placement, so it judges the file that signoff extracts. It takes the tile pitch from the prBoundary outline (189/4) of `vm_unit` and requires the same outline on `vm_dummy`. `make check` runs it as the target `layoutcheck`.

| check | passes when |
|---|---|
| active grid | the `vm_unit` references fill every active slot at the tile pitch, except the spare slots of the centroid order |
| dummy tile | `vm_dummy` draws the same Activ and GatPoly rectangles as `vm_unit`, so it holds the unit's device rows |
| dummies | every slot of the ring around the active grid and every spare slot holds exactly one `vm_dummy`, no dummy lies in an active slot, outside the grid or off its lattice, and no other cell covers a ring slot |
| guard ring | the p+ diffusion (Activ under pSD) at the top level of `vm_array` closes around the whole grid without overlapping it |

The command prints one line for each check that holds and one line for each finding, and fails on any finding. A finding names the file and the place. An empty or wrongly filled slot is named by its row and column, counted from 0 at the bottom left tile of the dummy ring, and every missing dummy and every empty spare slot has its own line. An open guard ring is named by the side and the span of each gap in um. A dummy tile that differs from the unit tile is named by the first rectangle of each tile that the other lacks, by layer and corners in um. When the `vm_unit` references do not form the active grid, the dummy ring and the guard ring are not checked, and that is a finding too. A GDS that cannot be read or parsed, a database unit other than 1 nm, a tile without one prBoundary rectangle, a tile placed by an array reference (AREF), and a sizing without `[block.grid]` stop the check with an error.

## The array's wiring

```
quevra wiring vm --netlist build/extracted/vm_array.spice --out specs/vm_wiring.toml
```

The command reads the flat netlist that `signoff extract` writes for `vm_array` and sums every capacitor on each net over all of its pieces (signoff names the pieces of a resistive net NET__*). A capacitor between two nets counts for both, and a capacitor between two pieces of one net is left out. The pair drains and tails are found by the pair transistors. A net on the channel of a transistor gated by one phase line is a pair drain, and a net under both phase lines of a pair is a tail. The spares and dummies, whose gates are on `vss`, are left out. The command prints every phase line and output and the spread of the stack nodes, and writes the wiring file under a generated-file notice.

| key | value |
|---|---|
| `source` | the count of capacitors, the cell and the netlist they came from |
| `pair_drain_ff` | the largest pair drain, fF |
| `tail_ff` | the largest tail, fF |
| `output_ff` | the larger of `outp` and `outn`, fF |
| `phase_ff` | the largest of the four phase lines, fF |
| `[nets]` | every phase line and output, the count and the least, mean and largest of the pair drains and of the tails, and the asymmetry of the phase lines and of the outputs in percent |

With `--against FILE` the command then compares the four worst values with that file and fails when any of them moves by more than 3 percent. It refuses an `--against` file that is the `--out` file. A netlist without a capacitor on a phase line or an output, without a pair drain under each phase line, or with a pair-drain count other than twice the tail count is refused, and so is a capacitor whose value cannot be read or is negative. Each error names the file, and for a bad capacitor its line.

| target | what it does |
|---|---|
| `make wiring` | extracts `vm_array` with `signoff extract` into `build/extracted/vm_array.spice` and writes the committed `specs/vm_wiring.toml` |
| `make wiringcheck` | draws the views again, extracts the array again, writes `build/vm/wiring.toml` and fails when a worst value moves past the limit from `specs/vm_wiring.toml` |

`specs/vm_wiring.toml` is a generated file, so change it with `make wiring` and never by hand. After `make wiring` the sizing file is older than the wiring file, so the next `make` sizes the block again on the new values. `make check` runs `wiringcheck`.

## The phase shifter's benches

The benches in `benches/vm` are plain ngspice decks that `signoff` runs at every corner, and over 40 mismatch samples at tt for the binding rows. Each drives the block with the interface conditions of the plan: a 1.2 V supply, a 100 ohm differential source (50 ohm from each input to an ideal source), 50 fF from each output to ground, and the gain taken as v(outp,outn) over v(inp,inn) at the input pins. Each prints its figures as `name = value`, either from the deck or from its post-processing script.

| bench | analysis | figures | post-processing |
|---|---|---|---|
| `states.sp` | an operating point and a one-point .ac at 2.4 GHz for each of the 64 states, the full-scale code and I = 1 | `phase_rms_deg`, `gain_rms_db`, `gain_fs_db`, `gain_range_db` | `states_post.py` |
| `supply.sp` | .op at code 15, 15, enabled and disabled | `idd_ma`, `idd_off_ua` | none |
| `wake.sp` | .ac at full-scale code, then a .tran to 57 ns with `en` rising at 2 ns and a -30 dBm tone | `t_wake_ns` | `wake_post.py` |
| `p1db.sp` | .tran with the tone stepped from -16 to +2 dBm at full-scale code | `ip1db_dbm` | `p1db_post.py` |
| `noise.sp` | .noise at 2.4 GHz at full-scale code | `nf_db` | none |

The states bench reads the 64 codes from `build/vm/state_table.spice`, which `quevra size vm` writes from the sizing's state table. Its post-processing removes the circular mean of the 64 phase errors before it takes their RMS, and takes the gain error about the mean gain in dB. The wake bench measures the output tone relative to the input tone with a single-bin DFT over a sliding window of one carrier period, and takes the wake time as the last moment at which the amplitude is more than 0.5 dB or the phase more than 2 degrees from the .ac result at the same code. A wake run that has not settled by the end of its window, or whose last 5 ns differ from the .ac result by more than 0.2 dB or 1 degree, prints no figure. Every post-processing script prints no figure and exits non-zero on a missing, empty or garbled file.

Every deck finds its operating point by source stepping alone, in 32 steps, with ngspice's transient fallback switched off (`optran 0 0 32 0 0 0`). The supply and wake benches take 64 steps, because their operating point with `en` low did not converge at ss_cold in 32. ngspice's default search fails its first Newton attempt on this block and then steps gmin through about 420 iterations, while 32 source steps need about 120. With 16 steps some mismatch samples failed at every code, and the transient fallback ended at an operating point that was not settled. `benches/vm/states_cold_check.py` reruns a finished states run with the default search and compares every code.

`benches/vm/wake_step_study.py RUN_FOLDER` chooses the wake bench's time step. It reruns the deck of a finished wake run at each step of `--steps` (10, 18, 20 and 40 ps by default) and keeps the deck's stop time. Every step must settle within 0.05 dB and 0.3 degrees of the .ac gain, taken as the mean over the last 5 ns as `wake_post.py` takes it, and each step above the smallest must also stay within 0.1 dB and 0.5 degrees of the smallest step's run from the moment that run comes within 3 dB of its .ac gain. The study reports the largest step before the first one that fails, and it exits non-zero when the smallest step fails or ngspice fails. Each step's folder is emptied of an earlier run's files before its run.

The post-processing runs in the Python environment `build/venv`, which `make build/venv/stamp` makes from `benches/requirements.txt`. To run one bench at one corner on the schematic:

```
signoff sim signoff/vm.toml states --schematic --corner tt --samples 0
```

The wake bench is kept out of `signoff/vm.toml`, and so out of CI, because the bias does not settle inside its window yet and its 47 runs do not fit the CI budget (`doc/ci_budget.md`). `signoff/vm_wake.toml` adds it, so `signoff sim signoff/vm_wake.toml wake --schematic` runs it. `doc/vm_datasheet.md` lists the figures of every bench at every corner.

## Signing off

`make check` runs the Rust and Python tests, characterises, sizes and draws everything again from source, and runs `quevra opcheck vm`, `quevra fftcheck vm`, `quevra layoutcheck vm` and the wiring check. It then signs off both blocks. The specification holds each binding row of the phase shifter twice: once at the seven corners (`phase_rms`, say) and once over 40 fixed-seed mismatch samples at tt (`phase_rms_mc`), so `signoff run` judges both.

`signoff/vm.toml` plants the phase shifter's faults in copies of the project, each a patch under `tests/faults/` whose first lines say that it is a deliberate test bug:

| fault | what the patch breaks | caught by |
|---|---|---|
| `drop_dummies_place` | the placement leaves out the ring of dummy tiles | `quevra layoutcheck vm` |
| `drop_dummies_gds` | the GDS writer leaves out the dummy tiles, while the netlist keeps them | `quevra layoutcheck vm` |
| `empty_dummy` | the dummy tile draws its outline, tracks and tap but not its device rows, which LVS cannot see because it drops shorted dummies | `quevra layoutcheck vm` |
| `msb_half_width` | the I array's MSB units are drawn at half width | the phase_rms row at the seven corners |
| `swap_quadrant` | the `p` and `n` lines of one I bit are swapped in the net assignment | the same |

For each phase fault, signoff runs the states bench on the damaged copy at the seven corners, and it runs the clean design's states bench once more at every corner and sample. `doc/ci_budget.md` gives what that costs.

`make signoff` runs `signoff run` on `signoff/vm.toml` and `signoff/tia.toml`. `signoff/vm.toml` lists the cells `vm_unit` and `vm_array` with their ports, so `signoff run` holds both to DRC, LVS, PEX and LEF. The block `vm` is listed without a layout (`layout = ""`), which signoff only notes. Each run writes its report to `build/signoff/NAME/report.json`, with each tool's script and log beside it. The specification's corners and rows are the locked copies `signoff/vm.limits.toml` and `signoff/tia.limits.toml`, which must stay equal to the project's locked specification.
