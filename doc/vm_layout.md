# Phase shifter array layout

`quevra tile vm --out build/vm` draws the VGA array of the phase shifter from two tiles. `vm_unit` holds one unit cell, `vm_dummy` has the same outline with every device on `vss`, and `vm_array` places 30 units and 30 dummies on a 6 by 10 grid inside a closed guard ring, with the straps that feed them. The rest of the block (filter, coupling capacitors, load, bias and logic) is not drawn yet. The README gives the ports of each cell and the checks that `quevra layoutcheck vm` makes.

Unless a figure names another commit, it comes from the working tree on top of commit ea7b9db, whose `signoff/vm.toml` listed `vm_array`. The array is that of commit 7cf709d, and `quevra tile vm` at commit 3c744b2 writes the same layout. That commit adds the edge where the Activ steps to the pair devices' `ps` and `pd` in the netlists, and the sizing on the extracted wiring keeps the same sizes and the same 0.60 dB at ss_hot. `doc/vm_layout_png.py` generates both pictures on this page from the written GDS:

```
$PYTHON_EXE doc/vm_layout_png.py
```

`$PYTHON_EXE` is a Python that has the klayout module. The script reads `build/vm/vm_array.gds` and `build/vm/vm_unit.gds` with every level of the hierarchy open, and writes `doc/vm_array.png` and `doc/vm_unit.png` with a key of the layers shown (Activ, GatPoly, Metal1 to Metal5 and the prBoundary outlines). You can draw another cell with `$PYTHON_EXE doc/vm_layout_png.py CELL.gds CELL.png --width 800`.

## The unit tile

![vm_unit](vm_unit.png)

The tile is 10.2 um wide and 8.48 um high. It holds one row of devices at y = 3.1 um. The tail (2 fingers of 2.29 um at L = 0.5 um) has its own Activ on the left. The pairs (4 fingers of 2.255 um each) and the six switches (1.675 um, one finger) share one stepped Activ in the order `steer_bn`, `steer_ap`, `pair_p`, `steer_an`, `steer_bp`, `pair_n`, `dump_b`, `dump_a`, so every pair drain is one diffusion with the sources of its three switches. Gates drop on Metal1 to Metal2 tracks below the row, and sources and drains rise on Metal1 to Metal2 tracks above it. A `vss` tap strip (Activ 0.3 um wide at y = 8.08 um, with Metal1 over it) runs along the top edge across the whole width, so the taps of one row join by abutment.

The array reaches the tile through its pins. The decoded lines and `vtail` are Metal2 tracks that run across the tile, under the array's Metal3 lines. The pair gates rise through Via2 and Via3 stacks to two Metal4 risers that reach every phase line over the tile. The outputs and `vdd` rise through the same stacks to Metal4 pads under the array's buses.

`vm_dummy` keeps the outline, the device row, the Metal2 tracks and the tap strip of the unit. Every terminal and wire is on `vss`, one Metal2 bar ties the tracks to the tap, and the tile draws no Metal3 or Metal4, so the array's straps pass over it.

## The array

![vm_array](vm_array.png)

The tiles lie at the pitch of their outlines, 10.2 um by 8.48 um, in 6 rows of 10. The active grid is the inner 4 rows by 8 columns, in the common-centroid order of `src/centroid.rs`, and every other slot holds a dummy. The grid, top row first, with the unit names that the netlist uses (`ui3_6` is unit 6 of I bit 3, `us_0` a spare, `ud_0` a dummy of the ring):

| row | column 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | ud_18 | ud_19 | ud_20 | ud_21 | ud_22 | ud_23 | ud_24 | ud_25 | ud_26 | ud_27 |
| 4 | ud_16 | uq3_6 | ui3_6 | us_1 | ui2_3 | uq2_3 | uq0_0 | uq3_7 | ui3_7 | ud_17 |
| 3 | ud_14 | uq2_2 | uq1_1 | ui3_4 | uq3_4 | ui3_5 | uq3_5 | ui1_1 | ui2_2 | ud_15 |
| 2 | ud_12 | ui2_1 | ui1_0 | uq3_2 | ui3_2 | uq3_3 | ui3_3 | uq1_0 | uq2_1 | ud_13 |
| 1 | ud_10 | ui3_0 | uq3_0 | ui0_0 | uq2_0 | ui2_0 | us_0 | ui3_1 | uq3_1 | ud_11 |
| 0 | ud_0 | ud_1 | ud_2 | ud_3 | ud_4 | ud_5 | ud_6 | ud_7 | ud_8 | ud_9 |

The two spares are drawn as `vm_dummy`. A closed p+ guard ring on `vss`, 0.3 um wide, runs 0.6 um outside the grid, and the tap strip of every row of tiles continues across that gap to the ring on both sides, on Activ and Metal1.

### Straps

Each active column carries 13 vertical Metal3 lines, one for `vtail` and one for each decoded line of the bits in that column, and each line drops through Via2 onto the matching Metal2 track of every unit that takes its net. Below the ring, one Metal4 bar per net joins the columns: `vtail` first, 0.4 um below the ring, then `pi0`, `ni0`, `di0` and so on to `dq3`, at a pitch of 0.41 um. The decoded lines leave on their bars at the right edge, and `vtail` climbs through Via4 and leaves on Metal5 at the left edge, toward the bias.

The phase lines run on Metal5 across every active row, 2.12 um apart (a quarter of the tile height) in the order ph0, ph90, ph180 and ph270 from the bottom of the tile, so each line has its two quadratures for neighbours. Each line starts from its own Metal4 spine over the left dummy column, and all 16 runs have the same length, 86.0 um. The spines come down to the bottom edge, where they are the phase ports. Each unit's two Metal4 risers reach their lines through Via4. `inp` takes ph0 in an I unit and ph90 in a Q unit, and `inn` takes ph180 or ph270. A Metal5 run on `vss` at the ph270 height of the bottom dummy row and another at the ph0 height of the top dummy row end the pattern, so the lowest ph0 run and the highest ph270 run see a neighbour at the same pitch as the others. Both runs are tied down to the guard ring by a via stack at its left side.

The outputs and `vdd` rise on Metal4 buses over every active column, from the first active row to three Metal5 bars over the top dummy row (`outp`, `vdd`, `outn`, 2.12 um apart). In each column the `outp` bus stands 1.53 um to the left of the `inp` riser, `outn` 1.53 um to its right, and `outn` has the `inn` riser 1.53 um to its right. An extra `vdd` bus stands 1.53 um to the left of `outp`, so that each output bus has a neighbour on both sides at the same distance. The three nets leave the bars on Metal4 at the top edge, over the middle of the array.

| port | pin | place |
|---|---|---|
| `ph0`, `ph90`, `ph180`, `ph270` | Metal4, 0.3 um | bottom edge, at x = 4.6, 5.8, 7.0 and 8.2 um |
| `vtail` | Metal5, 0.2 um | left edge, at y = 10.34 um |
| `pi0` to `dq3` | Metal4, 0.2 um | right edge, from y = 9.93 um (`pi0`) down to 0.5 um (`dq3`) at 0.41 um |
| `outp`, `vdd`, `outn` | Metal4, 0.2 um | top edge, at x = 45.7, 46.3 and 46.9 um |
| `vss` | Metal1 | bottom side of the guard ring, at its left end |

The coordinates are from the lower left corner of the cell, and each pin is 1 um long.

## Track plan

The widths and pitches are set in `src/blocks/vm_tile.rs` and `src/blocks/vm_array.rs`. The places within a tile are measured from its lower left corner.

| layer | use | width | pitch or place |
|---|---|---|---|
| Metal1 | strips from the row up to the upper tracks, and from the gate pads down to the lower tracks | 0.21 um | the device pitch |
| Metal2 | lower tracks of the gates: `d`, `n`, `p`, `vtail`, then `inp` and `inn` side by side | 0.2 um | 0.41 um, from y = 2.40 um down to 0.76 um |
| Metal2 | upper tracks of the strips: `da`, an empty track, `db`, `vdd`, `outp` and `outn` side by side, `tail` | 0.2 um | 0.41 um, from y = 5.72 um up to 7.77 um |
| Metal3 | vertical lines of `vtail` and the decoded lines, 13 in each active column | 0.2 um | 0.41 um from x = 0.35 um, stepped past each stack pad (x = 0.35, 0.76, 1.17, 1.58, 1.99, 3.175, 3.585, 4.705, 5.115, 6.235, 6.645, 7.765 and 8.175 um) |
| Metal3 and Metal4 | pads of the Via2 and Via3 stacks | 0.39 um square | |
| Metal4 | pair-gate risers, `inp` and `inn` | 0.2 um | x = 4.20 and 7.26 um, from y = 0.615 to 7.565 um |
| Metal4 | output and `vdd` buses | 0.3 um | x = 2.67 (`outp`), 5.73 (`outn`), 8.79 (`vdd`) and 1.14 um (`vdd` beside `outp`) |
| Metal4 | bars of `vtail` and the decoded lines below the ring | 0.2 um | 0.41 um |
| Metal4 | phase spines over the left dummy column | 0.3 um | 1.2 um, x = 3.3 to 6.9 um in that column |
| Metal4 | exits of `outp`, `vdd` and `outn` | 0.2 um | 0.6 um |
| Metal5 | phase runs in every active row, and the two `vss` runs | 0.3 um | 2.12 um, y = 1.06, 3.18, 5.30 and 7.42 um |
| Metal5 | output and `vdd` bars over the top dummy row | 0.5 um | 2.12 um, y = 3.18, 5.30 and 7.42 um |
| Activ and Metal1 | tap strip of each tile, and the guard ring | 0.3 um | the tap at y = 8.08 um, the ring 0.6 um outside the grid |

## Area and devices

The areas are the signoff figures of `signoff run signoff/vm.toml --only drc,lvs,pex,lef`, which passed on both cells. The device counts are the MOSFETs of the netlists that `quevra tile vm` writes (`build/vm/CELL.spice`) and of the extracted netlists that the same run wrote (`netlists/CELL.spice`), where every finger is a device of its own.

| cell | area | aim | schematic MOSFETs | extracted MOSFETs |
|---|---|---|---|---|
| `vm_unit` | 87.00 um2 (outline 10.2 um by 8.48 um, with the tap's pSD 0.03 um past each side) | 100 um2 or less | 9 | 16 |
| `vm_dummy` | the outline of `vm_unit` | | 0 (shorted dummies are left out) | 16 in each of the 30 tiles, inside `vm_array` |
| `vm_array` | 6675.6 um2 (104.6 um by 63.82 um) | 7500 um2 or less, with the ring | 270 (30 units) | 960, of which 480 in the dummy and spare tiles have every terminal on `vss` |

Both area aims are met, the tile by 13 um2 and the array by 824 um2. The guard ring's outer edge encloses 103.8 um by 52.68 um (5468 um2), and the 25 bars below the ring take the rest of the array's height. LVS compares 270 devices on each side, because it drops the shorted dummies. The extracted `vm_array` also holds 8188 capacitors and 4031 resistors.

## Wiring

`make wiring` extracts `vm_array` and writes `specs/vm_wiring.toml` (see the sizing document for how each net is summed). The routed estimate is what `quevra size vm` computes without `--wiring` from the spec's tile and tracks, and the sizing file records it in `[block.wiring_compare]`. Commit ea7b9db, `specs/vm_wiring.toml` and `quevra size vm --spec specs/vm.toml --wiring specs/vm_wiring.toml`:

| node | extracted | routed estimate | extracted over estimate |
|---|---|---|---|
| ph0 | 73.55 fF | 41.27 fF | 1.78 |
| ph90 | 74.81 fF | 41.27 fF | 1.81 |
| ph180 | 75.22 fF | 41.27 fF | 1.82 |
| ph270 | 75.12 fF | 41.27 fF | 1.82 |
| outp | 78.92 fF | 52.73 fF | 1.50 |
| outn | 83.17 fF | 52.73 fF | 1.58 |
| pair drains (60) | least 3.66, mean 4.27, largest 4.86 fF | 3.06 fF | 1.59 (largest) |
| tails (30) | least 5.98, mean 6.13, largest 6.26 fF | 1.53 fF | 4.10 (largest) |

Every node carries more wiring than the estimate, against the aim that each should carry what the sizing first assumed or less. The estimate assumed a tile of 8 um by 12.5 um and Metal5 lines at 4 um spacing. The drawn tile is 10.2 um wide, so each run is 86 um long, and the phase runs lie 1.82 um apart. Between 33 and 41 percent of each phase line's capacitance is coupling to the other phase lines (ph90 has 14.3 fF to each of ph0 and ph180). The tail node has a Metal2 track of 7.5 um just under the tap strip and the Metal1 strips up to it, where the estimate counted 4 um of Metal2.

| symmetry | extracted | aim | result |
|---|---|---|---|
| phase lines, (largest - least) / least | 2.27 percent (ph180 over ph0) | 2 percent | missed by 0.27 points |
| outputs | 5.39 percent (outn over outp) | 2 percent | missed by 3.39 points |

At commit 69aa5ed, before the `vss` runs at both ends of the phase pattern, the phase lines spread by 2.76 percent (ph0 73.15 fF, ph270 74.27 fF) and the outputs by 6.52 percent (outp 77.74 fF, outn 82.81 fF).

The couplings behind the two misses, summed from the capacitors of the extracted netlist:

| net | `vdd` | ph0 | ph90 | ph180 | ph270 | `vss` | the stack nodes |
|---|---|---|---|---|---|---|---|
| outp | 13.64 fF | 4.26 fF | 4.60 fF | 1.21 fF | 1.76 fF | 11.89 fF | 34.03 fF |
| outn | 5.21 fF | 4.30 fF | 4.62 fF | 4.34 fF | 5.10 fF | 11.99 fF | 36.25 fF |

The `vdd` bus beside `outp` stands where `outn` has the `inn` riser, so it matches the distance but not the net. Both outputs couple alike to the `inp` lines (ph0 and ph90), but `outn` couples to the `inn` lines (ph180 and ph270) by 3.1 and 3.3 fF more than `outp`. The `inn` lines carry the negative phases, so this coupling feeds the phase lines into the differential output directly, past the pairs, by about 3.1 fF from I and 3.3 fF from Q. On the phase lines, ph0 and ph90 have 2.2 to 2.3 fF to `vdd` against 5.7 and 6.9 fF on ph180 and ph270, because the `inn` riser has the `vdd` bus beside it and the `inp` riser has the outputs. ph0 and ph270 have 17.7 and 17.4 fF to `vss` against 12.4 and 13.0 fF on ph90 and ph180, because their end runs face the `vss` runs where the middle lines face another phase line.

Every pair drain on the `inn` side (`db`) carries about 1 fF more than the `da` of its unit. `da` lies between 3.66 and 3.86 fF and `db` between 4.66 and 4.86 fF. In unit `ui0_0`, `db` has 1.88 fF to the tail against 1.34 fF on `da`, and 1.01 fF to the outputs against 0.68 fF. The sizing carries the largest value on every pair drain.

### Margin with the extracted wiring

The sizing runs its search on the extracted wiring, and then the same sizes once more with the routed estimate (`quevra size vm --spec specs/vm.toml --wiring specs/vm_wiring.toml`). The schematic .ac at full-scale code, with the wiring as capacitors to ground, keeps 0.60 dB over the -3 dB limit at ss_hot with the extracted wiring, against 1.41 dB with the estimate. The drawn wiring costs between 0.79 and 0.95 dB of margin at every corner. The least margin is above the least of 0.5 dB and 0.40 dB short of the 1.0 dB aim. The sizing document gives the margin at every corner.

## The benches on the extracted array

You can run any bench of the phase shifter with the extracted array in place of the schematic one and the rest of the block from its schematic. First write the netlist:

```
python3 benches/vm/extracted_array.py
```

The script reads `build/vm/vm.spice` and `build/extracted/vm_array.spice` (`--schematic`, `--extracted`), replaces the subcircuit `vm_array` with the extracted one, drops `vm_unit` and `vm_dummy`, which nothing else uses, and writes `build/vm/vm_extracted_array.spice` (`--out`). It fails and names the file on a missing file, a file without `.subckt vm_array`, a port list that differs from the schematic's, a `.subckt` without `.ends`, and a statement outside every subcircuit that would be lost. Then point the cell `vm` at the file in a configuration of your own under `build/` (here `build/xarray/xarray.toml`), where `signoff run` does not look for it:

```toml
include = "signoff/vm.limits.toml"
name = "vm_xarray"

[[cell]]
name = "vm"
layout = ""
schematic = "build/vm/vm_extracted_array.spice"

[[bench]]
name = "states"
deck = "benches/vm/states.sp"
post = "build/venv/bin/python benches/vm/states_post.py"
minutes = 240
```

A states run on this netlist takes close to an hour, past signoff's default limit of 30 minutes, hence `minutes`. Run the bench with `--out`, so that the run does not empty another folder:

```
signoff sim build/xarray/xarray.toml states --corner tt --samples 0 --schematic -j 1 --out build/xarray/runs/states_tt
```

The runs below were made this way, each on its own core, with the cell pointed at a copy of the joined netlist, and at `build/vm/vm.spice` for the schematic. The I/Q figures come from a copy of `states.sp` with two codes, I = 15, Q = 0 and I = 0, Q = 15, which prints the phase of the second gain less that of the first (`iq_phase_deg`) and the first gain over the second in dB (`iq_balance_db`), as the sizing defines quadrature_deg and iq_balance_db. The copy is not kept in the project.

Working tree on top of ea7b9db, one run of each at each corner, with `--samples 0`:

| figure | tt, schematic | tt, extracted array | ss_hot, schematic | ss_hot, extracted array | sizing at tt | sizing at ss_hot |
|---|---|---|---|---|---|---|
| phase_rms_deg | 0.919 | 0.893 | 0.899 | 0.927 | | |
| gain_rms_db | 0.142 | 0.142 | 0.140 | 0.146 | | |
| gain_fs_db | 0.41 | -2.01 | -0.38 | -2.67 | -1.76 (model), -1.77 (.ac) | -2.28 (model), -2.40 (.ac) |
| gain_range_db | 23.18 | 22.60 | 23.17 | 22.58 | | |
| mean phase offset of the 64 states, deg | -4.25 | -27.35 | +4.07 | -18.74 | | |
| I/Q phase difference at full scale, deg | 90.49 | 89.85 | 89.80 | 89.16 | 90.26 | 89.57 |
| I/Q balance at full scale, dB | -0.004 | +0.041 | -0.004 | +0.041 | -0.020 | -0.021 |
| wall time of the states run | 23.5 s | 3326 s | 25.2 s | 3202 s | | |

The model's figures are `quadrature_deg`, `iq_balance_db` and `gain_fs_db` of `[[block.corners]]`, and the .ac is `[[block.ac_check]]`, in `build/vm/sizing.toml`. The CI budget gives the times and what takes them.

The extracted array takes 2.42 dB of full-scale gain at tt and 2.29 dB at ss_hot from the schematic, which holds no wiring. That is 0.24 and 0.27 dB more than the sizing's .ac with the extracted wiring, so at ss_hot the states bench keeps 0.33 dB over the -3 dB limit, where the .ac keeps 0.60 dB. The .ac carries the wiring as capacitors to ground and no resistance. A copy of the joined netlist with every resistor of the array dropped reads -1.52 dB at tt, so the array's resistance costs 0.49 dB there, shared by the phase lines (0.16 dB), the supplies (0.13 dB), the outputs (0.12 dB) and the stack nodes (0.07 dB). Through the extracted resistors each pair gate lies 59 to 90 ohm from its phase port, and each switch 54 to 69 ohm from its output port. The array also adds about 23 degrees of common phase lag at 2.4 GHz, which the phase figures do not count.

The state table's errors hardly move. phase_rms falls by 0.026 degrees at tt and rises by 0.028 degrees at ss_hot, and gain_rms rises by 0.007 dB at most. The range loses 0.59 dB at both corners, because the smallest code loses less gain than full scale. At full scale the array turns the I/Q phase difference by -0.64 degrees at both corners and raises the I/Q balance by 0.045 dB. Against the model the bench reads 0.41 degrees less quadrature and 0.06 dB more balance.

## Aims that are missed

These aims of the layout are missed, on the figures above:

| aim | result | missed by |
|---|---|---|
| each wiring figure at most what the sizing first assumed | every node carries more, the phase lines 1.78 to 1.82 times the estimate, outputs 1.50 and 1.58 times, the largest pair drain 1.59 times and the largest tail 4.10 times | 50 to 310 percent over the estimate |
| 1.0 dB of gain_fs margin on the sizing's .ac with the extracted wiring | 0.60 dB at ss_hot | 0.40 dB |
| outp within 2 percent of outn | 5.39 percent | 3.39 points |
| the four phase lines within 2 percent of each other | 2.27 percent | 0.27 points |
| the states bench at 0.5 s a code or less on the extracted netlist | 48.5 to 50 s a code with the array extracted | about 100 times |

The tile (87.00 um2 against 100 um2) and the array (6675.6 um2 against 7500 um2) meet their aims. The sizing's least margin of 0.5 dB holds on its .ac, but the states bench on the extracted array keeps only 0.33 dB at ss_hot, because the .ac has no resistance.
