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
                +-------------+         +-----------+              | own n-wells          |           |
 vrefp vrefn vcm (10R, 2 pF MIM each on chip)  ^                   +----------------------+           v
                                               |                     ^ clkc5..0   ^ wl/wr    +----------------+
 clk --50R--> +--------------+ clk_g           +---------------------|------------|----------| sequencer:     |
 pd --------> | bias and     |------------------------------------------------------------->| phases, async  |--> d5..0
              | power-down   | en_str --> +------------------------------+                  | chain, DAC     |
              +--------------+            | trim DAC: graded res_high_po |<-- trim0..5      | drivers, output|
                                          | string + 6 sign/magnitude    |    (sign, 4-bit  | register       |
                                          | selectors onto the wells     |     magnitude)   +----------------+
                                          +------------------------------+
```

## Results

All figures come from ngspice on the schematics (the xschem leaves netlisted by `make netlists` and the
SPICE levels), with the kit's models; nothing here is from an extracted layout or from the model, which are not
built yet. Every figure is from the run of `.ci/run` (`make check`, so `signoff run signoff/dibulk.toml`) on
a clean clone of this design on 2026-12-19, whose per-run logs lie in build/signoff/dibulk/spec/BENCH/CORNER.
Limits are the specification's.

| row | figure | tt | ss_cold | ff_hot | limit | state |
|---|---|---|---|---|---|---|
| Convert (typical) | missing codes / largest error, 128-cycle staircase, 100 MS/s | 0 / 0 LSB | | | 0 / 1 LSB | met at tt |
| Convert (corners) | missing codes / largest error | 0 / 0 LSB | 48 / 3 LSB | 2 / 1 LSB | 0 / 1 LSB | open (pending) |
| Power | avdd and references at 100 MS/s, sine bench | 0.629 mW | | | 1.0 mW | met |
| SNDR (transistors) | sine bench, 49.22 MHz at -1 dBFS, 128 coherent samples | 37.14 dB (ENOB 5.88) | | | (stretch) | printed |
| Sample | SFDR of the switch with its DAC load, 49.22 MHz at -1 dBFS | 85.5 dBc | 88.4 dBc | 68.0 dBc | 46 dBc | met |
| Wake up | first code within 1 LSB and every well within half a step, all six trims at +15 | 152.7 ns | 192.7 ns | 122.7 ns | 200 ns | met |
| Sleep | avdd current in power-down, clock running | 0.036 uA | 0.014 uA | 4.57 uA | 2 uA | open at ff_hot (pending) |
| Well bias | largest forward bias of a source over its well: ramp, decisions, power-down | 0.291 V | 0.281 V | 0.292 V | 0.3 V | met |
| Trim range | smaller correction of codes +-15, 20 mismatch samples a corner | 29.1 to 30.5 mV | 39.7 to 41.4 mV | 21.3 to 22.2 mV | 30 mV | open (pending) |
| Trim residual | offset left after the search, 20 samples a corner (worst) | 0.95 mV | 1.20 mV | 3.20 mV | 3 mV | open at ff_hot (pending) |
| Offset before trim | mean and sigma of theta at code 0, 20 samples (trim bench) | 2.4 / 9.1 mV | 2.4 / 8.3 mV | 2.3 / 12.8 mV | (budget sigma 7 mV) | over budget |
| Model | SNDR with noise, and agreement with the transistors | not built | | | 34 dB, 1.5 dB | pending |
| Logic and flow | dibulk_cal's bench, reset test, slack, routing | not built | | | | pending |
| Stretch: 125 MS/s | largest error at typical (32 codes missing: the last bit is not reached) | 1 LSB | | | 1 LSB | printed, gates nothing |

The trim rows judge one comparator of the bank's schematic until the bank is drawn and extracted. The range
falls short at tt (by under 1 mV) and at ff_hot; at ff_hot one sample's 25.3 mV offset lies beyond the range
and keeps 3.2 mV. The transistor lane converts at typical; at ss_cold the asynchronous chain
is too slow to reach the last two bits; at ff_hot codes 16 and 47 go missing at the +-FS/4 transitions (the
cause is not yet found: the 16-unit step's settling before the next comparison is suspected, as it was at tt
before the DAC delay was lengthened); and at ff_hot the sequencer leaks 3.2 uA in power-down: doc/failures.md has
the causes. The trim DAC's measured dVth/dVwell is in doc/trim_dvth.md; the design review's findings and the
runs that cover them are in doc/design_review.rst.

Only a run of `signoff run` that ends in **SIGNOFF PASS** is signed off. `signoff` is a tool this project
needs: it is installed on the build machine (`signoff help`), and the project writes no part of it. Until every
row is met and every part is built, its verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

## Commands

- The lane's main job, the 128-cycle staircase at the typical corner (transistors; two runs, the 100 MS/s
  row and the 125 MS/s stretch row, about 20 CPU minutes each, side by side): `make convert`
- The tests, as CI runs them (netlists from the xschem sources, the Tcl tests, then `signoff run` on every
  configuration in signoff/): `make check`

`.ci/run` installs what it uses and runs `make check`, which ends with a line `N passed, N failed`.

## What is built, and what is not

Built: every analog block of the lane at transistor level, as xschem leaves (xschem/) and SPICE levels
(spice/), with the logic the lane needs to convert (the asynchronous sequencer, at transistor level), and a
bench for every transistor row of the specification (benches/). Not built yet: the drawn and extracted
comparator bank, the real-number model, the calibration engine dibulk_cal with its bench and flow, and the
datasheet; each stands in `signoff/pending`, with every row that is not met yet and its reason.

| block | file | MOSFETs | what it is |
|---|---|---|---|
| dibulk_sampler (x2) | xschem/dibulk_sampler.sch | 20 | bootstrapped bottom-plate switches (0.4 pF bootstrap MIM), lvt top-plate switch to vcm |
| dibulk_cdac (x2) | xschem/dibulk_cdac.sch | 46 | 32 MIM units 2 x 2 um, each its own instance (16, 8, 4, 2, 1, dummy 1); lvt transmission gates to the references, PMOS wells on vrefp |
| dibulk_comparator (x6) | xschem/dibulk_comparator.sch | 23 | PMOS-input StrongARM, pfet_01v8_lvt pair in two wells (wl, wr), NOR SR latch cleared in track |
| dibulk_comparator_bank | spice/dibulk_comparator_bank.spice | 138 | the six comparators on the shared top plates |
| dibulk_trim_string | xschem/dibulk_trim_string.sch | 1 | graded res_high_po string, tap 0 = avdd, tap 15 at 0.143 of avdd, about 24 uA, opened in power-down |
| dibulk_trim_select (x6) | xschem/dibulk_trim_select.sch | 44 | 16:1 PMOS tree, sign steering to wl or wr, 0.5 pF well capacitors returned to avdd |
| dibulk_trim_dac | spice/dibulk_trim_dac.spice | 265 | the string and six selectors |
| dibulk_bias | xschem/dibulk_bias.sch | 8 | power-down: clock-stopping NAND, string enable |
| dibulk_sequencer | xschem/dibulk_sequencer.sch | 325 | phases, fired flags, DAC drivers, comparator clocks, TSPC output register |
| dibulk_lane | spice/dibulk_lane.spice | 868 | the lane (at most 900, DR8; counted by tests/netcount.test) |

### Interface notes

The architecture's block names, ports and sign conventions are kept, with these additions, made in every
place at once:
- Buses are written with the bit index last and no brackets: `bp5 .. bp0`, `trim3_4 .. trim3_0`, `d5 .. d0`.
- dibulk_cdac has one more port, `vnw`: the n-well of its reference transmission gates' PMOS. One cell serves
  both sides (P: vrefa = vrefp; N: vrefa = vrefn), so the well cannot be either reference port; the lane ties
  it to vrefp (DR3).
- dibulk_sequencer's ports, which the architecture leaves to the block: `avdd avss clk_g en cal phi_top
  phi_in clr clkc5..clkc0 outp5..outp0 outn5..outn0 q5..q0 qb5..qb0 up4..up0 dn4..dn0 cm5..cm0 d5..d0`.
  `up_j`/`dn_j` move DAC group `bp(j+1)` (the 16-unit group is bp5, moved by up4/dn4 after d5); `cm_k`
  ties bp_k to vcm; `clkc_k` high holds comparator k in reset.
- The comparator bank's `inp` is the N side's top plate and `inn` the P side's: bottom-plate sampling
  inverts the held voltage, so q = 1 still means vinp > vinn.
- The sequencer resets a comparator as soon as its fired flag is set (its SR latch already holds q), not
  when the next stage starts; the reset's kick then falls inside the DAC step.

## CPU time of each bench

One ngspice run on one thread, at tt, on this machine while other runs shared its 8 cores, against the
architecture's budget a run. Sample, wakeup, sleep, ramp and trim are the user time of `time signoff sim
signoff/dibulk.toml BENCH --corner tt` (trim with `--samples 0`); convert is the CPU time of an ngspice run of
the convert deck on the same netlists, and sine the CPU time that `ps` showed for its signoff sim run:

| bench | CPU a run at tt | budget |
|---|---|---|
| convert (lane, 131 conversions) | about 18.5 min | 25 min |
| sine (lane, 131 conversions) | about 21 min | 25 min |
| sample (two samplers and DACs, bank as load) | 72 s | 3 min |
| wakeup (lane, 430 ns) | 5.9 min | 6 min |
| sleep (lane in power-down, 400 ns) | 118 s | 3 min |
| ramp (bank, trim DAC, bias, 2.4 us) | 106 s | 5 min |
| trim (one mismatch sample: 53 decisions, six of them after a 12-cycle settle) | 109 s | 1 min |

The trim bench is over its budget: a 20 ps largest step is needed to read decisions near the threshold
(doc/failures.md), and the six 12-cycle settles of the search are most of its time points.

## Continuous integration

`.ci/run` on a clean clone of this design, with an empty HOME, on this machine (8 cores), ended with
`71 passed, 0 failed` and the verdict SIGNOFF OPEN (every failing row in signoff/pending; the planted fault
caught): `make check` took 2,800 s (47 minutes), above the specification's aim of 30 minutes. Most of it is
the trim bench (60 samples of about 110 s) and the lane's five runs of about 20 minutes each, of which the sine
run started last. On a machine with 2 cores the same CI would take about two and a half hours, past CI's limit:
the trim bench's cost is the first to lower.

## Layout of the project

xschem/ leaf schematics · spice/ levels above them · benches/ ngspice decks, their Tcl post scripts and the
Tcl library of measurements (benches/lib: code checking, spectra, the trim search, MOSFET count) · tests/
tcltest files, cases/ (inputs the project wrote), faults/ (planted faults) · signoff/ the configuration, the
copied locked limits and the pending list · doc/ design review, failures, trim measurements · Makefile,
.ci/run.

References, cited by title and section: "A 16x time-interleaved ADC in 22 nm FDSOI with a 4x front-end
sampler, time-skew and bandwidth-mismatch calibration, and 3-stage pipelined-SAR lanes whose comparator
offsets are calibrated through the bulk node", section II.B.3 (bulk-tuned StrongARM offset); Yu and Li, "A
10-b 5-GS/s Passive T/H Assisted Time-Interleaved Pipelined-SAR ADC With Pre-Quantization and Background
Offset Calibration", section 4 (offset calibration by code averaging), for the calibration engine to come.


