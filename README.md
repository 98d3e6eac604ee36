# dibulk: a 6-bit 100 MS/s loop-unrolled SAR ADC lane for SKY130, trimmed through the wells

dibulk is one lane of a time-interleaved receiver ADC: a 6-bit, 100 MS/s loop-unrolled SAR converter on
SKY130's 1.8 V devices, delivered as a hard macro with power-down and a defined wake-up. Its input range is
1.2 V peak-to-peak differential around 0.6 V (one LSB is 18.75 mV). Six PMOS-input StrongARM comparators, one
per bit, decide in turn on the top plates of two binary MIM DACs with Vcm-based switching. Each comparator's
offset is cancelled by tuning the n-wells of its input pair, each device in its own well, from a res_high_po
string through a sign-and-magnitude selector, so the correction adds nothing to the latch nodes. A small
standard-cell engine, dibulk_cal, finds the six trim codes at power-on.

```
              +-----------+ bpp5..0 +---------+ top_p
 vinp --50R-->| sampler P |-------->| CDAC P  |-------+        wl5..0 wr5..0
              +-----------+         +---------+       |     +--------------------+
                                      ^ vrefp vrefn   +---->| comparator bank    | outp/outn, q/qb 5..0
              +-----------+ bpn5..0 +---------+ top_n |     | 6 x StrongARM + SR |-------------+
 vinn --50R-->| sampler N |-------->| CDAC N  |-------+     | (drawn, extracted) |             |
              +-----------+         +---------+             +--------------------+             v
 vrefp vrefn vcm (10R, 2 pF each on chip) --> cdacs,            ^ clkc5..0         +----------------------+
 samplers, bank                       up/dn/cm <----------------+------------------| sequencer: phases,   |
 clk --50R--> +----------------+ clk_g                                             | async chain, replica |--> d5..0
 pd --------> | bias and       |-------------------------------------------------->| DAC drivers, register|
              | power-down     |--> en_str     +----------------------------+     +----------------------+
              +----------------+               | trim DAC: graded string +  |<-- trim0..5, cal
                                               | 6 selectors -> wl, wr      |       ^
                                               +----------------------------+       | dibulk_cal (dvdd)
                                                                           pd, d ----+
```

## Results

Every figure comes from one run, CI: `.ci/run` on a clean clone of commit 57eb1b1, unless its row names another
run. "Extracted bank" is ngspice on the schematics with the comparator bank's drawn and
extracted layout in its place; "model" is the real-number model with parameters from that run's block
simulations. Limits are the specification's; failing rows are shown as failing and stand in signoff/pending.

| row | tt | ss_cold | ff_hot | limit | source, run | state |
|---|---|---|---|---|---|---|
| missing codes / largest error, 128-cycle staircase, 100 MS/s | 0 / 0 LSB | 44 / 3 LSB | 0 / 0 LSB | 0 / 1 LSB | extracted bank, CI | fails at the slow process on 1.71 V (ss_cold, and at 85 C: 32 / 1 LSB, the convert bench at that corner from a scratch configuration, commit 0d75300), and on 1.8 V at -40 C (resistors and capacitors high: odd codes missing); met at tt on 1.71 V, 0 / 0 LSB at -40 C and 85 C, and at the slow process on 1.8 V, 27 C with resistors and capacitors high, 0 / 0 LSB (make crossed, commit 0d75300) |
| the same, the model's own staircase | 0 / 0 LSB | 46 / 3 LSB | 0 / 0 LSB | 0 codes at tt and ff_hot (the project's own) | model, CI | met where held |
| trim range, least of 20 mismatch samples | 28.7 mV | 38.9 mV | 21.6 mV | 30 mV | extracted bank, CI | fails at tt and ff_hot |
| residual offset after the trim bench's search, worst of 20 | 1.05 mV | 1.24 mV | 0.91 mV | 3 mV | extracted bank, CI | met |
| residual offset after the lane's own calibration, worst of 20 draws of six | 1.76 mV | 1.95 mV | 1.84 mV | 3 mV | model, CI | met |
| well forward bias | 0.287 V | 0.277 V | 0.280 V | 0.3 V | extracted bank, CI | met |
| sampler SFDR, 49.22 MHz at -1 dBFS | 89.7 dBc | 88.0 dBc | 68.8 dBc | 46 dBc | schematic sampler, extracted bank as load, CI | met |
| wake-up to the first good code | 146.7 ns | 176.7 ns | 120.5 ns | 200 ns | extracted bank, CI | met |
| sleep current, clk running | 0.024 uA | 0.013 uA | 1.48 uA | 2 uA | extracted bank, CI | met; with cal high 0.024 / 0.013 / 1.56 uA (sleep_cal row, CI) |
| power at 100 MS/s | 0.978 mW | | | 1.0 mW | extracted bank, CI | met |
| SNDR, transistors, 49.22 MHz at -1 dBFS | 35.64 dB | | | | extracted bank, CI | printed |
| SNDR, model with estimated noise | 36.26 dB | 24.10 dB | 36.21 dB | 34 dB | model, CI | fails at ss_cold |
| model against transistors, no noise | 0.84 dB (36.48 against 35.64 dB) | | | 1.5 dB | model and extracted bank, CI | met |
| calibration bench, seeds within 3 mV | 100 % of 212 | | | 99 % | model and RTL in Icarus, CI | met |
| dibulk_cal: unknown outputs after reset, slack, routing violations | 0, +0.103 / +0.105 ns, 0 | | | 0, 0 ns, 0 | RTL in Icarus, OpenROAD, CI | met |

The datasheet (doc/datasheet.md) gives every figure with its condition, source and run, the power by block,
the area, the sequences and the main curves.

## Commands

- `make convert`: the lane's main job, the 128-cycle staircase at the typical corner, on transistors with the
  drawn bank's extraction, at 100 MS/s and at the 125 MS/s of the stretch row side by side (about 15 minutes).
- `make check`: everything CI runs, from the sources: netlists, the bank's layout, the Tcl tests, then
  `signoff run` on every configuration in signoff/ (21 minutes and 119 CPU-minutes on 8 cores in the last run, within the aims of 30 minutes and 200 CPU-minutes; doc/verification.md).

Only a run of `signoff run` whose last line is **SIGNOFF PASS** is signed off. `signoff` is a tool this project
needs: it is installed on the build machine (`signoff help`), and the project writes no part of it. Until every
row is met, its verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

## Where to read on

| document | what it holds |
|---|---|
| doc/datasheet.md | the lane for an integrator: pins, conditions, results, power, area, sequences, curves |
| doc/calibration.md | dibulk_cal: ports, sequences, its bench and its flow |
| doc/model.md | the real-number model, its parameters and the records made with it |
| doc/verification.md | the benches, their CPU time, CI and the make targets outside it |
| doc/design_review.rst | the reviews' findings, each with the test or run that covers it |
| doc/failures.md | every design failure, its cause and its fix |
| doc/crossed_corners.md, doc/trim_dvth.md | the crossed corners; the body effect and the string's window |

The technique follows "A 16x time-interleaved ADC in 22 nm FDSOI with a 4x front-end sampler, time-skew and
bandwidth-mismatch calibration, and 3-stage pipelined-SAR lanes whose comparator offsets are calibrated through
the bulk node", section II.B.3 (bulk-tuned StrongARM offset); the calibration's counted decisions follow Yu and
Li, "A 10-b 5-GS/s Passive T/H Assisted Time-Interleaved Pipelined-SAR ADC With Pre-Quantization and Background
Offset Calibration", section 4 (offset calibration by code averaging).
