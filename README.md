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
netlists` and the SPICE levels), except the bank row, which is on the drawn bank's capacitance-only extraction;
nothing here is from the model, which is not built yet. "CI" names the run of `.ci/run`
(`make check`, so `signoff run` on signoff/dibulk.toml and signoff/dibulk_bank.toml) on a clean clone of commit
003fef9 of this design (2026-12-20, wall 1895 s; an earlier run on 770a5f7, before a schematic wire replaced a
label pair with the same netlist, gave the same figures), whose
logs lie in build/signoff/NAME/. The source column says which netlist each figure was simulated on: schematic,
schematic bank (the trim rows, on the comparator bank's schematic) or extracted bank (the bank's own row).
Limits are the specification's; the residue and bank rows are the project's own.

| row | figure | tt | ss_cold | ff_hot | limit | source, run | state |
|---|---|---|---|---|---|---|---|
| convert_typical_codes, _error | missing codes / largest error, 128-cycle staircase, 100 MS/s | 0 / 0 LSB | | | 0 / 1 LSB | schematic, CI | met |
| convert_codes, convert_error | the same at every corner | 0 / 0 LSB | 48 / 3 LSB | 0 / 0 LSB | 0 / 1 LSB | schematic, CI | open at ss_cold (pending, four recorded attempts) |
| convert_125_error (stretch) | the staircase at 125 MS/s, typical | 1 LSB | | | 1 LSB | schematic, CI | met; printed, gates nothing |
| trim_range | smaller correction of codes +-15, 20 mismatch samples | 28.2 to 29.3 mV | 38.2 to 39.9 mV | 20.7 to 21.9 mV | 30 mV | schematic bank, CI | open at tt and ff_hot (pending, three recorded attempts) |
| trim_residual | offset left after the search, worst of 20 samples | 0.87 mV | 1.10 mV | 2.95 mV | 3 mV | schematic bank, CI | met (at ff_hot one sample's offset lies beyond the range and keeps 2.95 mV) |
| well_bias | largest forward bias of a source over its well: ramp, decisions, power-down | 0.290 V | 0.295 V | 0.296 V | 0.3 V | schematic, CI | met |
| sample_sfdr | SFDR of the switch with its DAC load, 49.22 MHz at -1 dBFS | 85.5 dBc | 86.7 dBc | 68.6 dBc | 46 dBc | schematic, CI | met |
| wakeup | first code within 1 LSB and every well within half a step, later of a release in conversion and one in track | 146.7 ns | 176.7 ns | 116.7 ns | 200 ns | schematic, CI | met |
| sleep | avdd current in power-down, clock running | 0.023 uA | 0.013 uA | 1.40 uA | 2 uA | schematic, CI | met |
| power | avdd and references at 100 MS/s, sine bench | 0.937 mW | | | 1.0 mW | schematic, CI | met |
| sine_sndr (stretch) | SNDR of the 128-sample coherent record, 49.22 MHz at -1 dBFS | 37.29 dB | | | (agreement with the model) | schematic, CI | printed |
| model_sndr, model_quiet_sndr, model_agreement_db | the model's SNDR with and without noise | not built | | | 34 dB, 1.5 dB | | pending |
| logic_bench, logic_reset, flow_* | dibulk_cal's bench, reset test, slack, routing | not built | | | | | pending |
| residue (the project's own) | top-plate residue of one decision after reset | 0.010 LSB | 0.015 LSB | 0.011 LSB | 0.05 LSB | schematic, CI | met |
| bank_theta0 (the project's own, signoff/dibulk_bank.toml) | largest systematic offset of the six comparators, no mismatch | 0.575 mV | 0.625 mV | 0.325 mV | 1 mV | extracted bank, CI | met; the planted layout fault reads 5.775 / 2.625 / 9.825 mV |

Offset before trim (theta at code 0, standard deviation over the 20 samples of the trim bench, CI): 8.2 mV at
tt, 7.9 mV at ss_cold, 11.6 mV at ff_hot, against a budget of 7 mV.

Only a run of `signoff run` that ends in **SIGNOFF PASS** is signed off. `signoff` is a tool this project
needs: it is installed on the build machine (`signoff help`), and the project writes no part of it. Until every
row is met and every part is built, its verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

The lane converts at tt and ff_hot; at ss_cold the asynchronous chain does not reach the last bits in 8 ns. The
trim range is short at ff_hot (and by about 1 mV at tt) because the comparator's threshold moves too little
with its well at a switch tail's overdrive; a current-limited tail that met the range made the lane too slow to
convert (doc/failures.md, three recorded attempts). The bank is drawn and passes DRC, LVS and its offset row,
but the lane still simulates its schematic: the extracted comparator decides about 20 % slower at tt and 24 %
slower at ss_cold (bank bench), and the extraction simulates 246 devices against 138. doc/failures.md
holds every failure with its cause; doc/design_review.rst the review's findings and the run that covers each;
doc/crossed_corners.md the blocks' benches at six crossed corners; doc/trim_dvth.md the body effect and the
string's window.

## Commands

- The lane's main job, the 128-cycle staircase at the typical corner (transistors; two runs, the 100 MS/s
  row and the 125 MS/s stretch row, about 20 CPU minutes each, side by side): `make convert`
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
engine dibulk_cal with its bench and flow, and the datasheet; the lane's benches do not yet simulate the drawn
bank's extraction. Each stands in `signoff/pending`, with every row that is not met yet and its reason.

| block | file | MOSFETs | what it is |
|---|---|---|---|
| dibulk_sampler (x2) | xschem/dibulk_sampler.sch | 20 | bootstrapped bottom-plate switches (0.4 pF bootstrap MIM), lvt top-plate switch to vcm |
| dibulk_cdac (x2) | xschem/dibulk_cdac.sch | 46 | 32 MIM units 2 x 2 um, each its own instance (16, 8, 4, 2, 1, dummy 1); lvt transmission gates to the references, PMOS wells on vrefp |
| dibulk_comparator (x6) | xschem/dibulk_comparator.sch (+ .sym) | 23 | PMOS-input StrongARM, pfet_01v8_lvt pair in two wells (wl, wr), switch tail, NOR SR latch cleared in track |
| dibulk_comparator_bank | spice/dibulk_comparator_bank.spice; layout/dibulk_comparator_bank.tcl | 138 | the six comparators on the shared top plates; drawn: ABBA pairs in separate wells, dummies, latch mirrored about the pair's axis in two inverter columns, shielded top plates, 117.66 x 25.9 um |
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
| dibulk_lane | spice/dibulk_lane.spice | 900 | the lane (at most 900, DR8; counted by tests/netcount.test) |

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

Each run is one ngspice process on one thread. The first column is the wall time of each run in the CI run on commit 770a5f7
(8 cores, up to eight runs at once, so it is an upper bound on the run's CPU time), read from the
times of the files in its run folder; the second gives a figure taken alone or with fewer runs beside it,
where one was taken on this design. Budgets are the architecture's, a run.

| bench | wall a run in CI (runs) | other figure | budget |
|---|---|---|---|
| convert (lane, 131 conversions) | 770 to 896 s (4: three corners and 125 MS/s) | 831 s wall at tt beside six other runs | 25 min |
| sine (lane, 131 conversions) | 700 s (1, tt) | 800 s wall beside six other runs | 25 min |
| wakeup (lane, 622 ns, two releases) | 365 to 374 s (3) | 530 s wall at ss_cold beside six other runs | 6 min |
| sleep (lane in power-down, 400 ns) | 90 to 97 s (3) | | 3 min |
| sample (two samplers and DACs, bank as load) | 70 to 73 s (3) | | 3 min |
| ramp (bank, trim DAC, bias, six drivers, 1.5 us) | 88 to 99 s (3) | 79 s user at ff_hot beside three other runs | 5 min |
| residue (samplers, DACs, bank, 19 ns) | 10 to 14 s (3) | | (none set) |
| trim (one mismatch sample: 51 to 61 decisions, six after a 12-cycle settle, 40 ps step) | 50 to 111 s, mean 71 s (60) | 64 s user for a nominal sample at tt beside three other runs (109 s at a 20 ps step) | 45 s |
| trim on the extracted bank | not run in CI | about 400 s wall at the earlier 20 ps step | 45 s |
| bank (drawn bank's offset and decision times, signoff/dibulk_bank.toml) | 117 s for the three corners, as a check | | (none set) |

The trim bench is over its budget: the kick of periodic decisions moves theta by more than a tenth of a step at
every corner (0.35, 0.23 and 0.57 of a step at tt, ss_cold and ff_hot, trimkick bench), so each search step keeps
its 12-cycle settle; its largest step went from 20 to 40 ps, which moved no threshold of a nominal sample by more
than one bisection step (doc/failures.md). The wakeup bench is over its budget too. The lane's convert runs and
the first trim samples start together, but sine, wakeup and the short benches start only once the trim samples
are done, about 15 minutes in.

## Continuous integration

`.ci/run` installs what it uses (apt: tcl, make, rsync, patch; it checks for xschem, ngspice, magic, netgen,
klayout and signoff) and runs `make check`. On a clean clone of this design (commit 003fef9, whose later
commits change only documents), with an empty HOME and the shared lock beside it, on this machine (8 cores):
the drawn bank's configuration ended SIGNOFF PASS; the lane's ended SIGNOFF OPEN, every item that failed being in
signoff/pending; make check printed `wall 1895 s, CPU 174.9 min` and `86 passed, 0 failed` (on 770a5f7: 1810 s, 174.4
min). That is within the specification's 240 CPU-minutes and 95 s over its aim of 30 minutes on 8 cores, with the lane simulating the
bank's schematic; the extracted bank would cost more. On a machine with 2 cores the same CI would take about
90 minutes or more (174 CPU-minutes), close to CI's limit of 120 minutes.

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


