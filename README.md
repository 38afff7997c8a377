# quevra

quevra sizes and lays out inductorless receive blocks for phased-array elements on IHP SG13G2 1.2 V CMOS. It draws every cell itself from the kit's layout rules, using only `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`, and writes each cell's SPICE netlist, GDS and LEF from one placement. Two blocks are planned: a 10-bit Cartesian vector-modulator phase shifter at 2.4 GHz (`vm`) and the baseband transimpedance amplifier behind a passive mixer (`tia`).

This release draws the first cell of the phase shifter, the VGA unit cell `vm_unit`. Sizing, characterisation and the whole blocks are not built yet. What is still open is listed in `signoff/pending`.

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
make          # build quevra and draw the cells from the committed inputs
make check    # run the tests, rebuild every view from source and sign off both blocks
```

`make check` is the project's test command, and CI runs it through `.ci/run`. Only a last line of `SIGNOFF PASS` from `signoff` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the block is not signed off yet.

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
