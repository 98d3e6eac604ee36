# Crossed corners

Each block's shortest bench, once at each crossing of the specification's ranges beyond the three locked
corners, and the convert bench at the crossings whose rows are kept. `make crossed` runs them from
tests/crossed.toml, which takes every cell, bench and row of signoff/dibulk.toml and adds the crossings below;
one run folder a run, in build/crossed/spec/BENCH/CORNER. The figures were copied from the runs' output,
labelled by reading each record. The lane's sine, wakeup and trim benches are not run here (each is tens of
CPU-minutes, or many samples).

| corner | process | avdd | temp | res, cap |
|---|---|---|---|---|
| sf | sf (slow NMOS, fast PMOS) | 1.80 V | 27 C | nominal |
| fs | fs (fast NMOS, slow PMOS) | 1.80 V | 27 C | nominal |
| ff_lowv_hot | ff | 1.71 V | 85 C | nominal |
| ss_cold_rclow | ss | 1.71 V | -40 C | low |
| ss_rchigh | ss | 1.80 V | 27 C | high |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | nominal |
| tt_lowv_cold | tt | 1.71 V | -40 C | nominal |
| tt_lowv_hot | tt | 1.71 V | 85 C | nominal |
| ff_lowv_cold | ff | 1.71 V | -40 C | nominal |

## Rows (limits of the specification and the project's own residue row)

The ramp, sample and residue benches simulate no part of the sequencer; their figures are from the first run at
the six first crossings, on the schematics with the comparator bank by its LVS schematic (the design of
2026-12-20). The sleep figures, with cal low and with cal high, are from `signoff sim tests/crossed.toml sleep
--corner ... --samples 0` on the drawn bank's extraction, commit 22626a9. The rest of the ss_rchigh column, and
its comparator figures below, comes from `signoff sim tests/crossed.toml comparator residue sample ramp --corner
ss_rchigh --samples 0` on commit 0d75300, with the drawn bank's extraction.

| row (bench.figure) | limit | sf | fs | ff_lowv_hot | ss_cold_rclow | ss_rchigh | ff_hot_rchigh | ff_cold | tt_lowv_cold | tt_lowv_hot | ff_lowv_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| well_bias (ramp.forward_bias_v, V) | <= 0.3 | 0.2889 | 0.2865 | 0.2729 | 0.2952 | 0.2880 | 0.2954 | 0.2939 | | | |
| sample_sfdr (sample.sfdr_dbc, dBc) | >= 46 | 81.3 | 82.8 | 71.4 | 80.5 | 90.1 | 71.4 | 85.1 | | | |
| sleep (sleep.i_avdd_ua, uA) | <= 2 | 0.015 | 0.070 | 1.079 | 0.013 | 0.015 | 1.482 | 0.016 | 0.013 | 0.196 | 0.014 |
| sleep_cal (sleep.i_avdd_cal_ua, uA, cal high) | <= 2 | 0.015 | 0.072 | 1.135 | 0.013 | 0.015 | 1.562 | 0.016 | 0.013 | 0.204 | 0.014 |
| residue (residue.residue_lsb, LSB) | <= 0.05 | 0.0017 | 0.0118 | 0.0055 | 0.0244 | 0.0103 | 0.0034 | 0.0022 | | | |

Every row holds at every crossing where it was run. The sleep current is highest at ff_hot_rchigh, 1.48 uA with
cal low and 1.56 uA with cal high, the same as at the locked ff_hot corner: the resistors' and capacitors' corner
does not move it.

## Block benches (no row; read against the block's budget)

The comparator figures are from the first run (schematic; the comparator has not changed since), at
ss_rchigh from the run named above. The DAC-step
and sequencer figures are from `signoff sim tests/crossed.toml dacstep` and `sequencer --corner ... --samples 0`
on the drawn bank's extraction with the sequencer of commit 0d75300. The DAC-step bench steps each of the five
groups in turn; its start margin is the least of the five, from the group's fired flag to the next
comparator's clock less the group's settling to 3.5 mV.

| figure | budget | sf | fs | ff_lowv_hot | ss_cold_rclow | ss_rchigh | ff_hot_rchigh | ff_cold | tt_lowv_cold | tt_lowv_hot | ff_lowv_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator.t_p3p5_ns (decision at 1/4 LSB) | 0.40 | 0.538 | 0.377 | 0.433 | 0.662 | 0.533 | 0.369 | 0.325 | | | |
| comparator.t_path_ns (1/4 + 3/4 + 4 x 7/4 LSB) | | 2.89 | 1.98 | 2.26 | 3.57 | 2.84 | 1.93 | 1.72 | | | |
| comparator.e_fj | 150 | 239 | 289 | 277 | 195 | 247 | 350 | 283 | | | |
| dacstep.t_settle_ns (16-unit step to 3.5 mV, both sides) | 0.30 | 0.336 | 0.333 | 0.337 | 0.509 | 0.361 | 0.282 | 0.260 | 0.388 | 0.373 | 0.323 |
| dacstep.start_margin_ns (least of the five groups) | > 0 | +0.043 | +0.002 | +0.024 | +0.010 | +0.021 | +0.028 | +0.032 | +0.037 | +0.015 | +0.038 |
| sequencer.stages_fired_min (of 6, input 0.1 V) | 6 | 6 | 6 | 6 | **5** | 6 | 6 | 6 | 6 | 6 | 6 |
| sequencer.t_last_fired_ns (input 0.1 V; 7.2 is 90 % of the window) | 7.2 | 6.71 | 5.87 | 6.06 | 7.38 | 7.41 | 5.18 | 4.62 | 7.07 | 6.91 | 5.85 |
| sequencer.t_last_fired_cal_1mv_ns (six stages at 1 mV, cal = 1) | 7.2 | 1.51 | 1.35 | 1.38 | 1.98 | 1.68 | 1.18 | 1.03 | 1.60 | 1.58 | 1.31 |
| sequencer.bbm_overlaps | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sequencer.pd_faults, wake_faults | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

## Kept rows and what stands

- **sf: the chain once fired only five of six stages** (first run: 1.32 ns a stage). Kept as the row
  crossed_sf_stages of tests/crossed.toml (sequencer bench at sf): six of six, the last at 6.71 ns (commit 0d75300).
- **ff_lowv_hot: the replica once started the next comparator before the 16-unit step had settled** (-0.075 ns
  in the first run). Each group's replica is now sized at every corner and crossing, the resistor and
  capacitor corners among them, and every margin is positive. Kept as the row crossed_ff_lowv_hot_codes
  (convert bench at ff_lowv_hot, 100 MS/s): 0 missing codes, 0 LSB (`signoff sim tests/crossed.toml convert
  --corner ff_lowv_hot,tt_lowv_cold,tt_lowv_hot --samples 0 --at fs_mhz=100`, extracted bank, commit 0d75300).
- **tt_lowv_cold and tt_lowv_hot: the typical process on 1.71 V lost bit 0** before the chain's sixth pass:
  the sequencer bench's last flag came 7.94 and 7.74 ns into the 8.0 ns phase, and the staircase missed 32 and
  31 codes, every one odd. Kept as the rows crossed_tt_lowv_codes, crossed_tt_lowv_error,
  crossed_tt_lowv_stages and crossed_tt_lowv_last_fired: 0 missing codes and 0 LSB at both temperatures (the
  same convert run), six stages by 7.07 and 6.91 ns (sequencer bench, commit 0d75300).
- **ff_cold and ff_lowv_cold**, the fast process at the cold end with either supply: 0 missing codes, 0 LSB
  (`signoff sim tests/crossed.toml convert --corner ff_cold,ff_lowv_cold --samples 0 --at fs_mhz=100`,
  extracted bank, commit 0d75300); no row holds them.
- **ss_cold_rclow: five of six stages**, as at the locked ss_cold corner (convert rows pending there).
- **ss_rchigh: the slow process on 1.8 V, 27 C, resistors and capacitors high, once lost bit 0** (14 odd codes,
  1 LSB, when the calibration start's device loaded every replica node). Kept as the rows
  crossed_ss_rchigh_codes and crossed_ss_rchigh_error: 0 missing codes, 0 LSB (`signoff sim tests/crossed.toml
  convert --corner ss_rchigh --samples 0 --at fs_mhz=100`, extracted bank, commit 0d75300); the last flag at
  0.1 V comes 7.41 ns into the phase.
- **Calibration at 1 mV** fires all six stages within 1.98 ns at every crossing, since the six comparators start
  side by side with cal = 1; the rows sequencer_cal_stages and sequencer_cal_last_fired of signoff/dibulk.toml
  hold it at each.
- **One break-before-make overlap** (up0/dn0, or cm1 and dn0, when a stage fires right at clk_g's rise) at every
  crossing, as at the locked corners (signoff/pending, sequencer-bbm).
- The comparator's decision at 1/4 LSB and its energy exceed their budgets at most crossings, as at the locked
  corners (doc/failures.md, Comparator).
