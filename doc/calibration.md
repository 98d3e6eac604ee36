# dibulk_cal: the offset calibration engine

dibulk_cal finds the trim code of each of the lane's six comparators once, after reset. It raises `cal`, which
makes the lane park its inputs on vcm and freeze its DAC, so every conversion turns into six independent votes:
comparator k says q = 1 when its own trimmed threshold lies below zero. The engine counts those votes on `d`
and binary-searches all six codes in parallel. When it is done it drops `cal`, raises `done`, keeps the codes
and stops its own clock. It is standard-cell logic on dvdd (rtl/dibulk_cal.sv), built with the stock
OpenROAD flow for sky130hd (flow/).

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the lane's clock, 100 MHz, high for the 2 ns track phase |
| rst_n | in | 1 | asynchronous reset, active low; its release is synchronised to clk, and every release starts a new calibration |
| pd | in | 1 | the lane's power-down, active high; synchronised to clk inside the engine |
| d[5:0] | in | 6 | the lane's output code; with cal = 1, d[k] is comparator k's decision |
| cal | out | 1 | high while calibrating; it changes only while clk is high |
| trim[29:0] | out | 30 | trim[5k+4:5k] is comparator k's code: bit 4 is the sign (1 for v < 0), bits 3:0 the magnitude, v from -15 to +15 |
| done | out | 1 | high once the codes are final, until the next reset |

In reset, cal and done are low and every trim code is 0. trim and done change after clk rises and settle within
the period; cal is timed to settle before clk falls, so the lane enters and leaves calibration during track,
where its break-before-make holds.

## The search

Each comparator's code is searched as a 5-bit offset-binary number u, with v = u - 16. Every search step applies
a trial code, waits 32 conversions for the wells to settle, then counts the q = 1 votes of the next 64
conversions. Steps 1 to 5 test bits 4 down to 0: the tested bit is kept when q = 1 wins, that is when more
than 32 of the 64 votes are 1, because a threshold still below zero can be raised further. After five steps the
code v* is the largest whose threshold is still below zero, which can leave up to a whole trim step of offset.
Step 6 therefore counts at v* + 1 and keeps whichever of v* and v* + 1 has its count nearer 32, so the
residual is about half a step at most. A tie goes to v* + 1. Both counts can sit at 64 when an earlier step
misjudged v* + 1, for example under the kicks of the other comparators' trial codes, and v* + 1 is then the
nearer code.

For example, take a comparator whose threshold is theta(v) = 9.1 mV + 1.97 mV x v, with 1 mV of noise. The
first step tests v = 0 (theta = +9.1 mV) and loses, so bit 4 is cleared. v = -8 (-6.7 mV) wins, v = -4
(+1.2 mV) loses, v = -6 (-2.7 mV) wins and v = -5 (-0.8 mV) wins, so v* = -5. Step 6 counts at v = -4 and
sees about 7 votes of 64 (25 from 32) against about 49 at v = -5 (17 from 32), so it keeps v = -5 with
0.8 mV left.

A comparator whose offset lies beyond the range ends its search at u = 0 or u = 31. The result is clipped to
-15..+15 before it is mapped to sign and magnitude, so an offset beyond the lowest code gives -15 rather than
the port value for v = -16, which does not exist.

## Power-on

After rst_n rises, the engine takes two clock cycles to synchronise the release and raises cal at the next
rising edge. Its own clock starts one cycle later, and it counts nothing until it has seen pd low for two
cycles. The six steps then take 97 conversions each (32 waiting, 64 counting, one to decide). With pd low
throughout, done rises 587 conversions after the release, which is 5.87 us at 100 MS/s.

## Power-down

pd during calibration holds the current step. Its counts are cleared and its trial codes stay on the trim
ports while pd is high. Once pd has been low for two cycles the step starts again, waiting 32 conversions first,
because the lane's first conversions after wake-up and the wells are not yet settled. A power-down of N
conversions therefore delays done by about N plus the part of the step already spent. pd high when rst_n
is released simply delays the start.

After done, pd has no effect on the engine. cal stays low, done stays high and the codes are held through any
number of power-downs. The residual offset holds at the temperature and supply at which the codes were found,
and after a change of either a new calibration (rst_n) restores it. The engine's registers are clocked only while
cal is high, through a latch-based clock gate, so after done only the reset synchroniser, the gate's latch and
cal's register still see clk.

## Timing of the flow

cal comes from a register on clk itself, not on the gated clock. The stock clock tree otherwise delays the
ungated registers to match the gated tree, about 1.4 ns at the slow corner, and cal would then settle after
the 2 ns track phase. flow/config.mk therefore builds the tree without that insertion delay. The stock global
route step also redefines the clock with its period alone, which drops the 2 ns high phase that cal is timed
against, so flow/restore_clock.tcl reads the constraints again after that step. The figures below are taken by
flow/report.tcl from the routed database with the kit's slow and fast Liberty (ss_100C_1v60 and ff_n40C_1v95),
the extracted parasitics and the project's constraint.sdc, which sets a 5 % derate.

## Results

### Logic bench

The logic bench (`tclsh benches/logic.tcl`, signoff's bench "logic") runs dibulk_cal against the lane's
real-number model (model/dibulk_lane.sv) in Icarus, one vvp process a case. It holds 200 random cases, each
with six offsets drawn uniformly over 1.2 times the trim range (so about one comparator in six lies beyond it)
and the model's noise from its own seed, and 12 directed cases. A case passes when every comparator's
threshold at its final code is within 3 mV of zero, or its offset lies beyond the range and it ends at the
end code on that side. It must also reach done, keep its codes and flags through a later power-down and never
move cal outside track. The directed cases check the following:

| cases | what they check | expected |
|---|---|---|
| dr1_below_codes_* (4) | each threshold 0.9 of its code's step below zero at a code from -15 to 14 | the next code up on all six comparators |
| dr5_* (6) | pd high at reset, pd pulses while waiting and counting, in the last step, and three power-downs in one run | the codes of the undisturbed run |
| dr9_beyond_range* (2) | offsets of 17 to 35 steps on either side | -15 or +15 on the side of the offset |

The reset test (benches/logic/dibulk_cal_reset.sv) drives d unknown whenever the engine does not count it,
resets the engine twice, pulses pd and runs past done, and counts every output bit that is ever X or Z once
rst_n has been low.

| figure | result | run |
|---|---|---|
| pass_pct | 100 % (212 of 212 cases) | the logic bench in CI on commit 57eb1b1 |
| reset_unknown_outputs | 0 | the same run |
| largest residual of a comparator within the range | 2.06 mV (random_187) | the same run, from its log (logic_runs.log) |
| conversions from reset release to done | 587 | the same run, case dr5_undisturbed |
| wall time | about 55 s, beside other runs (its files' times) | the same run |

These figures come from the model, not from transistors, with the typical-corner parameters that the model
bench generated into tests/cases/model_params_tt.txt on commit 0d75300 (noise 0.61 mV rms, an estimate from .noise; a mean trim
step of 1.99 mV). With cal = 1 the model starts the six comparators side by side, as the sequencer does, so
every one decides well before clk rises (the sequencer bench's calibration conversion at 1 mV ends 1.39 ns after
clk_g falls at tt) and no vote is biased toward 0. The top plates are held on vcm in calibration, but a decision
still moves the thresholds of the comparators deciding beside it (0.27 mV a decision at tt, q = 1 raising
them); the engine keeps the code whose votes are nearest even, so such a bias goes straight into the residual.

The planted fault tests/faults/sixth_step_keeps_farther.patch (step 6 keeps the farther code) gives
pass_pct = 96.23 % in the same bench with the same parameters (`signoff sim signoff/dibulk.toml logic` on a
patched copy).

### Flow

| figure | result | run |
|---|---|---|
| setup_slack_ns | 0.103 ns (cal against clk falling, slow corner) | `signoff sim signoff/dibulk.toml flow`, into build/engine/sim_flow; the same figures in CI on 34e8953 |
| hold_slack_ns | 0.105 ns (reset synchroniser, fast corner) | the same run |
| route_violations | 0 | the same run, detailed router |
| leakage_nw, tt_025C_1v80 | 462 nW | the same run |
| leakage_hot_nw, ff_100C_1v95 | 13,000 nW | the same run |
| area_um2, standard cells with taps and buffers | 11,726 um2 (1,702 instances) | the same run |
| die | 40,393 um2 (about 201 x 201 um) | the same run, the flow's final report |
| wall and CPU time | 9 min 23 s, 14.2 CPU-minutes on two threads | the same run |

The leakage is the Liberty figure of the placed cells, summed by OpenSTA, and the hot figure bounds the
specification's worst sleep corner (fast at 85 C, 1.89 V) from above. The worst setup path is cal's own: a
register and an output buffer behind 0.4 ns of clock tree, against clk falling at 2 ns less the 0.3 ns that
constraint.sdc leaves to the lane. The flow repairs toward 0.2 ns of setup margin but cannot shorten that path
further. The worst hold path is the reset synchroniser's second stage at the fast corner.

The core is placed at 25 % utilization to keep the detailed router's time short. A run of flow/run.tcl at 35 %
also routed with no violation and 0.053 ns of setup slack, but its detailed routing took 342 s against 284 s
here. The run is over the 8 minutes planned for it: the router's pin access alone took 103 s in global
routing and again about 110 s in detailed routing. An earlier run of the same flow, on the engine before its
sixth step's tie rule changed by one line, took 7 min 50 s.
