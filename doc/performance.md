# Characterisation speed

`make` characterises both devices at all five MOS corners and three temperatures over seven lengths at three finger widths (2, 1 and 0.3 um): 630 ngspice runs, one for each device, finger width, corner, temperature and length, each sweeping six VSB values. This page records how long that takes and how much of the time is quevra's own.

The overhead figure is the wall time of the whole `quevra char` command (the runs, reading their raw files and writing the 90 tables) over the summed CPU time of the ngspice runs divided by the worker count. A ratio of 1.00 means that the workers never waited on quevra. The aim is a ratio under 1.10.

## Measured

The figures below come from commit 572f807 on an 8-core AMD EPYC machine (one thread per core), with this command and `--workers` set to 8 and to 2:

```
quevra char --device sg13_lv_nmos,sg13_lv_pmos --out /tmp/bench_gmid --workers N
```

| workers | wall time | ngspice CPU | wall over CPU per worker |
|---|---|---|---|
| 8 | 17.9 s | 125.0 s | 1.143 |
| 2 | 69.1 s | 126.3 s | 1.094 |

A second run on each gave 1.148 on 8 workers and 1.100 on 2. CI runs on 2 cores, where the ratio sits at the aim. On 8 workers it is over the aim, and `signoff/pending` keeps that open. Earlier measurements with one finger width (210 runs) gave 1.145 on 8 workers and 1.095 on 2 at commit 7bc817d (six VSB values), and 1.130 and 1.072 at commit 50812be (three VSB values): the raw files that quevra reads have doubled since 50812be, while each ngspice run has not.

## Where the time goes

To separate quevra from ngspice itself, 210 copies of one sweep deck of commit 50812be were run by `xargs -P N` in their own folders, with no quevra involved. That gave a ratio of 1.002 on 2 processes and 1.029 on 8, so about 3 percent of the 8-worker figure comes from running eight ngspice processes at once, not from quevra.

A run of the NMOS alone on 2 workers at commit 50812be (three VSB values), with the runner timed around each job, split quevra's part as follows: reading the three raw files of a run took about 3 ms (0.33 s over 105 runs), preparing the run folder about 1 ms, and formatting and writing the 15 tables about 0.4 s at the end. Reading the tables back before they are written costs about 2 percent and is kept, so that no table that the reader would refuse is ever written.

The remaining 8-worker overhead is mostly table writing, which starts only when the last run ends. Writing each table as soon as its lengths are done would hide most of it.
