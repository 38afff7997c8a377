Design review of the plan
=========================

The plan was reviewed before any design work began, and it was changed wherever the
review found a fault. The table below records each finding with its failing case and
severity, the fix that now stands in the plan, and the test or run of this project that
covers it. Where that test or run does not exist yet, the table says so, and you will
find there the pending row that keeps the item open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - A fixed 0.70 V gate bias on the pairs leaves the tail 0.09 to 0.12 V of VDS at
       ss_cold (code 15, 15, 50 uA per side). An L = 0.5 um tail then carries 0.62 to
       0.78 of its current, about 1.3 to 2 dB of gain is lost, and opcheck exceeds its
       10 percent bias limit. A wider pair would recover headroom but puts up to 1.9 pF
       on each polyphase node.
     - serious
     - A replica sets the gate bias of the polyphase filter and the pairs, and it keeps
       the tail VDS at 0.20 V or more at every corner (about 0.80 to 0.85 V of gate bias
       at ss_cold). See the plan, section Phase shifter, Topology and Budgets.
     - ``quevra opcheck vm`` in ``make check`` prints the tail VDS of an array unit and of
       the replica and every tail current at ss_cold, and fails beyond 10 percent of the
       sizing. At commit 572f807 it measured 0.252 V of unit tail VDS at ss_cold and 0.250
       to 0.259 V at the other three corners (the sizing keeps 30 mV or more over the
       0.20 V floor at every corner). The supply bench does not exist yet
       (``vm:spec:idd``).
   * - R2
     - ``quevra char`` swept three MOS corners at one temperature and had no VSB axis.
       The sizing could not see ss_cold, ff_hot, sf or fs, and it predicted 0.16 V where
       0.12 V is reached.
     - serious
     - ``quevra char`` sweeps the tt, ss, ff, sf and fs models at -40, 27 and 85 C, with
       VSB as one of its axes. See the plan, section Flow.
     - ``lookup_at_ss_cold_with_vsb_matches_direct_op`` in ``tests/char_cross.rs``, run
       by ``make check``. It characterises mos_ss at -40 C, looks up gm/ID = 12 at
       50 uA, L = 0.3 um and VDS = 0.45 V (both between grid points) and VSB = 0.2 V,
       and simulates the looked-up width directly. In the run at commit 50812be the
       direct simulation gave gm/ID = 12.037 (0.31 percent off) and an fT 0.79 percent
       from the look-up, against a limit of 2 percent. ``quevra char`` sweeps all five
       MOS corners at -40, 27 and 85 C with VSB at 0, 0.2 and 0.4 V.
   * - R3
     - A commutating quad on the output nodes loads each output with all 30 units, on
       and off (about 290 fF, or 380 to 410 fF with the bus and the load). With R_L near
       270 ohm the output pole falls to 1.5 GHz and gain_fs is -3.1 to -4.1 dB at tt.
     - serious
     - The quad sits at the pair drains, below the cascode steering switches, so each
       output sees one switch drain per unit. A schematic model of this stack with 2 pF
       of coupling gave -1.5 dB at tt and -2.8 dB at ss_hot. A selector at the gates
       lost about 2 dB more in the same model. See the plan, section Phase shifter,
       Topology.
     - Topology: the drawn unit cell vm_unit has its quad at the pair drains under the
       steering switches, and its LVS in ``signoff run signoff/vm.toml`` holds the layout to
       that netlist. Sizing: ``quevra size vm`` prints the output-node capacitance at each
       corner (119 to 121 fF at commit 572f807), and ``quevra study vm`` checks the predicted
       gain against a schematic .ac. At commit 572f807 the .ac gives -1.65 dB at ss_hot,
       its worst corner, inside the -3 dB limit. gain_fs is not signed off: the states
       bench and the drawn block do not exist, and ``vm:spec:gain_fs`` holds it open.
   * - R4
     - gain_fs keeps little margin. The model of R3 is only 0.2 dB inside the -3 dB
       limit at ss_hot, where gm/ID falls about 1.3 dB at 85 C and rppd bcs takes
       0.9 dB.
     - serious
     - A constant-gm reference in rppd sets the tail currents, so gm times R_L holds over
       process and temperature. The sizing trades coupling and polyphase capacitance
       against gain (4 pF of coupling gave 0 dB at tt in the model) and aims for 1.5 dB
       of margin at every corner. See the plan, section Phase shifter, Budgets.
     - The constant-gm core was replaced by the V/R bias (see section Review of the V/R
       bias). ``quevra size vm`` prints gain_fs and the margin against the aim at every
       corner. The capacitance study chose 6 pF of coupling and 0.4 pF of filter
       capacitance. At commit 572f807 the margin is 1.55 dB by the model (ff_hot), and
       the schematic .ac of ``quevra study vm`` keeps 1.35 dB at ss_hot, its worst
       corner. The model reads up to 0.94 dB above the .ac, which
       ``quevra:size:vm:gain_model`` keeps open.
   * - R5
     - The first wake bench (150 ns, a one-period DFT at 4 ps steps, about 480 PSP
       devices, 47 runs) needs 26 to 108 minutes on 2 cores by itself, against
       60 minutes for all of CI. The three phase faults add 18 to 36 minutes.
     - serious
     - The wake transient starts ``en`` at 2 ns and stops at 70 ns with a 10 ps maximum
       step. Its final value is the mean of the last 5 ns and must agree with the .ac
       result at the same code. One extracted run is timed before the CI budget is
       fixed, and the measured figures replace the estimate. See the plan, sections
       Benches and CI.
     - Partly covered. ``benches/vm/wake.sp`` stops at 57 ns with an 18 ps step, the
       largest of 10, 18, 20 and 40 ps that reproduced the 10 ps run within 0.1 dB and
       0.5 degrees at tt (``benches/vm/wake_step_study.py``, commit 6403373, figures in
       the CI budget document). One schematic run takes about 110 s, so the 47 runs do
       not fit CI, and the bench runs from ``signoff/vm_wake.toml`` outside it
       (``quevra:bench:wake_ci``). No extracted run exists, because the block is not
       drawn (``quevra:tile:vm``).
   * - R6
     - The TIA loop closes inside the cell, where the OTA, R_F and C_F all meet at
       ``inp``, ``inn``, ``outp`` and ``outn``. No loop-gain probe can be inserted on the
       signed-off cell, and an ideal source drawn inside fails LVS. pm_deg would never
       print.
     - serious
     - The outer ends of the two feedback networks are the pins ``fbp`` and ``fbn``. The
       next level and every bench except the loop bench strap ``fbp`` to ``outn`` and
       ``fbn`` to ``outp``. The loop bench joins them through the probe. See the plan,
       section Transimpedance amplifier, Topology.
     - Not covered yet. A ``signoff sim`` of the loop bench on the extracted TIA will
       print pm_deg, and the check against a second method must agree within 2 deg.
       The TIA, its bench and that check do not exist. The pending rows
       ``quevra:tile:tia``, ``quevra:loopcheck:tia`` and ``tia:spec:pm`` hold it open.
   * - R7
     - The TIA phase margin as budgeted is about 10 deg. C_F (0.8 to 1.2 pF) is the
       compensation itself and not a trim. ss_hot with rppd bcs is the worst case for
       the margin, while ff_hot sets the bandwidth.
     - serious
     - ``quevra size tia`` sizes C_F for 55 deg of phase margin or more at ss_hot and
       checks the
       bandwidth at ff_hot and ss_cold. See the plan, section Transimpedance amplifier,
       Budgets.
     - Not covered yet. The loop bench at ss_hot and the ac bench at ff_hot and ss_cold
       will cover it, and neither bench exists yet. The pending rows
       ``quevra:size:tia``, ``tia:spec:pm`` and ``tia:spec:bw`` hold it open.
   * - R8
     - With the bias off, the TIA outputs float. If they sit below the pair threshold
       when ``en`` rises, the pair carries no current and the common mode can only rise
       by leakage (about 50 us). An .op started from zero can settle in the same state.
     - serious
     - While the TIA is disabled, small switches hold its inputs and outputs near the
       common-mode reference, and the bias has a start-up path. See the plan, section
       Transimpedance amplifier, Topology.
     - Not covered yet. The TIA wake bench from .ic of 0 V and of 1.2 V on all four
       signal nodes, and an .op with .nodeset 0, will cover it. The pending rows
       ``tia:spec:wake`` and ``quevra:opcheck:tia`` hold it open.
   * - R9
     - The NMOS input pair of the TIA at a 0.70 V common mode leaves its tail the same
       0.09 to 0.15 V at ss_cold as in R1.
     - serious
     - The CMFB reference sets the TIA common mode near 0.85 V, which leaves the tail
       0.20 V or more at ss_cold. See the plan, section Transimpedance amplifier,
       Topology.
     - Not covered yet. ``quevra opcheck tia`` at ss_cold will print the tail VDS, and
       it does not exist yet. The pending rows ``quevra:size:tia`` and
       ``quevra:opcheck:tia`` hold it open.
   * - R10
     - An open first-stage polyphase capacitor leaves the RMS phase error at 0.8 to
       1.5 deg, because the second stage rejects the image. Only an open second-stage
       capacitor raises it to 3.6 to 9.4 deg, past the 3 deg limit.
     - serious
     - The planted fault opens one named second-stage capacitor, and its patch gives the
       reason for that stage. See the plan, section Proofs.
     - Not covered yet. The polyphase filter and both fault entries (one must fail LVS,
       the other the phase row) do not exist. The study with each of the eight
       capacitors opened is not a gate and has not been run. The pending rows
       ``quevra:fault:open_ppf_cap_lvs`` and ``quevra:fault:open_ppf_cap_phase`` hold it
       open.
   * - R11
     - The layout check took its list of dummies from the same placement that the fault
       edits. Dropping the dummies in ``place`` removes them from every view, and the
       check still passes.
     - serious
     - The check derives the dummy ring and the guard ring that must be there from the
       grid size in the sizing, not from the placement's list of dummies. See the plan,
       section Phase shifter, Layout.
     - Covered. ``quevra layoutcheck vm`` reads the written GDS and takes the grid from
       ``[block.grid]`` of the sizing and the spares from the centroid order, never from
       the placement. Two faults in ``signoff/vm.toml`` drop the dummies, one in the
       placement (``drop_dummies_place``) and one in the GDS writer alone
       (``drop_dummies_gds``), and the check fails on both (faults check of ``.ci/run``
       on commit a0d1245). Its tests cut the ring on each side, remove it, and remove one
       and two dummies and a spare (``tests/layoutcheck.rs``).
   * - R12
     - rppd moves -0.97 to +0.90 dB over the corners with temperature, because its
       contacts have -950 ppm/K. That leaves only 0.03 to 0.12 dB of the +-1 dB window
       for finite loop gain.
     - minor
     - R_F is centred on the middle of its corner spread and drawn about 1 um wide, and
       the OTA keeps 46 dB of loop gain or more. See the plan, section Transimpedance
       amplifier, Budgets.
     - Not covered yet. The TIA ac bench at ff_cold and ff_hot will cover it, and it
       does not exist yet. The pending rows ``quevra:size:tia`` and ``tia:spec:zt`` hold
       it open.
   * - R13
     - A group of one unit (I0 or Q0) cannot have its centroid at the centre of a 4 by 8
       grid. A placer that enforces the rule for every group therefore finds no
       solution.
     - minor
     - Groups of two or more units are common-centroid. I0 and Q0 are placed
       point-symmetric to each other about the centre. See the plan, section Phase
       shifter, Layout.
     - Covered. The unit tests of ``src/centroid.rs`` hold every group of two or more
       units centred on the 4 by 8 grid, and I0, Q0 and the two spares point-symmetric
       about its centre (``multi_unit_groups_centre_on_the_array``,
       ``single_units_and_spares_are_point_symmetric``). ``vm_array`` places its units
       in that order, and the layout check takes the spares' slots from it.
   * - R14
     - With the magnitude bits switching tails off, the gate capacitance of an off pair
       collapses and the load on the polyphase filter follows the code. In the schematic
       model at I = 15, Q = 0 the I and Q phases came out 2.4 dB apart (0.27 dB with
       every tail off), enough for several degrees of phase error at the diagonal
       states. A simulation of the first fix of R3 showed it.
     - serious
     - Every pair conducts at every code, and the magnitude bit steers the unit's current
       to the outputs or to VDD through cascode switches. The model then gave 0.02 dB of
       I/Q imbalance at I = 15, Q = 0 and 0.19 dB at 15, 15. See the plan, section Phase
       shifter, Topology.
     - ``gate_load_does_not_follow_the_code`` in ``tests/size_vm.rs`` compares the
       predicted gate load with every unit steered to the outputs and to vdd (178.4 and
       177.8 fF at tt, commit 572f807), and ``tail_currents_hold_at_codes_0_0_and_15_15``
       runs .op at both codes and holds every tail current within 2 percent. The I/Q
       balance over the code is not measured yet, because the states bench does not exist
       (``vm:spec:phase_rms``).
   * - R15
     - A full-size replica trickling at 1/15 of its current draws 6.6 uA at ff_hot and
       8.2 uA at ss_hot. With the 4 uA reference core and 3.0 to 3.4 uA of tail leakage,
       the disabled current is 12.4 to 13.8 uA against the 10 uA limit.
     - serious
     - The replica is scaled to 1/8 of a unit or less, which brings its trickle to
       1 uA or less.
       Tail leakage is budgeted from the drawn tail width (5 um tails leak about
       1.3 uA). See the plan, section Phase shifter, Budgets.
     - The replica runs at 1/25 of a unit, and ``quevra size vm`` refuses a sizing whose
       disabled current, replica trickle or gate-bias droop misses the spec at any corner.
       ``quevra opcheck vm`` measures the disabled supply current at tt, ss_cold, ss_hot and
       ff_hot (6.41 uA predicted at ff_hot, 8.97 percent below the measured value at commit
       572f807) and prints the droop (0.125 to 0.169 V). The droop at ss_hot is above the
       plan's 0.15 V and stays open as ``quevra:size:vm:droop``. The supply bench does not
       exist yet (``vm:spec:idd_off``).
   * - R16
     - With constant gm the load drop at code 15, 15 grows at hot corners (0.49 V at
       ff_hot, 0.50 V at ss_hot) while the switch VGS falls. An 8 um steering switch
       then keeps only 0.056 V of VDS at ff_hot. No binding row fails, since the table
       codes steer 14 to 22 units, but the stack had been checked only at ss_cold and
       tt.
     - minor
     - The sizing checks every device of the stack at every corner. It narrows the
       switch or lowers the drop until the switch keeps 0.1 V or more at ff_hot. See the
       plan, section Phase shifter, Budgets.
     - ``quevra size vm`` checks the pair, tail and switch VDS of an array unit at every
       corner and refuses a sizing that misses, and ``quevra opcheck vm`` prints the VDS of
       every stack device of an LSB unit. At commit 572f807 the switch kept 0.162 V at
       ff_hot and 0.278 V at ss_hot.
   * - R17
     - A replica of pair and tail alone has its drain near VDD. DIBL then lowers its VGS
       by 35 to 50 mV against the array, and the array tails sit at 0.15 to 0.165 V
       instead of 0.20 V.
     - minor
     - The replica stacks a quad device and a steering switch with their gates at VDD
       over its pair, so its pair drain sits where the array's do. See the plan, section
       Phase shifter, Topology.
     - The replica's pair, quad and switch drain to vdd, so its pair drain sits where the
       array's do, and a diode sets its tail current. ``quevra opcheck vm`` prints the tail
       VDS of the replica and of an array unit at tt, ss_cold, ss_hot and ff_hot, within 10
       percent of the sizing at commit 572f807 (0.250 to 0.259 V for the unit).

Second review
-------------

A second review of the plan raised four cases. Nothing was simulated for them, and none
of the parts that they concern is built yet: the TIA, its benches and the wake bench of
the phase shifter. Each case holds for the plan as written, so each one adds a rule for
the part, and a row of ``signoff/pending`` keeps it open until the part is built and the
rule is shown to hold.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - case
     - finding and failing case
     - severity
     - rule for the part
     - covered by
   * - S1
     - Each OTA stage closes its own common-mode loop inside the cell, so a probe on the
       ``fbp``/``fbn`` straps driven in common mode sees a path of little gain with both
       loops closed. An output-stage loop with 10 degrees of margin can still pass a
       cm_pm limit of 45 degrees there.
     - serious
     - Each stage's common-mode control line is brought out as a pair of pins that the
       next level straps, as ``fbp`` and ``fbn`` are. The loop bench breaks each strap
       in turn with the others closed. cm_pm_deg is the smallest phase margin over the
       breaks whose loop gain crosses unity. A break that never crosses unity must keep
       its loop gain 10 dB or more below unity at every frequency (finding D3 below).
     - Not built yet. Open as ``quevra:review:tia_cm_loops``.
   * - S2
     - The switches that hold the TIA's inputs and outputs near the common-mode reference
       act only while ``en`` is low. If ``en`` is high as ``vdd`` rises from 0 V, the
       input pair stays off, the first-stage outputs rise to ``vdd``, the output stage is
       off, and the feedback resistors hold the inputs at 0 V. The TIA stays dead until
       ``en`` next falls.
     - serious
     - A start-up pull-up, active while ``en`` is high, lifts the input common mode
       whenever it is too low for the pair to conduct. The ac bench first ramps ``vdd``
       from 0 to 1.2 V in 1 us with ``en`` tied to ``vdd``, holds for 200 ns, and prints
       zt_dbohm only when the tail current then lies within 10 percent of the sizing and
       the input common mode within 20 mV of it (findings D1 and D2 below).
     - Not built yet. Open as ``quevra:review:tia_power_up``.
   * - S3
     - The wake runs start from every signal node at 0 V or at 1.2 V. Either start turns
       on half of the bias devices at once, and both start the Miller capacitors
       uncharged, while a disabled TIA holds them near 0.35 V. A TIA that needs 100 ns
       after a normal gap between bursts can report under 50 ns.
     - serious
     - The wake bench adds a run that starts from the enabled operating point, takes
       ``en`` low for 1 us, then raises it. The node voltages at the end of the gap are
       compared, within 50 mV, with the off-state values that the sizing lists.
       t_wake_ns is the slowest of all runs (finding D4 below).
     - Not built yet. Open as ``quevra:review:tia_wake_from_off``.
   * - S4
     - The wake bench takes its final value from the mean over the last 5 ns, which may
       sit up to 1 degree from the .ac result. With an 18 ns time constant and 0.95
       degrees left at 65.5 ns, the true error reaches 2 degrees at
       65.5 - 18 ln(2/0.95) = 52.1 ns, while the bench sees 2 degrees at
       65.5 - 18 ln(2.95/0.95) = 45.1 ns and passes. The 0.2 dB allowance does the same
       to the amplitude.
     - serious
     - The wake limits are measured from the small-signal result at the same code, in
       the same ngspice session so that a Monte Carlo sample sees one mismatch draw (vm:
       the .ac amplitude and phase at 2.4 GHz). The check that the last 5 ns agree with
       it within 0.2 dB and 1 degree stays. The TIA's wake is driven by a 50 uA DC input
       and judged against 1 percent of the enabled .op's differential output, with
       0.3 mV allowed over the last 5 ns (finding D5 below).
     - Covered for the phase shifter. ``benches/vm/wake.sp`` runs the .ac at full-scale
       code and then the .tran in one ngspice session, and ``wake_post.py`` measures
       every window against that .ac result. Its test on an envelope still 0.95 degrees
       off at the end of the window reports the time at which the phase error falls
       below 2 degrees against the .ac reference, and a run that never settles prints
       no figure (``tests/bench/test_wake_post.py``, in ``make check``). On the
       schematic the bench prints no figure at any corner: the output is still 1.5 to
       2.5 dB and 4 to 7 degrees from the .ac result at 57 ns. The TIA's rule is not
       built (``quevra:review:tia_wake_from_off``).

The four rules change the plan, so one reviewer with only the specification and the plan
tried to break them before they were adopted. The reviewer worked by hand calculation and
small ngspice decks with the kit's models. The rules above already carry the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - id
     - finding and failing case
     - severity
     - fix in the rule
   * - D1
     - No binding TIA row depends on the power-up ramp, so a TIA that latches dead on the
       ramp but finds its good state in the .op still passes. "The same operating point"
       had no tolerance and no hold after the ramp.
     - serious
     - The ramp runs in the ac bench, and zt_dbohm is printed only when the bias after a
       200 ns hold agrees with the sizing (tail current within 10 percent, input common
       mode within 20 mV). ``en`` is tied to ``vdd``.
   * - D2
     - The plan's CI estimate already sums to 60 minutes. A 1.2 us ramp at the 10 ps
       maximum step of the wake bench took about 155 s per corner in a 120-device PSP
       chain (simulated, one thread), about 9 minutes for seven corners on 2 cores. The
       same ramp with no maximum step took about 2 s.
     - serious
     - The ramp runs with no maximum step. Each rule gets its own line in the measured CI
       budget when its bench is built.
   * - D3
     - With both common-mode loops closed, the strap loop gain is about +0.03 (-30 dB,
       both stages invert), computed by hand. It never crosses unity, so a phase margin
       is undefined there.
     - serious
     - cm_pm_deg takes only the breaks that cross unity, and a break that does not must
       stay 10 dB below unity at every frequency. The start-up pull-up of S2 is a
       common-mode loop too, and gets a break of its own.
   * - D4
     - At ss_cold an off NMOS leaks 1.2 pA and an off PMOS 0.66 pA (simulated), so a
       floating 100 fF node needs about 40 ms to move 0.5 V. A run from the disabled .op
       stands for an off time of 0.1 s or more, and "near 0 V" fails a gate held at
       0.21 V by an off switch.
     - serious
     - The third run turns the TIA off for 1 us from its enabled state and then wakes it,
       and its off state is compared with per-net values in the sizing within 50 mV.
   * - D5
     - The TIA's wake bench as planned drives a tone, for which an .op predicts nothing,
       and "1 percent" named no quantity (1 percent of the differential output at 10 uA
       is 0.2 mV, of the single-ended level 8.5 mV).
     - serious
     - A 50 uA DC input current, a band of 1 percent of the enabled .op's differential
       output, and 0.3 mV of agreement over the last 5 ns.

The reviewer also tried whether the .ac reference of S4 is biased by the time step: an
ideal two-stage polyphase filter at 2.4 GHz with a 10 ps step differed from .ac by
0.065 degrees and 0.001 dB with trapezoidal integration, which is negligible.

Review of the V/R bias
----------------------

With the constant-gm bias of the plan, the sized phase shifter missed gain_fs at ss_hot
in a schematic .ac (-3.35 dB against -3 dB). The load resistor is sized for the corner
that draws the most current, so the other corners use less of the available drop. The
plan was changed so that the core's diode voltage, forced across an rppd resistor by
an always-on amplifier through one PMOS mirror finger, sets the mirror current, and so
that the lower part of that resistor gives the replica's tail-VDS target. The unit
current then follows 1/R, which tracks the load, and the target is flat over the
corners. One reviewer with only the specification and the plan tried to break the
change before it was adopted, by hand calculation and small ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - finding and failing case
     - severity
     - disposition
     - covered by
   * - V1
     - With ideal constant gm, ss_hot uses the largest drop of all corners. A drop held
       equal at every corner then loses 0.7 to 1.4 dB at ss_hot, which would put it
       below -3 dB.
     - serious
     - Does not hold for the circuit as built. The sized constant-gm bias drew its
       largest current at ff_hot, and ss_hot used 0.35 V of drop. With the change,
       the schematic .ac at ss_hot rose from -3.35 dB to -1.65 dB.
     - The schematic .ac of commit 60c6698 at the seven corners, in the sizing
       document, section Against ngspice.
   * - V2
     - The mirror gate is kicked when the master's enable switch closes, and the tail
       line reached 5 percent of its current 56 to 73 ns after ``en`` in a model with a
       drain switch, against 18 ns with the gate held.
     - serious
     - Open. The mirror gate is the converter amplifier's output with 1 pF on it,
       which is not a low impedance at 10 ns. The wake bench must show it.
     - Shown open by simulation. The wake bench on the schematic at commit 6403373
       (datasheet document) finds the output 1.5 to 2.5 dB from its .ac result at
       57 ns at every corner, with the gate bias still rising about 2.4 mV/ns at tt.
       Open as ``quevra:review:vr_wake`` and ``vm:spec:wake``.
   * - V3
     - Mismatch of a 2u/0.5u diode into about 60 fingers gave sigma 3.5 percent over
       40 samples, which moves the load drop by up to 9 percent and the gain by about
       0.5 dB.
     - serious
     - Open. The converter's own finger and the master's fingers are of one size,
       but the Monte Carlo of the binding rows does not exist yet.
     - Shown open by simulation. Over the 40 samples of ``signoff run`` at commit
       6403373 the supply current spans 2.06 to 3.77 mA (15 percent standard
       deviation) and gain_fs -3.33 to 0.10 dB, two samples below -3 dB. Open as
       ``quevra:review:vr_mismatch``, ``vm:spec:gain_fs/schematic`` and ``quevra:mc``.
   * - V4
     - An NMOS between the amplifier and the resistor needs its gate near vdd, so the
       amplifier saturates at ss_cold and ss_hot.
     - minor
     - Already handled: the amplifier drives the gate of a PMOS mirror finger whose
       drain feeds the resistor, as the reviewer suggested.
     - ``quevra opcheck vm`` at tt, ss_cold, ss_hot and ff_hot holds the converter
       current through the array tails within 10 percent.
   * - V5
     - The converter and its amplifier add 1.4 to 1.7 uA that stay on when disabled,
       which brings the total near 8 to 9 uA at ff_hot.
     - minor
     - The core runs at 0.45 of its budget per branch, so that the core and the
       converter together stay within the spec's 4 uA, and ``quevra size vm``
       refuses a sizing that misses it.
     - ``quevra opcheck vm`` measures the disabled current at ff_hot within 10 percent
       of the sizing.

Layout review
-------------

The layout part of the plan was reviewed by one more reviewer who had no part in it,
before any of it was drawn. The reviewer extracted the drawn unit cell and 100 um test
lines with Magic and the kit's rules, and ran short .ac decks on copies of the sized
block's netlist with capacitors added. L1's fix was found afterwards, by running the same
decks on a model of the folded stack.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - finding and failing case
     - severity
     - fix in the plan
     - covered by
   * - L1
     - The gain budget left out the unit's inner nodes. 5.4 fF on each pair drain and
       switch source of every unit takes gain_fs at ss_hot from -1.65 to -2.63 dB, and
       30 fF more on each output node and phase line to -3.34 dB.
     - serious
     - The quad is folded into the steering switches, each pair drain shares one
       diffusion with its switches, and the sizing carries a wiring capacitance on every
       node. See the plan, section Phase shifter, Topology and Layout.
     - Covered, with the aim missed. In ``vm_unit`` each pair drain is one diffusion
       with the sources of its switches (a stepped Activ, checked by
       ``tests/tile_vm.rs``), and ``signoff run`` passes DRC, LVS, PEX and LEF on
       ``vm_unit`` and ``vm_array``. The sizing carries the extracted wiring of every
       pair drain, tail node, output node and phase line (``specs/vm_wiring.toml``,
       ``make wiring`` at commit 7cf709d), and its schematic .ac with that wiring keeps
       0.60 dB of gain_fs margin at ss_hot, above the least of 0.5 dB and short of the
       1.0 dB aim (commit ea7b9db, the sizing document, ``quevra:tile:vm:wiring``).
       The .ac and the states bench with the extracted array in place are in the
       layout document.
   * - L2
     - The 30 fF aims for each output node and phase line cannot be met: each such net
       crosses the array, about 230 um, and at 60 fF on both gain_fs at ss_hot is about
       -3.15 dB.
     - serious
     - The budgets come from a routed estimate and then from the extracted array, the
       sizing holds its margin on a .ac with that wiring, and the long lines run on
       upper metal at wide spacing.
     - Covered, with the wiring above the estimate. The extracted array carries
       78.9 and 83.2 fF on the outputs and 73.5 to 75.2 fF on the phase lines, on
       Metal4 buses and Metal5 runs at a 2.12 um pitch, against 52.7 and 41.3 fF in
       the routed estimate at the spec's 4 um space (``make wiring``, commit 7cf709d).
       The sizing holds 0.60 dB on its .ac with these values (commit ea7b9db). The
       figures and their causes are in the layout document, and the misses of the
       margin aim and of the 2 percent symmetry aims are open as
       ``quevra:tile:vm:wiring`` and ``quevra:tile:vm:symmetry``.
   * - L3
     - The wake bench alone would use most of CI: 739 MOSFETs, 330 of them in dummies
       and spares, 8.7 s for an operating point and a one-point .ac at ss_hot, and about
       16 ms per .tran point at 10 ps.
     - serious
     - The wake window ends at 57 ns with the largest step that reproduces the 10 ps
       run, dummy tiles extract as few devices as their rows allow, and each bench's
       time is measured and summed against 60 minutes before it enters CI.
     - Measured on the schematic: the CI budget document gives each bench's time,
       the projected total and a measured run of ``.ci/run`` on 2 cores. On the
       folded stack of commit 8c5ed31 (662 MOSFETs, 270 in dummies and spares) a
       states run takes 47 s against 105 s on the quad stack. The states, supply,
       p1db and noise benches fit and run in CI. The wake bench, at its 18 ps step
       and about 80 s a run, does not, and stays outside CI
       (``quevra:bench:wake_ci``). The dummy tiles are drawn with the unit's rows and
       every terminal on ``vss``. Each of their devices is a shorted dummy, which LVS
       drops on both sides, so every netlist that quevra writes leaves them out
       (commit ea7b9db) and the benches no longer spend time on the 270 MOSFETs of the
       dummy and spare tiles.
   * - L4
     - A tile with no ring and no tap fails the latch-up rule LU.b when signed off on
       its own, and tap strips between rows would break abutment.
     - serious
     - Every tile has a ``vss`` tap strip along one edge, shared by abutment, and the
       closed guard ring stays around the array.
     - Covered. ``vm_unit`` and ``vm_dummy`` carry a ``vss`` tap strip along their
       top edge, across the whole tile, and no guard ring. ``signoff run`` passes DRC
       on ``vm_unit`` alone and on ``vm_array``, which holds ``vm_dummy`` in its
       ring and spare slots inside the closed guard ring (commit 7cf709d).
       ``quevra layoutcheck vm`` fails on a missing dummy or an open guard ring, and
       two planted faults check it.
   * - L5
     - The wake budget still said R_b of 4.5 kohm with 4 pF (27 ns with 6 pF), and an
       18 ns time constant leaves 43 percent of the droop after 15 ns.
     - minor
     - R_b is 3.0 kohm or less with 6 pF, and the sizing shows from a simulated gain
       and phase against gate bias that the droop left at the wake limit is inside the
       wake tolerances.
     - R_b is 3.0 kohm in the sizing (``block.bias_resistor``). The sensitivity is not
       printed yet. The wake bench shows that the droop recovers through the replica
       loop's slew, not through R_b C_c (``quevra:review:vr_wake``, ``vm:spec:wake``).

Folded selector review
----------------------

The fix for L1 and the layout-aware sizing were reviewed by one more reviewer with only
the requirements and the changed plan, who ran the quick schematic model of the folded
stack at more corners, scaled its currents and timed its operating points.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - finding and failing case
     - severity
     - fix in the plan
     - covered by
   * - F1
     - The folded stack's evidence covered ss_hot only. With the same wiring it gives
       -2.17 dB at tt and -2.80 dB at ff_hot, where the second switch drain per unit on
       each output costs about 1.2 dB.
     - serious
     - The folded stack stays, the two switches that drain into one output share a
       drain, and the comparison is made at every corner.
     - Covered by ``quevra study vm`` at commit 8c5ed31 (the sizing document): with
       the same sizes and the same wiring the folded stack leads the quad stack at
       every corner, by 0.84 to 2.10 dB. The two switches that drain into one output
       share one drain diffusion in ``vm_unit``, and the netlist gives them the
       drawn areas and perimeters, so the schematic .ac sees the sharing.
   * - F2
     - More unit current and a higher pair gm/ID cannot buy the margin: 1.5 times the
       current gave 0.2 dB at ss_hot and ff_hot, and 1.75 times reached 6.02 mA.
     - serious
     - The search follows the measured sensitivities at the worst corner and raises the
       current only while the worst corner's .ac still rises.
     - Covered by the sizing's search, which prints each step with the worst
       corner's .ac (commit 8c5ed31, the sizing document). Raising the unit current
       from 100 to 110 uA gained 0.01 dB at ss_hot, less than the 0.02 dB that keeps
       a change, so the search stayed at 100 uA, with 3.53 mA predicted at ss_hot.
   * - F3
     - The states bench alone breaks CI: each .ac re-solves its operating point through
       dynamic gmin stepping, 4.1 to 4.6 s per code at ss_hot, so 47 runs of 67
       operating points take about 113 minutes on 2 cores.
     - serious
     - The states bench must reach 0.5 s per code or less on the extracted netlist,
       and its timed run is shown in the CI budget document before it enters CI.
     - Partly covered. ``benches/vm/states.sp`` reaches each operating point by 32
       source steps alone, about 0.7 s per code on the folded stack's schematic at
       commit 8c5ed31 (the CI budget document), and ``states_cold_check.py`` showed
       the same gain and phase as cold operating points at all 66 codes at ss_hot,
       within 0.0025 dB and 0.0018 degrees (the datasheet document). The 47 runs fit
       CI, but 0.5 s per code is not reached (``quevra:bench:states_speed``), and no
       extracted netlist exists yet.
   * - F4
     - The margin was held on the model, which reads 0.94 dB high at ss_hot.
     - serious
     - The model steers the search only, and the margin is held on a schematic .ac of
       the written netlist with the wiring in place, at every corner, and later on the
       extracted netlist.
     - Partly covered. ``quevra size vm`` holds the margin on a schematic .ac of the
       written netlist with the wiring capacitors in place at all seven corners, and
       refuses a sizing with less than 0.5 dB at any corner (commit 8c5ed31). The
       model, rebuilt after a split of that .ac, reads within 0.16 dB of it at every
       corner (``quevra study vm``, the sizing document). The extracted netlist does
       not exist yet (``quevra:tile:vm``).

Bias review
-----------

A third review measured the drawn array and the schematic of the folded stack before the
bias, the logic and the top cell were drawn. It traced the wake bench's internal nodes to
300 ns on copies of the deck, ran the states bench over 40 samples on a seed that CI does
not use, timed the extracted array's operating points with both of ngspice's solvers,
and read the project's pending rows against ``signoff help``. The changes to the plan were
then read by one more reviewer with only the requirements and the changed plan (the P
rows).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - finding and failing case
     - severity
     - fix in the plan
     - covered by
   * - B1
     - The wake is set by the PMOS mirror gate line, not by the replica loop. When the
       drain-side enable switches close, the mirror drains fall about 0.55 V and pull the
       gate line down about 40 mV (85 fC into 2.1 pF at tt), and the converter amplifier
       restores it at about 0.25 mV/ns. The mirrors run about 45 percent high and the
       output stands +2.2 dB and +3 degrees from its final value at 57 ns. With the gate
       line held by a diagnostic source, tt woke in 8.7 ns.
     - serious
     - The bias holds the mirror gate line against the enable kick with no current while
       disabled: a cancelling capacitor from a buffered enable with a hold capacitor, a
       MOS hold capacitor, cascoded mirror drains or fewer mirror fingers, chosen by the
       wake at every corner, the disabled current and the area.
     - Not covered yet. The bias is unchanged, and the wake bench is outside
       ``signoff/vm.toml``. Open as ``quevra:review:vr_wake``, ``vm:spec:wake`` and
       ``vm:spec:wake_mc``.
   * - B2
     - The tail currents spread about 18 percent (one standard deviation) over 40
       samples at tt, and gain_fs spreads 0.96 dB. With the 2.4 dB that the extracted
       array takes, the worst sample would stand near -4.5 dB against -3 dB.
     - serious
     - The bias holds the unit current within 2 percent (one standard deviation) over
       the samples (P5), with its mirrors, master and converter in strong inversion at
       the area that the kit's mismatch asks for, and the sizing states each device
       group's share.
     - Not covered yet. ``signoff run signoff/vm.toml`` judges ``idd_mc`` and
       ``gain_fs_mc`` over the 40 samples, and both are met on the schematic. With the
       extracted array in place, ``gain_fs_mc`` fails (``quevra:review:vr_mismatch``,
       figures in the datasheet).
   * - B3
     - A 57 ns window cannot show that the output stays inside its limits: on the first
       bias the output came inside 0.5 dB at 100 to 150 ns at tt and then left again.
     - serious
     - The wake bench prints how far each bias node stands from its enabled operating
       point at the end of the window, and the window is long enough that none can move
       the output by more than 0.05 dB or 0.2 degrees.
     - Not covered yet. The bench does not print the bias nodes yet. Open as
       ``quevra:bench:wake_ci`` and ``vm:spec:wake``.
   * - B4
     - Fully settled, the transient sat 0.06 to 0.17 dB and 0.4 to 0.9 degrees from the
       .ac value, most of the final-value check's 0.2 dB and 1 degree.
     - minor
     - The step or the integration method keeps that offset under 0.05 dB and 0.3
       degrees at one corner.
     - Partly covered. ``benches/vm/wake_step_study.py`` now fails every step, the
       smallest too, whose settled offset lies outside 0.05 dB and 0.3 degrees, with
       tests in ``tests/bench/test_wake_step_study.py``. It has not been run on a bias
       that settles, because none does yet (``quevra:review:vr_wake``).
   * - B5
     - A binding row with samples is judged over its samples at tt alone, so the locked
       table left the six binding rows unjudged at the other six corners. The project's
       corner script that stood in passed a figure printed twice, a negative figure under
       a lone max, an empty row list and runs older than the netlist.
     - serious
     - The locked table holds each binding row twice, a corner row and a ``NAME_mc`` row
       with 40 samples, so signoff judges both. The phase faults name the corner row.
       The project's corner script goes.
     - Covered. ``signoff/vm.limits.toml`` is the locked table, and
       ``benches/vm/corner_check.py`` and ``make corners`` are gone. In ``.ci/run`` on a
       clean clone of commit 667c6f2, ``signoff run signoff/vm.toml`` judged each corner row
       at the seven corners and each ``_mc`` row over the 40 samples (1236 s on 2
       cores), and its faults check caught ``msb_half_width`` (8.11 to 8.63 degrees) and
       ``swap_quadrant`` (7.44 degrees) at all seven corners of ``phase_rms``, against
       3 degrees (617 s with the three layout faults).
   * - B6
     - With the extracted array the states bench takes about 50 s a code with ngspice's
       default solver, 100 times the aim. KLU takes 8 s with the same answer.
     - serious
     - The benches use KLU and the per-bench aims of the CI section, measured on the
       extracted netlist before each bench enters CI.
     - Not covered yet. No bench sets KLU, and the timed runs on the extracted array are
       those of the CI budget document. Open as ``quevra:bench:states_speed``.
   * - B7
     - The sizing holds its margin on an .ac with lumped wiring capacitors only. The
       array's resistance takes another 0.49 dB at tt, so the states bench with the
       extracted array kept 0.33 dB at ss_hot where the sizing's .ac kept 0.60 dB.
     - serious
     - After drawing, a check runs the .ac with the extracted array (R and C) at every
       corner and prints the margin beside the sizing's (P3).
     - Not covered yet. Open as ``quevra:tile:vm:wiring``.
   * - P1
     - The CI budget cannot hold with the first per-bench aims: 47 states runs on the
       extracted array take 93 to 135 core-minutes, and 47 wake runs at 15 ps with KLU
       about 540.
     - serious
     - The CI section gives measured costs and the levers to measure before they are
       relied on. No corner, sample, row or fault is dropped, and a CI run past
       60 minutes on 2 cores is named in the pending list with its measured time.
     - Partly covered. The CI budget document gives the measured clean-clone time on 2
       cores with every phase fault at the seven corners. The benches do not run on
       an extracted block yet, so the extracted budget stays open
       (``quevra:bench:states_speed``, ``quevra:bench:wake_ci``).
   * - P2
     - A reduction held on an .ac alone would ground the tail line's coupling, and the
       tail line swings from 0 V to 0.57 V at tt in the wake bench.
     - serious
     - One netlist serves every bench, so only nets quiet in every bench may be
       grounded, and each reduction is held to the unreduced netlist on every bench that
       uses it, t_wake and the settled offset included.
     - Not covered yet. No reduced netlist is written (``quevra:bench:states_speed``).
   * - P3
     - With the extracted array in place the .ac keeps 0.29 to 0.33 dB at ss_hot, under
       the sizing's 0.5 dB refusal, so a sizing that held its margin on that .ac would
       refuse and no row could reach the pending list.
     - serious
     - The sizing reads a committed wiring file and keeps its refusal on its own
       lumped-wiring .ac. A check after drawing prints the margin on the just-extracted
       array, and a margin under 0.5 dB there is a listed miss, not a failed build.
     - Partly covered. ``quevra size vm`` reads the committed ``specs/vm_wiring.toml``
       and ``make wiringcheck`` holds it to a fresh extraction. The check on the
       extracted array with its resistance is not built (``quevra:tile:vm:wiring``).
   * - P4
     - A 10 pF cap_cmim hold capacitor takes the block past its 25,000 um2 aim, and a
       PMOS capacitor on the mirror gate line sits near threshold.
     - minor
     - The area budget counts the bias and any hold capacitor, and a MOS capacitor is
       sized at its real bias and corner.
     - Not covered yet. The bias is not redesigned or drawn (``quevra:review:vr_wake``,
       ``quevra:tile:vm``).
   * - P5
     - The plan's gain table described the first sizing, and a 3 percent current spread
       leaves the worst of 40 samples about 0.35 dB under the mean, which misses the
       1.0 dB worst-sample aim once extraction takes its 2.4 dB.
     - minor
     - The gain table gives today's schematic and extracted-array figures, and the
       current-spread target is 2 percent.
     - Not covered yet. Over the 40 samples of ``signoff run signoff/vm.toml`` the supply
       current spreads 12.8 percent (one standard deviation) on the schematic
       (``quevra:review:vr_mismatch``).
