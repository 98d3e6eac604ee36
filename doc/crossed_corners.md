# Crossed corners

Each block's shortest bench, once at each crossing of the specification's ranges beyond the three locked
corners, on the schematics (the comparator bank by its LVS schematic). Run: `make crossed`, that is `signoff
sim tests/crossed.toml comparator dacstep sequencer residue sample sleep ramp --corner
sf,fs,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,ff_cold --samples 0` (here with `-j 3 --out build/crossed`), on
the design of 2026-12-20 with the 20 % track share; one run folder a run, in build/crossed/spec/BENCH/CORNER.
After the sequencer changed (the flag fp, a replica load for the 16-unit group only), the benches that
simulate it were run again at the six crossings: `signoff sim tests/crossed.toml dacstep sequencer sleep
--corner sf,fs,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,ff_cold --samples 0 -j 5`, and the convert bench at sf
and ff_lowv_hot (`signoff sim tests/crossed.toml convert --corner CORNER --samples 0 --at fs_mhz=100`); the
sleep, DAC-step and sequencer rows below are from those runs, the others from the first. The figures were
copied from the runs' output, labelled by reading each record. The lane's convert, sine,
wakeup and trim benches are not run here (each is tens of CPU-minutes, or many samples).

| corner | process | avdd | temp | res, cap |
|---|---|---|---|---|
| sf | sf (slow NMOS, fast PMOS) | 1.80 V | 27 C | nominal |
| fs | fs (fast NMOS, slow PMOS) | 1.80 V | 27 C | nominal |
| ff_lowv_hot | ff | 1.71 V | 85 C | nominal |
| ss_cold_rclow | ss | 1.71 V | -40 C | low |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | nominal |

## Rows (limits of the specification and the project's own residue row)

| row (bench.figure) | limit | sf | fs | ff_lowv_hot | ss_cold_rclow | ff_hot_rchigh | ff_cold |
|---|---|---|---|---|---|---|---|
| well_bias (ramp.forward_bias_v, V) | <= 0.3 | 0.2889 | 0.2865 | 0.2729 | 0.2952 | 0.2954 | 0.2939 |
| sample_sfdr (sample.sfdr_dbc, dBc) | >= 46 | 81.3 | 82.8 | 71.4 | 80.5 | 71.4 | 85.1 |
| sleep (sleep.i_avdd_ua, uA) | <= 2 | 0.015 | 0.064 | 1.014 | 0.013 | 1.395 | 0.016 |
| residue (residue.residue_lsb, LSB) | <= 0.05 | 0.0017 | 0.0118 | 0.0055 | 0.0244 | 0.0034 | 0.0022 |

Every row holds at every crossing. The sleep current is highest at ff_hot_rchigh (1.40 uA), the same as at the
locked ff_hot corner (1.40 uA in CI): the resistors' and capacitors' corner does not move it.

## Block benches (no row; read against the block's budget)

| figure | budget | sf | fs | ff_lowv_hot | ss_cold_rclow | ff_hot_rchigh | ff_cold |
|---|---|---|---|---|---|---|---|
| comparator.t_p3p5_ns (decision at 1/4 LSB) | 0.40 | 0.538 | 0.377 | 0.433 | 0.662 | 0.369 | 0.325 |
| comparator.t_path_ns (1/4 + 3/4 + 4 x 7/4 LSB) | | 2.89 | 1.98 | 2.26 | 3.57 | 1.93 | 1.72 |
| comparator.tail_over_mv | | 45.0 | 48.4 | 44.5 | 38.5 | 44.8 | 44.3 |
| comparator.e_fj | 150 | 239 | 289 | 277 | 195 | 350 | 283 |
| dacstep.t_settle_ns (16-unit step to 3.5 mV, both sides) | 0.30 | 0.335 | 0.331 | 0.338 | 0.513 | 0.284 | 0.262 |
| dacstep.start_margin_ns (replica start less settling) | > 0 | +0.160 | +0.076 | **-0.038** | +0.126 | +0.032 | +0.058 |
| sequencer.stages_fired_min (of 6, input 0.1 V) | 6 | 6 | 6 | 6 | **4** | 6 | 6 |
| sequencer.t_last_fired_ns (window 8.0 ns) | | 7.52 | 6.64 | 6.36 | 7.64 | 5.57 | 5.10 |
| sequencer.bbm_overlaps | 0 | 1 | 1 | 1 | 0 | 1 | 1 |
| sequencer.pd_faults, wake_faults | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

## What failed, and where it stands

- **sf: the chain fired only five of six stages in the 8.0 ns conversion** (first run: sequencer bench, 1.32 ns
  a stage): the slow NMOS slow the sequencer's gates and the comparator's latch (0.54 ns at 1/4 LSB). Mended by
  the sequencer's change (the DAC driver takes up and dn from the flag fp instead of the SR latch; the replica's
  load for the 16-unit group only): the sequencer bench now fires six of six, the last at 7.52 ns (1.18 ns a
  stage), and the convert bench at sf gives 0 missing codes and 0 LSB (100 MS/s). Kept as a row of the
  project's own in tests/crossed.toml, crossed_sf_stages (sequencer bench at sf, all six stages).
- **ff_lowv_hot and ff_hot_rchigh: the replica started the next comparator before the 16-unit step had settled
  to 3.5 mV** (first run, DAC-step bench: -0.075 ns and -0.003 ns). At ff_lowv_hot the low supply slows the
  transmission gates' step while the replica, charged from vrefp, is not slowed as much. After the sequencer's
  change the margins are -0.038 ns and +0.032 ns, and the convert bench at ff_lowv_hot gives 0 missing codes
  and 0 LSB (100 MS/s): the first comparison after the step still decides right (at the locked ff_hot corner,
  -0.023 ns, likewise). Kept as a row of the project's own in tests/crossed.toml, crossed_ff_lowv_hot_codes
  (convert bench at ff_lowv_hot, which `make crossed` runs).
- **ss_cold_rclow: four of six stages**, as at the locked ss_cold corner (convert rows pending there).
- **Every crossing: one break-before-make overlap** (up0/dn0 when a stage fires right at clk_g's rise), the
  same as at the locked corners (doc/failures.md, Sequencer); open.
- The comparator's decision at 1/4 LSB and its energy exceed their budgets at most crossings, as at the locked
  corners (doc/failures.md, Comparator).

## The two kept rows on the drawn bank's extraction

tests/crossed.toml includes signoff/dibulk.toml, so once the bank's [[cell]] took its layout key, `make
crossed` simulates the drawn bank's extraction. Both rows kept above were run again on it (the redrawn bank of
2026-12-20): `signoff sim tests/crossed.toml sequencer --corner sf --samples 0` gave six of six stages, the last
fired flag 7.83 ns into the 8.0 ns conversion (1.23 ns a stage; 7.52 ns on the bank's schematic), and
`signoff sim tests/crossed.toml convert --corner ff_lowv_hot --samples 0 --at fs_mhz=100` 0 missing codes and
0 LSB. Both rows are met; the other figures above are from the bank's schematic and were not run again.


## The typical and fast processes at the low supply

Three more crossings put the low supply at both ends of the temperature range: tt_lowv_cold (tt, 1.71 V,
-40 C), tt_lowv_hot (tt, 1.71 V, 85 C) and ff_lowv_cold (ff, 1.71 V, -40 C), resistors and capacitors nominal.
Runs on the drawn bank's extraction: `signoff sim tests/crossed.toml sequencer --corner
tt,tt_lowv_cold,tt_lowv_hot,ff_lowv_cold --samples 0` and `signoff sim tests/crossed.toml convert --corner
tt_lowv_cold,tt_lowv_hot --samples 0 --at fs_mhz=100`, on the design of 2026-12-20.

| figure | limit | tt | tt_lowv_cold | tt_lowv_hot | ff_lowv_cold |
|---|---|---|---|---|---|
| convert.missing_codes | 0 | 0 (CI) | **32** | **31** | |
| convert.max_error_lsb | 1 | 0 (CI) | 1 | 1 | |
| sequencer.stages_fired_min (input 0.1 V) | 6 | 6 | 6 | 6 | 6 |
| sequencer.t_last_fired_ns (input 0.1 V) | 7.2 | 7.07 | **7.94** | **7.74** | 6.37 |
| sequencer.d_code (63 expected) | | 63 | **62** | 63 | 63 |

At the typical process on 1.71 V the chain runs past clk rising: comparator 0 fires after the register has
taken the code, so bit 0 reads 0 and every odd code of the staircase is missing. The rows
crossed_tt_lowv_codes, crossed_tt_lowv_error, crossed_tt_lowv_stages and crossed_tt_lowv_last_fired in
tests/crossed.toml hold these two crossings; the codes and the last fired flag fail there.
