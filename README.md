# dibulk: a 6-bit 100 MS/s loop-unrolled SAR ADC lane for SKY130, trimmed through the wells

dibulk is one lane of a time-interleaved receiver ADC: a 6-bit, 100 MS/s loop-unrolled SAR converter on
SKY130's 1.8 V devices, delivered as a hard macro with power-down and a defined wake-up. Its input range is
1.2 V peak-to-peak differential around 0.6 V (one LSB is 18.75 mV). Six PMOS-input StrongARM comparators,
one per bit, decide in turn on the top plates of two binary MIM DACs with Vcm-based switching; each
comparator's offset is cancelled by tuning the n-wells of its input pair, each device in its own well, from a
res_high_po string through a sign-and-magnitude selector, so the correction adds nothing to the latch nodes.
The technique follows the bulk-tuned comparators of "A 16x time-interleaved ADC in 22 nm FDSOI with a 4x
front-end sampler, time-skew and bandwidth-mismatch calibration, and 3-stage pipelined-SAR lanes whose
comparator offsets are calibrated through the bulk node", section II.B.3, here on wells of a bulk process.

```
                +-------------+ bpp5..0 +-----------+ top_p
 vinp --50R---->| sampler (P) |-------->| CDAC (P)  |--------+          wl5..0 wr5..0
                +-------------+         +-----------+        |     +----------------------+
                  phi_top, phi_in        up/dn/cm ^          +---->| comparator bank      | outp/outn,
                +-------------+ bpn5..0 +-----------+ top_n  |     | 6 StrongARM + SR     | q/qb 5..0
 vinn --50R---->| sampler (N) |-------->| CDAC (N)  |--------+     | latch, lvt pair in   |-----------+
                +-------------+         +-----------+              | own n-wells (drawn)  |           |
 vrefp vrefn vcm (10R, 2 pF MIM each on chip)  ^                   +----------------------+           v
                                               |                     ^ clkc5..0   ^ wl/wr    +----------------+
 clk --50R--> +--------------+ clk_g           +---------------------|------------|----------| sequencer:     |
 pd --------> | bias and     |------------------------------------------------------------->| phases, async  |--> d5..0
              | power-down   | en_str --> +------------------------------+                  | chain, replica |
              +--------------+            | trim DAC: graded res_high_po |<-- trim0..5      | DAC drivers,   |
                     pd ----------------->| string + 6 sign/magnitude    |    (sign, 4-bit  | register, high-|
                                          | selectors onto the wells     |     magnitude)   | Vt headers (pd)|
                                          +------------------------------+                  +----------------+
```

## Results

Figures come from ngspice with the kit's models on the schematics (the xschem leaves netlisted by `make
netlists` and the SPICE levels) with the comparator bank replaced by its drawn layout's capacitance-only
extraction; nothing here is from the model, which is not built yet. "CI" names the run of `.ci/run` (`make
check`, so `signoff run` on signoff/dibulk.toml and signoff/dibulk_bank.toml) on a clean clone of commit
0b05c45 of this design (2026-12-20, wall 1475 s, 130.3 CPU-minutes; a run on d60f5f5, whose later commits
changed only documents, gave the same figures), whose logs lie in build/signoff/NAME/.
The source column says which netlist each figure was simulated on: "extracted bank" is the lane's schematic
with the drawn bank's extraction in it (every lane bench and the trim rows), "schematic" a figure from an
earlier run on the bank's schematic, given for comparison. Limits are the specification's; the residue and
bank rows are the project's own.

| row | figure | tt | ss_cold | ff_hot | limit | source, run | state |
|---|---|---|---|---|---|---|---|
| convert_typical_codes, _error | missing codes / largest error, 128-cycle staircase, 100 MS/s | 0 / 0 LSB | | | 0 / 1 LSB | extracted bank, CI | met |
| convert_codes, convert_error | the same at every corner | 0 / 0 LSB | 48 / 3 LSB | 0 / 0 LSB | 0 / 1 LSB | extracted bank, CI | open at ss_cold (pending, four recorded attempts) |
| convert_125_error (stretch) | the staircase at 125 MS/s, typical | 1 LSB (32 codes missing) | | | 1 LSB | extracted bank, CI | met; printed, gates nothing |
| trim_range | smaller correction of codes +-15, 20 mismatch samples | 28.7 to 29.9 mV | 38.9 to 40.5 mV | 21.6 to 22.7 mV | 30 mV | extracted bank, CI | open at tt and ff_hot (pending, three recorded attempts) |
| trim_residual | offset left after the search, worst of 20 samples | 1.05 mV | 1.24 mV | 0.91 mV | 3 mV | extracted bank, CI | met |
| well_bias | largest forward bias of a source over its well: ramp, decisions, power-down | 0.287 V | 0.277 V | 0.280 V | 0.3 V | extracted bank, CI | met |
| sample_sfdr | SFDR of the switch with its DAC load, 49.22 MHz at -1 dBFS | 89.7 dBc | 88.0 dBc | 68.8 dBc | 46 dBc | extracted bank (as load), CI | met |
| wakeup | first code within 1 LSB and every well within half a step, later of a release in conversion and one in track | 146.7 ns | 176.7 ns | 120.5 ns | 200 ns | extracted bank, CI | met |
| sleep | avdd current in power-down, clock running | 0.023 uA | 0.013 uA | 1.48 uA | 2 uA | extracted bank, CI | met |
| power | avdd and references at 100 MS/s, sine bench | 0.972 mW | | | 1.0 mW | extracted bank, CI | met (0.937 mW on the bank's schematic) |
| sine_sndr (stretch) | SNDR of the 128-sample coherent record, 49.22 MHz at -1 dBFS | 36.96 dB | | | (agreement with the model) | extracted bank, CI | printed (37.29 dB on the bank's schematic) |
| model_sndr, model_quiet_sndr, model_agreement_db | the model's SNDR with and without noise | not built | | | 34 dB, 1.5 dB | | pending |
| logic_bench, logic_reset, flow_* | dibulk_cal's bench, reset test, slack, routing | not built | | | | | pending |
| residue (the project's own) | top-plate residue of one decision after reset | 0.018 LSB | 0.023 LSB | 0.028 LSB | 0.05 LSB | extracted bank, CI | met |
| bank_theta0 (the project's own, signoff/dibulk_bank.toml) | largest systematic offset of the six comparators, no mismatch | 0.175 mV | 0.475 mV | 0.375 mV | 1 mV | extracted bank, CI | met; the planted layout fault reads 2.375 / 0.975 / 3.975 mV |

Offset before trim (theta at code 0, standard deviation over the 20 samples of the trim bench, CI, extracted
bank): 6.7 mV at tt, 7.7 mV at ss_cold, 8.2 mV at ff_hot, against a budget of 7 mV. The bank bench's decision
time at each comparator's threshold +-3.5 mV (CI): 0.484 / 0.731 / 0.411 ns at tt / ss_cold / ff_hot, against
0.434 / 0.649 ns on the bank's schematic at tt / ss_cold.

Only a run of `signoff run` that ends in **SIGNOFF PASS** is signed off. `signoff` is a tool this project
needs: it is installed on the build machine (`signoff help`), and the project writes no part of it. Until every
row is met and every part is built, its verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

The lane converts at tt and ff_hot; at ss_cold the asynchronous chain does not reach the last bits in 8 ns. The
trim range is short at ff_hot (and by about 1 mV at tt) because the comparator's threshold moves too little
with its well at a switch tail's overdrive; a current-limited tail that met the range made the lane too slow to
convert (doc/failures.md, three recorded attempts). The bank is drawn, passes DRC, LVS and its offset row, and
every lane bench and the trim rows simulate its extraction: the extracted comparator decides 11 % (tt) and 13 %
(ss_cold) more slowly than its schematic, and at 125 MS/s the staircase then misses 32 codes at tt (largest
error 1 LSB). doc/failures.md holds every failure with its cause; doc/design_review.rst the review's findings
and the run that covers each; doc/crossed_corners.md the blocks' benches at six crossed corners (on the bank's
schematic; its two kept rows also on the extraction); doc/trim_dvth.md the body effect and the string's window.

## Commands

- The lane's main job, the 128-cycle staircase at the typical corner (transistors, the drawn bank's
  extraction; two runs, the 100 MS/s row and the 125 MS/s stretch row, about 13 to 16 minutes each in CI,
  side by side): `make convert`
- The tests, as CI runs them (netlists from the xschem sources, the bank's layout from its Magic Tcl script,
  the Tcl tests, then `signoff run` on every configuration in signoff/): `make check`
- Outside CI: `make blocks` (the block benches at the three corners), `make crossed` (six crossed corners),
  `make layout` (the drawn bank into build/layout/).

`.ci/run` installs what it uses and runs `make check`, which prints its wall and CPU time and ends with a line
`N passed, N failed`.

## What is built, and what is not

Built: every analog block of the lane at transistor level, as xschem leaves (xschem/, each with its symbol
where redrawn) and SPICE levels (spice/), with the logic the lane needs to convert (the asynchronous sequencer,
at transistor level); the comparator bank drawn in Magic Tcl (layout/), with its own configuration of kind
analog (signoff/dibulk_bank.toml: DRC, LVS, extraction, its offset row and a planted layout fault); a bench for
every transistor row of the specification (benches/). Not built yet: the real-number model, the calibration
engine dibulk_cal with its bench and flow, and the datasheet. Each stands in `signoff/pending`, with every row
that is not met yet and its reason. Every lane bench and the trim rows simulate the drawn bank's extraction.

| block | file | MOSFETs | what it is |
|---|---|---|---|
| dibulk_sampler (x2) | xschem/dibulk_sampler.sch | 20 | bootstrapped bottom-plate switches (0.4 pF bootstrap MIM), lvt top-plate switch to vcm |
| dibulk_cdac (x2) | xschem/dibulk_cdac.sch | 46 | 32 MIM units 2 x 2 um, each its own instance (16, 8, 4, 2, 1, dummy 1); lvt transmission gates to the references, PMOS wells on vrefp |
| dibulk_comparator (x6) | xschem/dibulk_comparator.sch (+ .sym) | 23 | PMOS-input StrongARM, pfet_01v8_lvt pair in two wells (wl, wr), switch tail, NOR SR latch cleared in track |
| dibulk_comparator_bank | spice/dibulk_comparator_bank.spice; layout/dibulk_comparator_bank.tcl | 138 (246 extracted, with the dummies) | the six comparators on the shared top plates; drawn: ABBA pairs in separate wells, dummies, latch mirrored about the pair's axis in two inverter columns with the clock outside it, shielded top plates, 117.66 x 25.87 um (3018.6 um2) |
| dibulk_trim_string | xschem/dibulk_trim_string.sch | 1 | graded res_high_po string, tap 0 = avdd, tap 15 at 0.143 of avdd, about 24 uA, opened in power-down |
| dibulk_trim_select (x6) | xschem/dibulk_trim_select.sch | 44 | 16:1 PMOS tree, sign steering to wl or wr, 0.5 pF well capacitors returned to avdd |
| dibulk_trim_dac | spice/dibulk_trim_dac.spice | 265 | the string and six selectors |
| dibulk_bias | xschem/dibulk_bias.sch | 8 | power-down: clock-stopping NAND, string enable |
| dibulk_seq_stage (x6) | xschem/dibulk_seq_stage.sch (+ .sym) | 19 | valid sensing, fired flag and the "outp won" flag fp, start gate, comparator clock from an always-on NAND |
| dibulk_seq_dacdrv (x5) | xschem/dibulk_seq_dacdrv.sch (+ .sym) | 25 | cm, up, dn drivers (up and dn from fp, not from the SR latch) and the replica of the bottom-plate load that starts the next comparator, its capacitor tied in for the 16-unit group only |
| dibulk_seq_phases | xschem/dibulk_seq_phases.sch (+ .sym) | 54 | always on: wake-up latches, phi_top, phi_in, cm, clr, conversion enable |
| dibulk_seq_dff (x6) | xschem/dibulk_seq_dff.sch (+ .sym) | 10 | output flip-flop on clk_g rising, held low in power-down |
| dibulk_seq_header (x2) | xschem/dibulk_seq_header.sch (+ .sym) | 2 | high-Vt header with a clamp to avss when off |
| dibulk_sequencer | spice/dibulk_sequencer.spice | 357 | the sequencer over its leaves, with estimated wire loads |
| dibulk_lane | spice/dibulk_lane.spice | 900 | the lane (at most 900, DR8; counted by tests/netcount.test on the schematics; the bank's extraction adds its 108 dummies, shorted devices) |

### Interface notes

The architecture's block names, ports and sign conventions are kept, with these additions, made in every
place at once:
- Buses are written with the bit index last and no brackets: `bp5 .. bp0`, `trim3_4 .. trim3_0`, `d5 .. d0`.
- dibulk_cdac has one more port, `vnw`: the n-well of its reference transmission gates' PMOS. One cell serves
  both sides (P: vrefa = vrefp; N: vrefa = vrefn), so the well cannot be either reference port; the lane ties
  it to vrefp (DR3).
- dibulk_sequencer's ports, which the architecture leaves to the block: `avdd avss pd en clk_g cal vrefp
  phi_top phi_in clr clkc5..clkc0 outp5..outp0 outn5..outn0 q5..q0 qb5..qb0 up4..up0 dn4..dn0 cm5..cm0
  d5..d0`. `up_j`/`dn_j` move DAC group `bp(j+1)` (the 16-unit group is bp5, moved by up4/dn4 after d5);
  `cm_k` ties bp_k to vcm; `clkc_k` high holds comparator k in reset; vrefp feeds the replicas of the
  bottom-plate load.
- The comparator bank's `inp` is the N side's top plate and `inn` the P side's: bottom-plate sampling
  inverts the held voltage, so q = 1 still means vinp > vinn.
- The clock is high for 20 % of the period (track, 2.0 ns at 100 MS/s) and low to convert (8.0 ns), one value
  for every bench (benches/clock.inc).
- The sequencer resets a comparator once its fired flag is set and its SR latch holds q.

## CPU time of each bench

Each run is one ngspice process on one thread, with ngspice's KLU solver (signoff/dibulk.toml). The first
column is the wall time of each run in CI on commit 0b05c45 (8 cores, up to eight runs at once, so it is an
upper bound on the run's CPU time), read from the times of the files in its run folder; the second gives a
figure taken alone or with fewer runs beside it. Every run simulates the drawn bank's extraction. Budgets are
the architecture's, a run.

| bench | wall a run in CI (runs) | other figure | budget |
|---|---|---|---|
| convert (lane, 131 conversions) | 704 to 854 s (4: three corners and 125 MS/s) | | 25 min |
| sine (lane, 131 conversions) | 600 s (1, tt) | 860 s user at tt beside other runs (1182 s without KLU) | 25 min |
| wakeup (lane, 622 ns, two releases) | 325 to 337 s (3) | 237 to 285 s in the CI run on 6546809, 345 to 379 s in the one on d60f5f5 | 6 min |
| sleep (lane in power-down, 400 ns) | 93 to 99 s (3) | | 3 min |
| sample (two samplers and DACs, bank as load) | 62 to 83 s (3) | | 3 min |
| ramp (bank, trim DAC, bias, six drivers, 1.5 us) | 51 to 65 s (3) | | 5 min |
| residue (samplers, DACs, bank, 19 ns) | 16 to 19 s (3) | | (none set) |
| trim (one mismatch sample: 58 to 69 decisions, 40 ps step) | 21 to 58 s, mean 38 s (60) | 36 s user for a nominal sample at tt alone (24 s at another hour) | 45 s |
| bank (drawn bank's offset and decision times, signoff/dibulk_bank.toml) | 166 s for the three corners, as a check | | (none set) |

A trim sample bisects each threshold from its code's operating point; a search step decides from the operating
point at +-3 mV first and waits 6 cycles of periodic decisions (the kick they leave on a well, 0.80 / 0.41 / 0.95
of a step at tt / ss_cold / ff_hot, has built up by then) only when the threshold lies within 3 mV of zero
(doc/failures.md, Trim DAC). The wakeup bench met its budget in the last two CI runs and missed it by up to
19 s in the one on d60f5f5. The lane's
convert runs and the first trim samples start together; sine, wakeup and the short benches start once the trim
samples are done, and the lane's sine run, which starts about 13 minutes in, ends the run.

## Continuous integration

`.ci/run` installs what it uses (apt: tcl, make, rsync, patch; it checks for xschem, ngspice, magic, netgen,
klayout and signoff) and runs `make check`. On a clean clone of this design (commit 0b05c45), with an empty
HOME and the shared lock beside it, on this machine (8 cores), with no other work beside it: the drawn bank's
configuration ended SIGNOFF PASS; the lane's ended SIGNOFF OPEN, every item that failed being in
signoff/pending; make check printed `wall 1475 s, CPU 130.3 min` and `95 passed, 0 failed` (on d60f5f5: 1655 s,
144.2 min). Run once more on commit 6546809, exactly as `d=$(mktemp -d); git clone . "$d/dibulk" && cd
"$d/dibulk" && bash .ci/run`, with an empty HOME and no shared lock beside the clone (so signoff's lock check
compared nothing and said so, N/A): the same figures, `wall 1436 s, CPU 120.0 min`, `95 passed, 0 failed`. That is within the specification's 30 minutes on 8 cores and 240 CPU-minutes. An earlier run with
the same benches while a layout run and scratch decks shared the machine took 3008 s and 222.8 CPU-minutes, so
the wall time depends on the machine being free. On a machine with 2 cores the same CI would take about 65
minutes or more (130 CPU-minutes), within CI's limit of 120 minutes.

## Layout of the project

xschem/ leaf schematics and symbols · spice/ levels above them · layout/ the bank's Magic Tcl script ·
benches/ ngspice decks, their Tcl post scripts, the clock convention (clock.inc), a comparator-clock driver
for the benches that clock the bank alone, and the Tcl library of measurements (benches/lib: code checking,
spectra, the trim search, MOSFET count) · tests/ tcltest files, cases/ (inputs the project wrote), faults/
(planted faults), crossed.toml (the crossed corners) · signoff/ the configurations, the copied locked limits
and the pending list · doc/ design review, failures, crossed corners, trim measurements · Makefile, .ci/run.

References, cited by title and section: "A 16x time-interleaved ADC in 22 nm FDSOI with a 4x front-end
sampler, time-skew and bandwidth-mismatch calibration, and 3-stage pipelined-SAR lanes whose comparator
offsets are calibrated through the bulk node", section II.B.3 (bulk-tuned StrongARM offset); Yu and Li, "A
10-b 5-GS/s Passive T/H Assisted Time-Interleaved Pipelined-SAR ADC With Pre-Quantization and Background
Offset Calibration", section 4 (offset calibration by code averaging), for the calibration engine to come.


