# Phase shifter datasheet

These are the figures of the phase shifter's schematic, `build/vm/vm.spice` as `quevra tile vm` writes it from the sizing, on the benches of `benches/vm`. The block is not drawn yet, so nothing here is extracted and nothing is signed off. Every figure comes from commit 6403373 on an 8-core machine, from one of these runs:

| run | command |
|---|---|
| A | `signoff run signoff/vm.toml` (states at the seven corners and at 40 mismatch samples at tt, supply at the 40 samples, p1db and noise at the seven corners) |
| B | `signoff sim signoff/vm.toml supply --schematic --samples 0` (supply at the seven corners) |
| C | `signoff sim signoff/vm_wake.toml wake --schematic --samples 0` (wake at the seven corners) |
| D | `build/venv/bin/python benches/vm/states_cold_check.py build/signoff/vm/spec/states/ss_hot`, on run A's states run at ss_hot |
| E | `quevra fftcheck vm --workers 2` |

## Corners

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | run |
|---|---|---|---|---|---|---|---|---|---|
| phase_rms_deg | 3.0 at most | 0.965 | 0.921 | 0.912 | 0.952 | 0.942 | 0.961 | 0.969 | A |
| gain_rms_db | 0.8 at most | 0.144 | 0.139 | 0.139 | 0.144 | 0.139 | 0.144 | 0.144 | A |
| gain_fs_db | -3.0 at least | -0.81 | -1.65 | 0.01 | -1.29 | -0.12 | -0.54 | -1.01 | A |
| gain_range_db | 17 at least (stretch) | 23.06 | 23.06 | 23.11 | 22.91 | 23.13 | 23.07 | 23.06 | A |
| idd_ma | 6.0 at most | 2.95 | 3.26 | 2.61 | 2.79 | 3.29 | 3.04 | 2.85 | B |
| idd_off_ua | 10 at most | 5.16 | 5.49 | 3.84 | 6.99 | 6.12 | 5.21 | 5.12 | B |
| ip1db_dbm | -10 at least (stretch) | -6.19 | -5.88 | -7.77 | -5.53 | -6.29 | -6.50 | -6.13 | A |
| nf_db | 15 at most (stretch) | 16.54 | 17.51 | 15.30 | 17.73 | 14.88 | 16.41 | 16.64 | A |
| t_wake_ns | 50 at most | none | none | none | none | none | none | none | C |

The p1db bench was shortened after these runs, to 3 periods a step (the CI budget document), which moved ip1db by +0.07 dB at tt and +0.05 dB at ss_cold. The noise figure misses its stretch row at six corners. At tt the load resistors give 28 percent of the output noise and the second-stage polyphase resistors 22 percent.

The wake bench prints no figure at any corner, because the output has not settled by the end of its 57 ns window. Over the last 5 ns the output tone stands this far from the .ac result at the same code:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| amplitude, dB | +2.29 | +1.61 | +2.52 | +2.03 | +2.32 | +2.13 | +2.36 |
| phase, degrees | +5.5 | +4.1 | +7.1 | +4.8 | +5.9 | +5.4 | +5.6 |

At tt the gate bias of the pairs and the filter sits at 0.664 V while `en` is low. After `en` rises it climbs at about 2.4 mV/ns and reaches 0.83 V at 57 ns, and the amplifier's output node of the replica loop rises with it. The wake is therefore set by the replica loop's slew, not by the polyphase filter's bias time constant.

## Mismatch at tt

Run A, 40 fixed-seed samples:

| figure | least | greatest | mean | standard deviation |
|---|---|---|---|---|
| phase_rms_deg | 0.930 | 1.035 | 0.976 | 0.029 |
| gain_rms_db | 0.135 | 0.162 | 0.145 | 0.006 |
| gain_fs_db | -3.33 | 0.10 | -1.03 | 0.95 |
| idd_ma | 2.06 | 3.77 | 2.93 | 0.44 |
| idd_off_ua | 4.15 | 6.66 | 5.26 | 0.68 |

gain_fs misses its limit at sample 29 (-3.33 dB) and sample 9 (-3.30 dB). The supply current spreads by 15 percent (one standard deviation) over the samples, and the full-scale gain follows it: the tail currents come from the V/R bias, whose mismatch the review of that bias predicted (V3).

## States at tt

The plot below shows the 64 states of run A at tt against the ideal states on a circle of the mean gain, turned by the circular mean of the phase errors. It is written by `states_post.py --plot` from that run's `states.dat`:

```
SIGNOFF_CORNER=tt build/venv/bin/python benches/vm/states_post.py build/signoff/vm/spec/states/tt --plot doc/vm_states_tt.png
```

![64 states at tt](vm_states_tt.png)

The worst phase error is state 47 at +2.38 degrees and the worst gain error state 21 at +0.26 dB, after the circular mean of -25.4 degrees and the mean gain of -1.36 dB are removed.

## Checks of the benches

| check | result | run |
|---|---|---|
| source-stepped against cold operating points, all 66 codes at ss_hot | worst 0.00003 dB and 0.0001 degrees, against 0.01 dB and 0.05 degrees; the cold run took 441 s | D |
| .ac against a single-tone .tran, four codes at tt | worst 0.0040 dB and 0.071 degrees, against 0.1 dB and 1 degree | E |
