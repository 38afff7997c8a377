# Phase shifter datasheet

The phase shifter is a 10-bit Cartesian vector modulator at 2.4 GHz. Two 6 pF cap_cmim capacitors couple the differential input into a two-stage RC polyphase filter of rppd and cap_cmim, which makes the four phases 0, 90, 180 and 270 degrees. The I array takes 0 and 180 degrees and the Q array 90 and 270 degrees. Each array is a binary-weighted current VGA of 1, 2, 4 and 8 unit cells, and each unit stacks an NMOS tail, an NMOS pair and three steering switches on each pair drain, which send the pair's current straight to the outputs, crossed to the outputs, or into `vdd`. Every pair conducts at every code, so the filter sees the same load at every code. The I and Q currents sum in two rppd load resistors. A V/R bias sets the unit current as a diode voltage over an rppd resistor, so that the load drop holds over the corners, and a replica of one unit's stack sets the gate bias of the filter and the pairs. The sizing document describes the circuit and its sizes, and the layout document the drawn array.

| port | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | RF input, differential, AC-coupled on chip |
| `outp`, `outn` | out | RF output, differential, DC level set by the load resistors |
| `en` | in | 1 enables the block, 0 powers it down |
| `si`, `sq` | in | sign of the I and Q vectors |
| `i3` to `i0`, `q3` to `q0` | in | I and Q magnitudes, binary, bit 3 most significant |
| `vdd`, `vss` | supply | 1.2 V and ground |

Every bench drives the block from a 100 ohm differential source (50 ohm from each input to an ideal source) into 50 fF from each output to ground, and takes the gain as v(outp,outn) over v(inp,inn) at the input pins.

The figures below are those of the schematic, `build/vm/vm.spice` as `quevra tile vm` writes it. Only the array is drawn, so no figure here is extracted and nothing is signed off. The layout document gives the states bench with the extracted array in place of the schematic one. Each figure comes from one of these runs, all on the netlist of commit 667c6f2:

| run | command |
|---|---|
| A | `signoff run signoff/vm.toml` inside `.ci/run` on a clean clone of commit 667c6f2: states, p1db and noise at the seven corners, supply at the seven corners, and states and supply over 40 fixed-seed mismatch samples at tt |
| C | `signoff sim signoff/vm_wake.toml wake --schematic --samples 0` at commit 667c6f2: wake at the seven corners |
| D | `build/venv/bin/python benches/vm/states_cold_check.py FOLDER` on run A's states run at ss_hot |
| E | `quevra fftcheck vm` inside run A's `.ci/run` |

## Corners

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | run |
|---|---|---|---|---|---|---|---|---|---|
| phase_rms_deg | 3.0 at most | 0.919 | 0.899 | 0.926 | 0.928 | 0.908 | 0.916 | 0.921 | A |
| gain_rms_db | 0.8 at most | 0.142 | 0.140 | 0.146 | 0.138 | 0.141 | 0.142 | 0.142 | A |
| gain_fs_db | -3.0 at least | 0.41 | -0.39 | 1.40 | 0.08 | 0.95 | 0.71 | 0.21 | A |
| gain_range_db | 17 at least (stretch) | 23.18 | 23.17 | 23.21 | 23.08 | 23.21 | 23.18 | 23.18 | A |
| idd_ma | 6.0 at most | 3.25 | 3.59 | 2.88 | 3.08 | 3.62 | 3.34 | 3.14 | A |
| idd_off_ua | 10 at most | 5.14 | 5.46 | 3.82 | 7.07 | 6.09 | 5.18 | 5.10 | A |
| ip1db_dbm | -10 at least (stretch) | -4.71 | -4.26 | -6.24 | -3.85 | -5.02 | -4.97 | -4.67 | A |
| nf_db | 15 at most (stretch) | 16.56 | 17.44 | 15.25 | 17.74 | 14.95 | 16.41 | 16.67 | A |
| t_wake_ns | 50 at most | none | none | none | none | none | none | none | C |

The noise figure misses its stretch row at every corner but ff_cold, by up to 2.74 dB at ff_hot.

## Wake

The wake bench prints no figure at any corner, because the output has not settled by the end of its 57 ns window. Over the last 5 ns the output tone stands this far from the .ac result at the same code (run C):

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| amplitude, dB | +2.26 | +1.52 | +2.40 | +2.00 | +2.33 | +2.07 | +2.33 |
| phase, degrees | +3.1 | +2.3 | +4.0 | +2.8 | +3.3 | +3.0 | +3.2 |

The bias review traced this to the gate line of the PMOS mirrors, not to the replica loop or the filter's bias time constant (the design review record, section Bias review, B1). When `en` rises, the drain-side enable switches close, the mirror drains fall about 0.55 V, and the gate-drain capacitance of the mirrors pulls their gate line down about 40 mV. The converter amplifier restores the line only slowly, so every mirror runs high and the output stands above its final value at the end of the window. The bias is to be changed to hold that line (`quevra:review:vr_wake` in `signoff/pending`).

## Mismatch at tt

Run A, 40 fixed-seed samples:

| figure | limit | least | greatest | mean | standard deviation |
|---|---|---|---|---|---|
| phase_rms_deg | 3.0 at most | 0.838 | 1.013 | 0.926 | 0.033 |
| gain_rms_db | 0.8 at most | 0.136 | 0.156 | 0.143 | 0.005 |
| gain_fs_db | -3.0 at least | -1.76 | 1.77 | 0.32 | 0.78 |
| idd_ma | 6.0 at most | 2.28 | 4.22 | 3.24 | 0.41 |
| idd_off_ua | 10 at most | 4.33 | 6.64 | 5.23 | 0.54 |

Every sample meets every binding row on the schematic. With the extracted array in place of the schematic one, the full-scale gain of some samples falls below the -3 dB limit, so gain_fs_mc fails. The supply current spreads 12.8 percent (one standard deviation) over the samples, and the full-scale gain follows it. This is the mismatch of the V/R bias (`quevra:review:vr_mismatch`).

## States at tt

The plot shows the 64 states of run A at tt against the ideal states on a circle of the mean gain, turned by the circular mean of the phase errors. `states_post.py --plot` writes it from that run's `states.dat`:

```
SIGNOFF_CORNER=tt build/venv/bin/python benches/vm/states_post.py build/signoff/vm/spec/states/tt --plot doc/vm_states_tt.png
```

![64 states at tt](vm_states_tt.png)

The worst phase error is state 15 at +2.10 degrees and the worst gain error state 21 at +0.26 dB, after the circular mean of -4.28 degrees and the mean gain of -0.10 dB are removed.

## Checks of the benches

| check | result | run |
|---|---|---|
| source-stepped against cold operating points, all 66 codes at ss_hot | worst 0.00001 dB (code 23) and 0.0001 degrees (code 9), against 0.01 dB and 0.05 degrees | D |
| .ac against a single-tone .tran, four codes at tt | worst -0.0025 dB and -0.061 degrees (k = 56, 315 degrees), against 0.1 dB and 1 degree | E |
