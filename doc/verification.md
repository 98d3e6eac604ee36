# Verification of the dibulk lane

The lane is verified by `signoff`, the project's sign-off tool, on two configurations: signoff/dibulk.toml
(kind models: every row of the specification, the benches below, at the corners tt, ss_cold and ff_hot) and
signoff/dibulk_bank.toml (kind analog: the drawn comparator bank's DRC, LVS, extraction and its offset row).
Both include the locked limits, copied into signoff/. Every lane bench and the trim rows simulate the drawn
bank's capacitance-only extraction in place of its schematic. A row that is not met, and any part not built,
stands in signoff/pending with its reason; CI prints that list.

## Benches

| bench | circuit and stimulus | figures |
|---|---|---|
| convert | the lane; 64-code staircase, two samples a code, at 100 and 125 MS/s | missing_codes, max_error_lsb |
| sine | the lane; 128 coherent samples at 49.22 MHz, -1 dBFS | sndr_db, power_mw |
| sample | both samplers and CDACs with the bank as load; 128 coherent samples of the held top plates | sfdr_dbc |
| wakeup | the lane; pd released once in conversion and once in track, trim codes at full scale | t_first_ns |
| sleep | the lane in power-down, clk running | i_avdd_ua |
| ramp | bank, trim DAC and bias; supply ramp, decisions at full-scale codes, power-down | forward_bias_v |
| trim (command) | one comparator of the extracted bank with the string and its selector; 20 mismatch samples | range_mv, residual_mv |
| residue | samplers, DACs and bank; the charge one decision leaves on the top plates | residue_lsb |
| sequencer | the sequencer with the bank and the bias; fixed inputs, power-down, wake-up, a calibration conversion at 1 mV | stages_fired_cal_1mv, t_last_fired_cal_1mv_ns |
| model (command) | block simulations at the corner, then the real-number model in Icarus; its power-on calibration on 20 offset draws | sndr_db, sndr_quiet_db, missing_codes, cal_residual_mv |
| logic (command, no corners) | dibulk_cal against the model in Icarus, random and directed seeds; the reset test | pass_pct, reset_unknown_outputs |
| flow (command, no corners) | dibulk_cal through OpenROAD-flow-scripts, sky130hd | setup_slack_ns, hold_slack_ns, route_violations, leakage_nw |

Benches that no row uses are left out of `signoff run` and run by make targets: `make blocks` (comparator,
dvth, dacstep, sequencer, residue, trimkick at the three corners), `make power` (power by block at tt), `make
curves` (the datasheet's curves), `make crossed` (nine crossed corners, doc/crossed_corners.md), and the model's
long records `make linearity` and `make calibration` (doc/model.md).

The project's own measurements (code checking, spectra, the trim search, the supply split of the power bench,
the model's parameter extraction, the logic bench's judge) live in benches/lib and beside their benches, each
with Tcl tests in tests/ that feed it a signal with a known answer and a missing or garbled input.

## CPU time

Each run is one ngspice process on one thread, with ngspice's KLU solver. The first column is the wall time
of each run in CI on commit 0b05c45 (8 cores, up to eight runs at once, so it is an upper bound on the run's
CPU time), read from the times of the files in its run folder. Budgets are the architecture's, a run.

| bench | wall a run in CI (runs) | other figure | budget |
|---|---|---|---|
| convert (lane, 131 conversions) | 704 to 854 s (4: three corners and 125 MS/s) | | 25 min |
| sine (lane, 131 conversions) | 600 s (1, tt) | 860 s user at tt beside other runs (1182 s without KLU) | 25 min |
| wakeup (lane, 622 ns, two releases) | 325 to 337 s (3) | 237 to 285 s in the CI run on 6546809, 345 to 379 s in the one on d60f5f5 | 6 min |
| sleep (lane in power-down, 400 ns) | 93 to 99 s (3) | | 3 min |
| sample (two samplers and DACs, bank as load) | 62 to 83 s (3) | | 3 min |
| ramp (bank, trim DAC, bias, six drivers, 1.5 us) | 51 to 65 s (3) | | 5 min |
| residue (samplers, DACs, bank, 19 ns) | 16 to 19 s (3) | | (none set) |
| trim (one mismatch sample: 58 to 69 decisions, 40 ps step) | 21 to 58 s, mean 38 s (60) | 36 s user for a nominal sample at tt alone | 45 s |
| bank (signoff/dibulk_bank.toml) | 166 s for the three corners | | (none set) |

A trim sample bisects each threshold from its code's operating point; a search step decides from the operating
point at +-3 mV first and waits 6 cycles of periodic decisions only when the threshold lies within 3 mV of zero
(doc/failures.md, Trim DAC). The lane's convert runs and the first trim samples start together; sine, wakeup and
the short benches start once the trim samples are done.

## Continuous integration

`.ci/run` installs what it uses (apt: tcl, make, rsync, patch; it checks for xschem, ngspice, magic, netgen,
klayout, iverilog, yosys, the OpenROAD flow and signoff) and runs `make check`, which prints its wall and CPU
time and ends with a line `N passed, N failed`. The aim is 30 minutes on 8 cores and at most 200 CPU-minutes,
so that a machine with 2 cores stays within CI's limit of 120 minutes.

The last run, `d=$(mktemp -d); git clone . "$d/dibulk" && cd "$d/dibulk" && bash .ci/run` with an empty HOME
and the locked files beside the clone (so the lock check compared them), was made on commit 57eb1b1 with the
machine to itself. It ended with signoff/dibulk_bank.toml SIGNOFF PASS, signoff/dibulk.toml SIGNOFF OPEN with
every failing item in signoff/pending, and `236 passed, 0 failed`; make check printed `wall 1192 s, CPU 113.7
min`, within the aims. The runs on 34e8953 and 4a3954a took 3075 and 2812 s (266.3 and 249.8 CPU-minutes) on a
machine that ran every bench 1.5 to 1.8 times slower (a nominal trim sample at tt alone: 54.8 s of CPU against
24 to 36 s, on the same circuits).

## Layout of the project

xschem/ leaf schematics and symbols · spice/ levels above them · layout/ the bank's Magic Tcl script · rtl/
dibulk_cal · model/ the real-number model · flow/ the OpenROAD flow script · benches/ ngspice decks, their Tcl
scripts and the Tcl library of measurements (benches/lib) · tests/ tcltest files, cases/ (inputs the project
wrote), faults/ (planted faults), crossed.toml (the crossed corners) · signoff/ the configurations, the copied
locked limits and the pending list · doc/ datasheet, verification, design review, failures, plots and their
scripts · Makefile, .ci/run.
