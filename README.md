# quevra

quevra sizes and lays out inductorless receive blocks for phased-array elements on IHP SG13G2 1.2 V CMOS. It draws every cell itself from the kit's layout rules, using only `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`, and writes each cell's SPICE netlist, GDS and LEF from one placement. Two blocks are planned: a 10-bit Cartesian vector-modulator phase shifter at 2.4 GHz (`vm`) and the baseband transimpedance amplifier behind a passive mixer (`tia`).

This release characterises the kit's 1.2 V transistors into gm/ID tables and draws the first cell of the phase shifter, the VGA unit cell `vm_unit`. Sizing and the whole blocks are not built yet. What is still open is listed in `signoff/pending`.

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
make          # build quevra, characterise the kit and draw the cells from the committed inputs
make check    # run the tests, rebuild every view from source and sign off both blocks
```

`make check` is the project's test command, and CI runs it through `.ci/run`. Only a last line of `SIGNOFF PASS` from `signoff` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the block is not signed off yet.

## Characterising the kit

```
quevra char --device sg13_lv_nmos --corners mos_tt,mos_ss,mos_ff --out build/gmid
```

The command sweeps one device of fixed width (4 um in two fingers) in ngspice and writes one table for each corner and temperature, such as `build/gmid/sg13_lv_nmos.mos_ss.-40C.txt`. `make` characterises both devices in one call, at all five corners and the three default temperatures.

| option | meaning | default |
|---|---|---|
| `--device` | `sg13_lv_nmos`, `sg13_lv_pmos`, or both separated by a comma | required |
| `--corners` | any of `mos_tt`, `mos_ss`, `mos_ff`, `mos_sf`, `mos_fs` | all five |
| `--temps` | temperatures in C, -55 to 150 (write `--temps=-40,27` when the list starts with a minus sign) | -40,27,85 |
| `--lengths` | gate lengths in um, rising | 0.13,0.18,0.25,0.35,0.5,0.7,1.0 |
| `--out` | folder for the tables | required |
| `--workers` | parallel ngspice runs | one per core |

Each table holds every combination of L, VSB (0, 0.2 and 0.4 V), VDS (0.1 to 1.2 V in 0.1 V steps) and VGS (0 to 1.2 V in 25 mV steps). Voltages are magnitudes, so the PMOS table reads VSG, VSD and VBS in the same columns. The operating-point values come from the PSP model's own outputs.

| column | meaning |
|---|---|
| `id_w_ua_um` | drain current per width, uA/um |
| `gm_id_v` | gm/ID, 1/V |
| `gm_gds` | self-gain gm/gds |
| `ft_ghz` | transit frequency gm/(2 pi Cgg), GHz |
| `cgg_w_ff_um`, `cdd_w_ff_um` | gate and drain capacitance per width, fF/um |

The tables are plain text. Lines that begin with `#` hold the device, corner, temperature, width and row count, and the next line names the columns, so `pandas.read_csv(path, sep=" ", comment="#")` loads one. quevra's look-up interpolates in L, VDS and VSB between grid points and solves for VGS at the requested gm/ID on the strong-inversion side. A query outside a table is refused, never extrapolated.

Each worker runs ngspice with one thread in its own folder below `--out`/runs. When a run fails, quevra stops, names that folder and leaves it as it was, and no table is written. The command prints the wall time of the runs against their summed CPU time, and `doc/performance.md` records what one full characterisation took.

## Drawing the unit cell

```
quevra tile vm --cell unit --sizing tests/cases/vm_sizing_provisional.toml --out build/vm
```

The command reads the sizing file, places the cell and writes its views into the `--out` folder:

| file | contents |
|---|---|
| `vm_unit.spice` | the subcircuit that LVS holds the layout to |
| `vm_unit.gds` | the layout, one flat cell in 1 nm database units |
| `vm_unit.lef` | the abstract: outline, pins and obstructions |
| `vm_unit.place.json` | the placement that all three views are written from |

A run that fails writes nothing. Every error names the file and, for a bad sizing, the key.

## The sizing file

The sizing file is TOML. Each of the four parts of the unit cell takes the same three keys.

| key | meaning |
|---|---|
| `kit` | must be `ihp-sg13g2` |
| `unit.PART.w_um` | total gate width in um, split evenly over the fingers |
| `unit.PART.l_um` | gate length in um, 0.13 or more |
| `unit.PART.fingers` | number of gate fingers |

PART is one of `tail`, `pair`, `quad` and `switch`. Every size must lie on the kit's 5 nm grid after it is split into fingers, and each finger must be at least 0.3 um wide so that it holds a contact. The committed file `tests/cases/vm_sizing_provisional.toml` is a provisional input until `quevra size vm` exists.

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

`make signoff` (part of `make check`) runs `signoff run` on `signoff/vm.toml` and `signoff/tia.toml`. Each run writes its report to `build/signoff/NAME/report.json`, with each tool's script and log beside it. The specification's corners and rows are the locked copies `signoff/vm.limits.toml` and `signoff/tia.limits.toml`, which must stay equal to the project's locked specification.
