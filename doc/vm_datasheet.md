# Phase shifter datasheet

These are the figures of the phase shifter's schematic, `build/vm/vm.spice` as `quevra tile vm` writes it from the sizing, on the benches of `benches/vm`. The block is not drawn yet, so nothing here is extracted and nothing is signed off. The schematic holds no wiring; the sizing document gives the .ac with the routed wiring estimate. Every figure comes from commit 8c5ed31 on an 8-core machine, from one of these runs:

| run | command |
|---|---|
| A | `signoff run signoff/vm.toml` (states at the seven corners and at 40 mismatch samples at tt, supply at the 40 samples, p1db and noise at the seven corners) |
| B | `make corners`, which runs `signoff sim signoff/vm.toml supply --schematic --samples 0` (supply at the seven corners) and holds the binding rows at every corner |
| C | `signoff sim signoff/vm_wake.toml wake --schematic --samples 0` (wake at the seven corners) |
| D | `build/venv/bin/python benches/vm/states_cold_check.py build/signoff/vm/spec/states/ss_hot`, on run A's states run at ss_hot |
| E | `quevra fftcheck vm` |

The tables below are those of commit 8c5ed31. Since then the sizing holds its margin on the wiring of the drawn array, which raised the unit current to 110 uA, and the netlists leave the shorted dummy devices out. `.ci/run` on a clean clone of commit a0d1245 (runs A and B of that commit) gives these worst figures, on the schematic as before:

| figure | limit | over the seven corners | over the 40 samples at tt |
|---|---|---|---|
| phase_rms_deg | 3.0 at most | 0.928 at ff_hot | 0.837 to 1.013 |
| gain_rms_db | 0.8 at most | 0.146 at ss_cold | 0.136 to 0.156 |
| gain_fs_db | -3.0 at least | -0.38 at ss_hot | -1.76 to 1.77 |
| idd_ma | 6.0 at most | 3.62 at ff_cold | 2.28 to 4.22 |
| idd_off_ua | 10 at most | 7.07 at ff_hot | 4.33 to 6.64 |
| gain_range_db | 17 at least (stretch) | 23.08 at ff_hot | |
| ip1db_dbm | -10 at least (stretch) | -6.23 at ss_cold | |
| nf_db | 15 at most (stretch) | 17.74 at ff_hot, and 14.94 at ff_cold, the only corner that meets it | |

The layout document gives the states bench with the extracted array in place of the schematic one.

## Corners

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | run |
|---|---|---|---|---|---|---|---|---|---|
| phase_rms_deg | 3.0 at most | 0.918 | 0.899 | 0.926 | 0.927 | 0.908 | 0.916 | 0.921 | A |
| gain_rms_db | 0.8 at most | 0.142 | 0.140 | 0.145 | 0.139 | 0.141 | 0.142 | 0.142 | A |
| gain_fs_db | -3.0 at least | 0.38 | -0.42 | 1.36 | 0.05 | 0.95 | 0.67 | 0.19 | A |
| gain_range_db | 17 at least (stretch) | 23.18 | 23.16 | 23.20 | 23.08 | 23.21 | 23.17 | 23.18 | A |
| idd_ma | 6.0 at most | 3.11 | 3.43 | 2.75 | 2.94 | 3.46 | 3.20 | 3.00 | B |
| idd_off_ua | 10 at most | 5.13 | 5.46 | 3.81 | 6.99 | 6.09 | 5.18 | 5.10 | B |
| ip1db_dbm | -10 at least (stretch) | -4.81 | -4.42 | -6.35 | -3.92 | -5.10 | -5.08 | -4.77 | A |
| nf_db | 15 at most (stretch) | 16.68 | 17.57 | 15.37 | 17.87 | 15.05 | 16.53 | 16.79 | A |
| t_wake_ns | 50 at most | none | none | none | none | none | none | none | C |

The noise figure misses its stretch row at every corner, by 0.05 dB at ff_cold and 2.87 dB at ff_hot.

The wake bench prints no figure at any corner, because the output has not settled by the end of its 57 ns window. Over the last 5 ns the output tone stands this far from the .ac result at the same code:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| amplitude, dB | +2.22 | +1.52 | +2.39 | +1.96 | +2.32 | +2.06 | +2.29 |
| phase, degrees | +3.2 | +2.3 | +4.0 | +2.8 | +3.3 | +3.1 | +3.2 |

Run C at ss_cold first failed its operating point with `en` low in 32 source steps, so the wake bench, like the supply bench, now takes 64, and ss_cold was run again alone. On the schematic of commit 6403373 the gate bias of the pairs and the filter sat at 0.664 V at tt while `en` was low, and after `en` rose it climbed at about 2.4 mV/ns to 0.83 V at 57 ns, with the amplifier's output node of the replica loop rising with it. The wake was therefore set by the replica loop's slew, not by the polyphase filter's bias time constant. That trace was not taken again on this schematic, whose output stands as far from its .ac result.

## Mismatch at tt

Run A, 40 fixed-seed samples:

| figure | least | greatest | mean | standard deviation |
|---|---|---|---|---|
| phase_rms_deg | 0.874 | 1.012 | 0.924 | 0.031 |
| gain_rms_db | 0.136 | 0.177 | 0.145 | 0.007 |
| gain_fs_db | -2.04 | 1.43 | 0.36 | 0.72 |
| idd_ma | 2.13 | 4.49 | 3.18 | 0.47 |
| idd_off_ua | 4.32 | 7.59 | 5.38 | 0.82 |

Every sample meets every binding row. The supply current spreads by 15 percent (one standard deviation) over the samples, and the full-scale gain follows it: the least gain and the least supply current are both sample 30. The tail currents come from the V/R bias, whose mismatch the review of that bias predicted (V3).

## States at tt

The plot below shows the 64 states of run A at tt against the ideal states on a circle of the mean gain, turned by the circular mean of the phase errors. It is written by `states_post.py --plot` from that run's `states.dat`:

```
SIGNOFF_CORNER=tt build/venv/bin/python benches/vm/states_post.py build/signoff/vm/spec/states/tt --plot doc/vm_states_tt.png
```

![64 states at tt](vm_states_tt.png)

The worst phase error is state 15 at +2.10 degrees and the worst gain error state 21 at +0.26 dB, after the circular mean of -4.99 degrees and the mean gain of -0.12 dB are removed.

## Checks of the benches

| check | result | run |
|---|---|---|
| source-stepped against cold operating points, all 66 codes at ss_hot | worst 0.0025 dB and 0.0018 degrees (code 32), against 0.01 dB and 0.05 degrees; the check took 285 s | D |
| .ac against a single-tone .tran, four codes at tt | worst 0.0025 dB and 0.062 degrees, against 0.1 dB and 1 degree | E |
