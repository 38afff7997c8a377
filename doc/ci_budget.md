# CI budget

CI must finish within 60 minutes on a 2-core machine. Most of that time goes to `signoff run signoff/vm.toml`, which runs every bench of the phase shifter at each corner and, for the binding rows, at 40 mismatch samples at tt. This page gives the measured CI run, the time of each bench in it, and what was done to the benches to bring it down.

## Measured run of CI

`.ci/run` on a clean clone of commit 667c6f2, with an empty HOME and `taskset -c 6,7` to hold it to 2 cores of the 8-core machine, passed in 45 min 36 s (2736 s). Other simulations of this project ran on the other six cores for parts of it: seven wake runs and a states check during the build and the tests, and a mismatch study of about 4 minutes near the end of the spec check. The log gives these parts:

| part | wall time |
|---|---|
| building quevra | 3 min 6 s |
| characterising on 2 workers | 162 s |
| `quevra fftcheck vm` | 37 s |
| DRC of `vm_unit` and `vm_array` | 87 s |
| PEX of both | 86 s |
| the spec check of `signoff run signoff/vm.toml` | 1236 s |
| the faults check: the three layout faults, and the two phase faults, each with the states bench at the seven corners | 617 s |

The rest (fetching, the tests, sizing with its .ac search, drawing, opcheck, the layout and wiring checks, and the TIA's sign-off) took about 14 minutes together. This is the first CI run in which signoff judges each binding row at the seven corners and over the 40 samples itself, and in which the two phase faults run at the seven corners of the phase row.

The spec check ran these benches, two at a time. The time of each run is that from its deck's writing to its log's last change in `build/signoff/vm/spec`:

| bench | runs | mean | least | greatest | summed |
|---|---|---|---|---|---|
| states | 47 (7 corners and 40 samples) | 45.4 s | 30.3 s | 70.1 s | 2135 s |
| supply | 47 (7 corners and 40 samples) | 3.8 s | 2.8 s | 4.7 s | 178 s |
| p1db | 7 corners | 11.4 s | 9.8 s | 12.7 s | 80 s |
| noise | 7 corners | 1.9 s | 1.6 s | 2.3 s | 13 s |

A states run alone on an idle machine takes about 24 s (the last section). Two at once on this machine take about twice as long each, so the 2 cores give little more than one core's throughput on these runs.

The wake bench is still outside CI. At commit 667c6f2 one schematic run at its 18 ps step to 57 ns took 53 s at tt (seven corners at once on six cores, run C of the datasheet), so its 47 runs would take about 41 minutes of CPU, and at the states bench's slowdown under CI more than 20 minutes on 2 cores. That would take CI past 60 minutes, so `quevra:bench:wake_ci` stays in `signoff/pending`.

## What was done to the benches

The operating point is what costs. ngspice re-solves the operating point of every .ac from scratch, and on this block its default search fails the direct Newton attempt, whose first iteration already returns NaN, and then steps gmin through about 420 iterations: 4 to 6 s a code. These attempts to start each code from the previous one failed. They were probes at ss_hot and tt on copies of the decks and of the netlist, run outside the project, and their decks are not kept:

| attempt | result |
|---|---|
| `.nodeset` on every node from a solved code, set again with `alterparam` and `reset` | the code itself converged in 4 iterations and a code one bit away in 17, but a change of two bits or of a sign fell back to gmin stepping; each `reset` costs about 2 s |
| one .ac swept over 66 frequencies 1 Hz apart, with the code sources as functions of `hertz` | each frequency solves the operating point again, but it starts from the previous .ac solution, not from the previous operating point, and fell back to gmin stepping every time |
| the KLU solver | 12 percent faster on the operating points, but the .tran of the wake bench failed its operating point |
| larger `gmin`, `gshunt`, `itl1` and `itl2`, fewer or more gmin steps | no fewer iterations, or a different answer |

What works is source stepping alone: `optran 0 0 32 0 0 0` skips the direct attempt and gmin stepping, steps the sources in 32 steps, and switches off the transient fallback. With 16 steps it needed about 80 iterations, but six of the 40 mismatch samples failed at every code, and with 20 or 24 steps ss_cold failed; 32 steps converged at every corner and sample tried. The transient fallback is off because in one sample it ended at an operating point that gave 0.025 dB less gain than the converged one, and because signoff voids any run that prints an ngspice error, so a failed attempt cannot be retried inside a run.

The wake bench's step of 18 ps is the largest of 10, 18, 20 and 40 ps that reproduced the 10 ps run within 0.1 dB and 0.5 degrees at tt, from the moment the output came within 3 dB of its .ac result to the end (`benches/vm/wake_step_study.py` on run C, commit 6403373):

| step | largest amplitude difference | largest phase difference | verdict |
|---|---|---|---|
| 18 ps | -0.044 dB | -0.42 degrees | within |
| 20 ps | -0.060 dB | -0.56 degrees | outside |
| 40 ps | -0.33 dB | -2.94 degrees | outside |

The difference grows with the square of the step, which is the trapezoidal rule's phase error at 2.4 GHz. That study ran under an earlier rule, which took the largest step within the limits wherever it stood. The study now stops at the first step that fails, and it also holds every step's settled offset, the smallest step's too, within 0.05 dB and 0.3 degrees of the .ac gain. It has not been run under that rule, because no corner settles yet (`quevra:review:vr_wake`).

The states bench reached about 1.6 s a code on the quad stack and reaches about 0.7 s on the folded stack, against the aim of 0.5 s, and `signoff/pending` keeps that open as `quevra:bench:states_speed`. On the quad stack almost half of every Newton iteration was spent in the 330 MOSFETs of the dummy and spare tiles, whose terminals are all on `vss`: in one of the probes above, a copy of the netlist without those tiles took 5.3 ms an iteration against 9.8 ms with them (one operating point at ss_hot). The plan draws the dummy tiles so that they extract as few devices as their rows allow, which will cut that share once the array is drawn.

The supply and wake benches step the sources 64 times instead of 32, because their operating point with `en` low did not converge at ss_cold in 32 on the folded stack. `quevra opcheck vm` takes 64 steps for the same reason.

## Earlier runs of CI

`.ci/run` on a clean clone of commit a0d1245 (the drawn array, with the phase faults held at tt and the binding rows at the other corners by a script of the project) passed in 23 min 41 s on 2 cores, with 778 s in the spec check and 175 s in the faults check. `.ci/run` on a clean clone of commit 74724aa (the folded stack), with an empty HOME and `taskset -c 0,1` to hold it to 2 cores of the 8-core machine, passed in 28 min 17 s (52 min of user CPU). The log gives these parts: building quevra 1 min 50 s, characterising on 2 workers 106 s, `quevra fftcheck vm` 38 s, DRC of `vm_unit` 63 s and the spec check of `signoff run signoff/vm.toml` 1197 s, which holds the 47 states runs. The rest (fetching, the tests, sizing with its .ac search, drawing, opcheck, the TIA's sign-off and `make corners`) took about 3 minutes together.

The run before the folded stack, on a clean clone of commit c425c4c, passed in 56 min 2 s (108 min of user CPU). Its parts:

| part | wall time |
|---|---|
| fetching and building quevra | 3.4 min |
| the Rust and Python tests, then characterising on 2 workers (173 s) | 3.8 min |
| sizing, drawing, `quevra opcheck vm` (54 s) and `quevra fftcheck vm` (103 s) | 2.9 min |
| `signoff run signoff/vm.toml`: DRC of `vm_unit` 127 s, then the spec check 2725 s | 45.6 min |
| `signoff run signoff/tia.toml` and `make corners` | 0.5 min |

That left 4 minutes. To widen the margin, three steps were then made cheaper, each checked against the run before:

| step | change | time | effect on the result |
|---|---|---|---|
| `quevra opcheck vm` | operating points by 32 source steps, as in the benches | 54 s to 27 s | every figure still within 10 percent; the largest difference is still the disabled current at ff_hot, 8.97 percent |
| `quevra fftcheck vm` | 8 periods of settling instead of 12 | 103 s to 78 s | the four codes move by 0.0001 dB or less |
| p1db bench | 4 periods of reference and 3 periods a step instead of 8 and 4 | 45 s to 29 s a run | ip1db moved by +0.07 dB at tt (-6.19 to -6.12 dBm) and +0.05 dB at ss_cold, because each step now settles for 2 periods before the period that is measured |

## The states bench on the extracted array

Once the block is drawn, signoff will run the benches on its extracted netlist. These runs show what the extracted array alone costs, with the rest of the block from its schematic. Each ran as `signoff sim CONFIG states --corner CORNER --samples 0 --schematic -j 1 --out DIR`, pinned to one core with `taskset`, from a configuration under `build/` that points the cell `vm` at the netlist (`doc/vm_layout.md`, section The benches on the extracted array). Up to three other simulations of other work ran on the 8-core machine at the same time, so the times may read a little high. The extracted array is that of commit 7cf709d, which ea7b9db keeps, joined to the schematic of ea7b9db by `benches/vm/extracted_array.py`.

| netlist | MOSFETs | corner | one run | a code |
|---|---|---|---|---|
| schematic of commit 69aa5ed | 662, 270 of them shorted dummies | tt | 74 s | 1.1 s |
| | | ss_hot | 69 s | 1.0 s |
| schematic of commit ea7b9db, which leaves the shorted dummies out | 392 | tt | 23.5 s | 0.36 s |
| | | ss_hot | 25.2 s | 0.38 s |
| extracted array (with R and C), the rest from the schematic of ea7b9db | 1082, 480 of them in the dummy and spare tiles, with 8188 capacitors and 4031 resistors | tt | 3326 s | 50 s |
| | | ss_hot | 3202 s | 48.5 s |

The four runs of commit 69aa5ed ran at once on four cores. The two runs of the extracted array ran at once on two cores, beside the probes below and the schematic runs of ea7b9db on two others. A first pair of runs on the extracted array of commit 69aa5ed was stopped by signoff's 30-minute limit on one run after 24 and 25 of the 66 codes (about 75 s a code, four runs at once), so the configuration gives the bench `minutes = 240`. The two-code I/Q copy of the deck took 119 s at tt and 89 s at ss_hot on the extracted array, and 4 s on the schematic.

At 50 s a code, 47 states runs would take about 43 hours of CPU, 22 hours on 2 cores, against the 60 minutes of the whole CI run and the aim of 0.5 s a code. The states bench cannot run on this netlist in CI as it stands. To find where the time goes, one code (I = 15, Q = 0) was run at tt on copies of the joined netlist, changed as the table says. The copies are not kept.

| array netlist | one run | gain_fs at tt |
|---|---|---|
| as extracted | 72 s | -2.01 dB |
| without the 480 devices that have every terminal on vss | 53 s | -2.01 dB |
| without the dummies, and the pieces of ph0 to ph270 joined (their 140 resistors dropped) | 29 s | -1.85 dB |
| the same with the pieces of outp and outn joined instead (150 resistors) | 28.5 s | -1.89 dB |
| the same with the pieces of the 90 stack nodes joined instead (510 resistors) | 11.6 s | -1.94 dB |
| the same with the pieces of vss, vdd and vtail joined instead (2891 resistors) | 12.5 s | -1.88 dB |
| capacitors only, every resistor dropped and its pieces joined | 4.6 s | -1.52 dB |
| capacitors only, without the dummies | 3.4 s | -1.52 dB |

The resistors cost most of the time, and leaving out the dummies saves about a quarter of it. A netlist with capacitors alone runs at the schematic's speed, but it reads 0.49 dB more gain, which the four groups of resistors share (0.16 dB on the phase lines, 0.12 dB on the outputs, 0.07 dB on the stack nodes and 0.13 dB on the supplies). It therefore cannot stand in for the extracted netlist at sign-off.
