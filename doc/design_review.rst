Design review of the dibulk lane
================================

The plan (the architecture) was examined before design by reviewers who had no part in it; they worked
concrete cases through it step by step and reported only faults they could show. A second review of the plan
and the specification added the case R2.1. After the first transistor-level cut, its netlists, benches and CI
results were read as a designer reads them, with four short runs (R3.1 to R3.17). After the corners and the
drawn bank, the lane was run again on a clean clone and its sequencer timed stage by stage at ss_cold (R4.1 to
R4.11). Each row gives the failing case, its severity, the fix taken, and the test or run that covers it; a
fix that belongs to the next design step says so, and its open figure stands in signoff/pending. The block benches named here that no row uses (benches/sequencer.sp,
dacstep.sp, comparator.sp, dvth.sp, and trim.tcl's kick measurement, the trimkick bench) are left out of
`signoff run`; `make blocks` runs them at the three corners with `signoff sim`, and their figures are read from
its output, not judged by CI. `make crossed` runs each block's shortest bench at nine crossed corners
(doc/crossed_corners.md).

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR1
     - The search keeps the largest code whose threshold is still below zero, so the residual lies anywhere
       in a whole step; with a 4 mV step a quarter of samples exceed 3 mV. The taps track avdd and the body
       effect steepens toward forward bias, leaving no room between the range and the step.
     - high
     - Residual budgeted as one full step: largest step <= 2.8 mV (1.89 V), smallest range >= 31 mV
       (1.71 V). dVth/dVwell measured on the chosen lvt input device at three corners and the string's
       segments graded to even the step. A sixth search step compares v* and v* + 1.
     - The trim bench (range_mv, residual_mv) at tt, ss_cold and ff_hot, 20 mismatch samples each, on the
       drawn bank's extraction (CI: residual at most 1.05 / 1.24 / 0.91 mV); benches/dvth.sp with its table in
       doc/trim_dvth.md. The lane's own search: the model bench's power-on calibration of 20 offset draws
       (model_cal_residual). The logic bench's four cases with each threshold 0.9 step below a code
       (dr1_below_codes_*), each ending at the expected code.
   * - DR2
     - valid taken as q or qb of the NOR SR latch is 1 in both hold states, so every stage starts at once
       and a code near mid-scale reads about 63.
     - high
     - valid is the OR of the StrongARM's own outputs (both low in reset); its rising edge sets a fired flag
       that loads the DAC driver, starts the next stage after a delay matched to the DAC step, then resets
       the comparator. The SR latches clear to q = 0 during track.
     - The convert rows at typical (met, schematic); the sequencer bench (benches/sequencer.sp, make blocks):
       fired flags in order 5..0, the last 7.07 ns after clk_g falls at tt and 5.74 ns at ff_hot; at ss_cold
       four of six stages in the 8.0 ns conversion (open, signoff/pending); extracted bank, `signoff sim
       sequencer` at each corner (6.82 and 5.54 ns on the bank's schematic).
   * - DR3
     - The bottom-plate switch to vrefp = 0.9 V has no overdrive at ss_cold as a plain NMOS or PMOS; the
       plates creep and the upper codes read 63.
     - high
     - Reference switches are transmission gates of lvt devices with the PMOS well on vrefp (the DAC's vnw
       port, tied to vrefp in the lane).
     - The convert rows at ss_cold (open: the chain, not the DAC, is short there); the DAC-step bench
       benches/dacstep.sp (make blocks): the 16-unit step settles to 1/4 LSB in 0.257 ns at ss_cold,
       0.163 ns at tt (budget 0.3 ns).
   * - DR4
     - A pfet_01v8 input pair at 0.6 V common mode leaves about 0.05 V of overdrive at ss_cold; six
       decisions need about 8.7 ns of 7.0 ns. 1/4 LSB at the comparator is 3.5 mV after attenuation.
     - high
     - Input pair in pfet_01v8_lvt (L = 0.35 um); the decision budgeted at ss_cold with 3.5 mV.
     - The convert rows at ss_cold; the comparator bench benches/comparator.sp (make blocks): 0.441 ns at
       tt, 0.662 ns at ss_cold, 0.369 ns at ff_hot for 3.5 mV, over the 0.4 ns budget at tt and ss_cold (open,
       signoff/pending, comparator-budget).
   * - DR5
     - The calibration engine never saw pd: released while pd = 1 it counts a frozen register and ends at
       the extreme codes.
     - high
     - The engine takes pd, synchronised; the current step waits and restarts for 32 conversions after pd
       falls.
     - The logic bench's six directed cases dr5_* (pd at reset, while waiting, while counting, in the last
       step, three power-downs in one run), each ending at the undisturbed run's codes (CI), and the reset
       test (reset_unknown_outputs 0, CI).
   * - DR6
     - Each decision can leave charge on the floating top plates, signed by the decision, and five earlier
       ones add at the last decision, so codes 31 and 32 shrink and go missing.
     - high
     - At most 1/20 LSB left on the top plates per decision after reset; the model carries a signed kick per
       comparator.
     - The convert rows (codes 31 and 32 are in the staircase); the residue row of the project's own
       (benches/residue.sp, both decisions, at every corner). The model carries a signed kick for each
       decision, measured by its bench at the corner (-0.25 / +0.26 mV at tt for q = 1 / q = 0).
   * - DR7
     - On a supply ramp with pd low, well capacitors returned to avss leave a well charged only through its
       source-well diode, about 0.6 V forward.
     - medium
     - Well capacitors return to avdd, so a well follows the supply.
     - The ramp bench (forward_bias_v) at every corner, the well_bias row; the planted fault
       tests/faults/well_caps_to_avss.patch returns the selector's well capacitors to avss, and the
       well_bias row catches it (0.77 V at tt on the schematic, signoff sim ramp).
   * - DR8
     - CPU does not close: about 920 MOSFETs make a convert run over 20 minutes; a trim sample that replays
       the search costs minutes; CI would take 45 to 80 minutes.
     - high
     - Three corners; the lane at most 900 MOSFETs (a Tcl test counts them from the built netlists);
       convert and sine budgeted at 25 minutes; the trim bench takes one decision a search step, after 6
       cycles of decisions only where the threshold lies within 3 mV of zero (R3.15); planted faults aim at
       short benches.
     - tests/netcount.test (lane-budget); the CPU table and CI's duration in doc/verification.md.
   * - DR9
     - Five offset-binary steps give 32 results for 31 port values; -16 becomes sign 1, magnitude 0.
     - medium
     - The result is clipped to -15..+15 and mapped to sign and magnitude explicitly.
     - The trim bench's search (benches/lib/trimsearch.tcl, tests/trimsearch.test: the clip of -16). The
       logic bench's cases dr9_beyond_range and dr9_beyond_range_swapped end at -15 or +15 on the side
       of each offset (CI).
   * - R2.1
     - The wake-up bench loaded the string with one well at full scale, while six can share one tap: six
       1 pF wells through about 11 kohm need about 230 ns to come within half a step, past 200 ns, and the
       upper bits are off by up to 2 LSB meanwhile. The row passed on the lightest load.
     - high
     - The wakeup bench sets all six comparators to code +15 (one sign), times every well to half a step
       and judges codes against the settled code; the wells are 0.5 pF and the string's deepest tap has a
       lower resistance.
     - The wakeup row at every corner (benches/wakeup.sp, codecheck::wakeup with tests/wakeup.test).
   * - R3.1
     - Codes 16 and 47 missing at ff_hot: the next comparator started on a fixed inverter delay from the fired
       flag, which speeds up at ff_hot while the 16-unit step's settling does not; the comparator integrated
       an unfinished step (top plate -35.6 mV at its start).
     - high
     - The next comparator starts from the DAC driver's own edge through a replica of the bottom-plate load
       (dibulk_seq_dacdrv).
     - The convert rows at ff_hot (schematic: 0 missing codes, 0 LSB); the two-sided DAC-step bench
       (benches/dacstep.sp, make blocks); the crossed corners sf and fs (dacstep, doc/crossed_corners.md).
   * - R3.2
     - The chain at ss_cold took about 1.22 ns a stage: valid sensed at 1.0 V, the fired latch against its
       keeper, a small start inverter, clkc through three series NMOS with a foot shared by six stages.
     - high
     - No stack on the chain's path more than two high, each stage its own foot, the start driver sized; the
       track share down to 20 % (8.0 ns to convert); the DAC driver takes up and dn from the stage's flag fp,
       not from the SR latch; the replica's load for the 16-unit group only.
     - The convert rows at ss_cold: still open after four recorded attempts (48 codes missing, 3 LSB,
       schematic, signoff/pending); the sequencer bench prints the stages fired and the last fired flag against
       the window (make blocks, extracted bank: 7.07 / 5.74 ns at tt / ff_hot, 4 of 6 stages at ss_cold,
       1.70 ns a stage there).
   * - R3.3
     - Trim range 21.3 to 22.2 mV at ff_hot and under 30 mV in some samples at tt; offset sigma 12.8 mV at
       ff_hot: the lvt pair decides at 0.8 to 1.05 V of overdrive, where theta moves 0.08 to 0.14 mV per mV of
       well.
     - high
     - A current-limited tail with a parallel switch for regeneration met the range at every corner (31.0 mV
       at ff_hot, least of 5 samples) but made a conversion's worst path 6.45 ns at ss_cold, so the lane
       keeps the switch tail; open, with three recorded attempts (doc/failures.md).
     - The trim rows at every corner (20 samples; signoff/pending); the comparator bench (benches/comparator.sp)
       prints dtheta/dVwell, the decision times at 1/4, 3/4 and 7/4 LSB and the input capacitance.
   * - R3.4
     - No estimated wire load on the regenerating nodes, clkc, q/qb, clr, clk_g or any net inside the sequencer
       and bias.
     - high
     - Estimated loads from route lengths on the sequencer's long nets and the nets that cross it
       (spice/dibulk_sequencer.spice); the bank is drawn, and its extraction measured.
     - The convert rows, on the drawn bank's extraction; the bank's own configuration
       (signoff/dibulk_bank.toml, extracted; its bench prints the decision time at each threshold +-3.5 mV:
       0.4835 / 0.7312 ns extracted against 0.4335 / 0.6485 ns on the schematic at tt / ss_cold, CI and
       `signoff sim ... --schematic`). Every lane bench and the trim rows simulate the extraction.
   * - R3.5
     - After a comparator's reset the next one saw 1.6 mV (0.10 LSB) left on the top plates at ff_hot; the tail
       floats in reset and relaxes through the pair.
     - medium
     - The residue is measured and held to 1/20 LSB by a row of the project's own; the tail is not yet defined
       in reset (the switch tail is kept, see R3.3; signoff/pending, tail-in-reset).
     - The residue row (benches/residue.sp) at every corner: 0.018 / 0.023 / 0.028 LSB at tt / ss_cold /
       ff_hot on the extracted bank (CI; 0.010 / 0.015 / 0.011 LSB on the schematic).
   * - R3.6
     - The ramp bench clocked all six comparators from one slow inverter and left them active in power-down;
       the lane's faster edges couple more overshoot into the tail.
     - medium
     - Each comparator clocked through a driver like the sequencer's, held in reset in power-down
       (benches/clkc_driver.inc); the string's window narrowed by 3 % for the measured overshoot.
     - The well_bias row at every corner: 0.287 / 0.277 / 0.280 V on the extracted bank (CI; limit 0.3 V;
       0.290 / 0.295 / 0.296 V on the schematic, and 0.3005 and 0.3029 V at ss_cold and ff_hot before the
       window was narrowed).
   * - R3.7
     - In power-down the output register's last stage had both devices off, so d floated by leakage.
     - medium
     - d held low by an NMOS on pd in each flip-flop (dibulk_seq_dff).
     - The sleep bench prints the levels of d (no level outside 10 % of a rail).
   * - R3.8
     - The wakeup bench released pd only in track, so a release in conversion was never run.
     - medium
     - Two wake-up latches make the first conversion follow a full track phase; one wakeup run releases pd
       once in conversion and once in track.
     - The wakeup row at every corner (both releases, the later judged); the sequencer bench's wake-up faults.
   * - R3.9
     - The DAC-step bench was one-sided, with ideal control edges, timed from up4 at 50 %.
     - medium
     - A two-sided bench driven by the sequencer's own driver leaf, timed from the fired edge to 1/4 LSB.
     - benches/dacstep.sp at three corners (make blocks) and the crossed corners.
   * - R3.10
     - The leaf schematics were grids of devices joined by labels; the sequencer one flat sheet of 325
       devices.
     - medium
     - The comparator redrawn with wires and a symbol; the sequencer a SPICE level over five leaves with
       symbols; then the sampler, CDAC, trim string, selector and bias, each with its symbol.
     - Reading the sheets (their PNGs in doc/, made by doc/schematics.tcl). Each redrawn leaf's netlist was
       compared with the one before the redraw, by netgen LVS and by its devices, parameters and nets: the
       same circuit for all five; the sample, ramp and sleep benches at tt gave the last CI's figures (89.69
       dBc, 0.2868 V, 0.0235 uA).
   * - R3.11
     - CI took 47 minutes on 8 cores; the trim bench about 110 s a sample.
     - high
     - make check runs both configurations side by side and prints its wall and CPU time; the trim bench's
       sixth step bisects from a narrow bracket and its largest step is 40 ps (was 20 ps); the settle of a
       search step is measured and kept only near zero (R3.15); the lane's runs use ngspice's KLU solver.
     - make check's closing lines and the CPU table of doc/verification.md: wall 1475 s and 130.3 CPU-minutes in CI on a
       clean clone, with the lane and the trim rows on the drawn bank's extraction (ngspice's KLU solver; the
       trim bench 36 s of CPU for a nominal sample at tt alone, 38 s of wall time a sample in CI). With the model,
       logic and flow benches, on a machine 1.5 to 1.8 times slower, the run on 4a3954a took 2812 s and 249.8
       CPU-minutes (doc/verification.md; signoff/pending, ci-time).
   * - R3.12
     - 4.57 uA in power-down at ff_hot, 3.18 uA of it the sequencer's leakage.
     - medium
     - The sequencer behind high-Vt headers that pd opens, high-Vt PMOS on its always-on gates.
     - The sleep row at every corner: 0.024 / 0.013 / 1.48 uA at tt / ss_cold / ff_hot, 1.56 uA at ff_hot
       with cal high (sleep_cal; extracted bank, commit 22626a9; limit 2 uA);
       the architecture's budget of 1.0 uA is not reached: the bank and the trim DAC leak the rest
       (signoff/pending, sleep-budget).
   * - R3.13
     - The stage budget as six decisions at 3.5 mV did not close at ss_cold.
     - high
     - The worst path budgeted as one decision at 1/4 LSB, one at 3/4, four at 7/4, measured with the
       sequencer's clock edge; the track share 20 %.
     - The comparator bench prints t_path_ns (schematic: 2.34 / 3.57 / 1.93 ns at tt / ss_cold / ff_hot); the
       convert rows at ss_cold (open).
   * - R3.14
     - A window reaching below avdd - 0.28 V forward-biases a well by up to 0.37 V once the tail returns to
       avdd; holding the tail at avdd in reset would draw 0.3 mA a comparator.
     - high
     - Every tap within 0.28 V of avdd less the measured overshoot (tap 15 at 0.143 of avdd); the tail is not
       held at avdd.
     - The well_bias row at every corner and the crossed corners (ramp); the sleep row.
   * - R3.15
     - The CPU budget did not close: two wakeup runs, six 12-cycle settles in every trim sample.
     - high
     - Both wakeup releases in one run; the kick that periodic decisions leave on a well was measured on the
       extracted bank (trimkick bench, 20 % track: 0.80, 0.41 and 0.95 of a step at tt, ss_cold and ff_hot,
       at most 1.58 mV), so a search step whose threshold lies within 3 mV of zero waits 6 cycles of
       decisions (theta within 0.07 of a step of its value after 12); every other step, and every bisection
       decision, follows its code's operating point. The trim bench steps at 40 ps, which moved no threshold
       by more than one bisection step (49 uV) against 20 ps. The ripple stays over the architecture's 0.1
       step (signoff/pending, well-kick).
     - The trimkick bench (make blocks); the CPU table of doc/verification.md.
   * - R3.16
     - A pull-up on clkc in power-down would drive the gated rail backwards through the gated driver's PMOS.
     - medium
     - Every output that is high in power-down comes from an always-on gate with pd or the conversion enable
       as an input; the gated rails are clamped to avss.
     - The sleep bench prints the gated rails' voltages (63 uV and 16 uV at ff_hot).
   * - R3.17
     - A target of 0.12 in dtheta/dVwell gives 32.6 mV, under the 33 mV wanted; a window narrowed by the
       overshoot gives 28.8 to 30.6 mV.
     - medium
     - The target is the range itself, at least 33 mV for the worst of 20 samples: not reached (R3.3).
     - The trim_range row (signoff/pending).
   * - C.1
     - Crossed corner sf (slow NMOS, fast PMOS, 1.8 V, 27 C): the chain fired only five of six stages in the
       8.0 ns conversion (1.32 ns a stage).
     - high
     - The DAC driver takes up and dn from the stage's flag fp, not from the SR latch; the replica's load for
       the 16-unit group only (R3.2): six of six stages, the last at 7.52 ns.
     - The row crossed_sf_stages of tests/crossed.toml (sequencer bench at sf, `make crossed`); the convert
       bench at sf: 0 missing codes, 0 LSB (schematic; doc/crossed_corners.md). On the extracted bank
       (`signoff sim tests/crossed.toml sequencer --corner sf`): six of six stages, the last at 7.83 ns.
   * - C.2
     - Crossed corner ff_lowv_hot (ff, 1.71 V, 85 C): the replica started the next comparator 0.075 ns before
       the 16-unit step had settled to 3.5 mV (0.003 ns at ff_hot_rchigh).
     - medium
     - Each group's replica sized, at every corner and crossing, to start the next comparator after its own
       step has settled (the sixth pass; doc/failures.md, Sequencer).
     - The row crossed_ff_lowv_hot_codes of tests/crossed.toml (convert bench at ff_lowv_hot, `make crossed`:
       0 missing codes, 0 LSB on the extracted bank); the DAC-step bench at the crossings: every group's start
       margin +0.030 ns or more at ff_lowv_hot and +0.033 ns or more at ff_hot_rchigh.
   * - C.3
     - Crossed corner ss_cold_rclow (ss, 1.71 V, -40 C, resistors and capacitors low): four of six stages, as
       at the locked ss_cold corner.
     - high
     - None beyond ss_cold's (R4.1): five of six stages after the sixth pass; open with the convert rows at
       ss_cold.
     - The sequencer bench at ss_cold_rclow (`make crossed`, doc/crossed_corners.md); the convert rows at
       ss_cold (signoff/pending).
   * - C.4
     - Every corner and crossing: one break-before-make overlap of up0 and dn0 when a stage fires right at
       clk_g's rise.
     - medium
     - Not mended (doc/failures.md, Sequencer).
     - The sequencer bench's bbm_overlaps at each corner and crossing (make blocks, make crossed);
       signoff/pending, sequencer-bbm.
   * - C.5
     - tt on 1.71 V, -40 and 85 C: the chain ends 7.94 / 7.74 ns into 8.0 ns; 32 / 31 codes missing.
     - high
     - Full-swing replicas, a MIM a group, read by the next clock gate; faster phases.
     - The crossed_tt_lowv rows, make crossed.
   * - C.6
     - ss_cold, cal = 1: the last two comparators never fire, so dibulk_cal ends them at code -15.
     - high
     - With cal = 1 all six start together; phi_top holds the top plates on vcm.
     - Rows sequencer_cal_stages and model_cal_residual.
   * - C.7
     - ss, 1.8 V, 27 C, RC high: 14 codes missing; MRS loaded every replica node.
     - high
     - Calibration start moved to the driver's edge (MCAL); MRC1, MRC2 back on rep; MDNA, MDNB 4 um.
     - Rows crossed_ss_rchigh_codes and crossed_ss_rchigh_error (make crossed).
   * - C.8
     - ff_hot, power-down with cal high: 2.19 uA; MTPC bypassed MTPA, leaving standard-Vt MTPB alone.
     - low
     - calh = NAND(cal, en): MTPC is off in power-down whatever cal is, as MTPA.
     - Row sleep_cal (the sleep bench's cal-high window).
   * - C.9
     - ss, 1.8 V, -40 C, RC high: odd codes missing; the documents had said the slow process converts on 1.8 V.
     - low
     - Documents only: the same slow chain as at ss_cold, open with the convert rows.
     - No project run at this crossing; the convert bench at ss_cold (CI) fails for the same chain
       (signoff/pending, convert_codes).
   * - R4.1
     - ss_cold, sequencer bench on the extracted bank, 0.1 V input: comparator 5 starts 1.18 ns after clk_g
       falls and each stage then takes 1.59 ns (1.91 ns after the 16-unit step): 0.62 ns in the comparator,
       0.28 to 0.31 ns from its outputs to the fired flag and 0.66 ns (0.97 ns) from the flag to the next
       clock. The 16-unit step has settled 0.48 ns after the flag, but the replica trips 0.78 ns after it,
       because its lvt PMOS charges the replica's MIM from vrefp with about 0.3 V of overdrive and its detector
       trips near 0.8 V of the 0.9 V swing. Four of six stages fire in 8 ns.
     - high
     - A budget along the worst path that closes at ss_cold within 90 % of the window: first start 0.60 ns,
       sensing 0.12 ns, flag to the next clock 0.55 ns after the 16-unit step and 0.40 ns after the others,
       the step settled by then; a replica whose start follows the group's own step at every corner. Built in
       the sixth pass (doc/failures.md, Sequencer): each group's replica charges a MIM of its own from the
       logic rail and the next clock gate reads it; the phases are faster. ss_cold still misses the budget.
     - The convert rows at ss_cold (signoff/pending, convert_codes and convert_error); the sequencer bench's
       parts of a stage at every corner (`signoff sim tests/crossed.toml sequencer`; at ss_cold: first start
       0.88, decision 0.65, sensing 0.30, next clock 0.65 / 0.57 ns, five of six stages by 7.68 ns); the
       DAC-step bench's start margin of each group (positive at every corner and crossing); the model bench,
       whose chain takes these times and loses the same bits at ss_cold.
   * - R4.2
     - The trim range is 28.7 mV at tt and 21.6 mV at ff_hot with the switch tail (30 mV needed), 38.9 mV at
       ss_cold; the current-limited tail that met the range also slowed ss_cold, and the lane could not
       convert.
     - high
     - The pair decides at a bounded overdrive with full current at ss_cold, so its threshold moves at least
       0.13 mV a mV of well at every corner. The next design step; a tail driven to a bias that bounds the
       overdrive met the slope at tt and ss_cold (0.132, 0.158; 0.126 at ff_hot) but decided too slowly, and
       was not landed (doc/failures.md, Comparator, fourth attempt).
     - The trim rows at every corner on the extracted bank (signoff/pending, trim_range); the trim curve at
       the three corners (make curves, the datasheet): the smaller correction of codes +15 and -15 is 29.5 /
       39.8 / 22.4 mV for a nominal comparator at tt / ss_cold / ff_hot.
   * - R4.3
     - The comparator takes 0.62 ns from its clock to an output at ss_cold even at 0.1 V, and 0.73 ns at
       3.5 mV on the extracted bank, against 0.60 / 0.52 / 0.45 ns at 1/4, 3/4 and 7/4 LSB that the worst
       path needs.
     - high
     - The decision budget of the Timing section at ss_cold on the extracted bank; a tail bias, if one is
       added, off in power-down and settled within the wake-up row. The next design step.
     - The comparator bench at every corner (make blocks); the bank bench on the extraction (CI);
       signoff/pending, comparator-budget.
   * - R4.4
     - A model that times each comparator alone against clk rising decides every bit at ss_cold (six times
       0.73 ns is 4.4 ns) and reads a passing SNDR there, while the transistors lose two bits.
     - high
     - The model takes its corner's chain from its own simulation of the sequencer (first start, sensing,
       flag to the next start after each group) and adds each comparator's decision time at its own input; a
       comparator still undecided at clk rising leaves its bit and the later ones at 0.
     - The model bench at every corner prints its staircase's missing codes beside the convert row's (CI:
       0 / 46 / 0 missing codes at tt / ss_cold / ff_hot, against the convert rows' 0 / 44 / 0; SNDR 36.26 / 24.10 / 36.21 dB); model_sndr at ss_cold stays open beside the convert rows.
   * - R4.5
     - 0.972 mW at tt against the 1.0 mW limit, while the plan's budget was 0.60 mW; a faster chain and a
       tail bias both add power.
     - medium
     - Power by block measured at tt and set beside the budget.
     - The power row (CI); the power bench (make power, benches/power.tcl), each block and each sequencer
       rail on a supply of its own: sequencer 0.610, bank 0.184, samplers 0.061, trim 0.044, CDAC drivers
       0.042, bias 0.023, references 0.009 mW, total 0.971 mW (the datasheet's table).
   * - R4.6
     - The lane explained its reference decoupling by citing the plan.
     - low
     - The lane's comment gives the reason: a 16-unit step takes about 40 fC within a fraction of a
       nanosecond, which the decoupling supplies with about 20 mV of droop.
     - Reading spice/dibulk_lane.spice.
   * - R4.7
     - Bounding the pair at ss_cold's 0.5 V of overdrive at ff_hot holds the sources near 1.3 V while it
       integrates; the body effect is weaker there and the slope comes to about 0.11, a range of about 30 mV.
     - high
     - The bound is set at each corner by the measured slope (at least 0.13), tt first. The next design step.
     - The comparator bench and the trim rows at every corner (signoff/pending, trim_range).
   * - R4.8
     - Of the 0.972 mW, the sequencer draws 0.606 mW against its 0.20 mW and the bank 0.184 against 0.10;
       the current-limited tail and a tail bias would add at least 43 uW.
     - high
     - Caps from the measured power (comparator at most 262 fJ a decision at tt, a tail bias at most 5 uA),
       a named cut in the sequencer, the lane at most 0.95 mW after the next design step.
     - The power bench's split of the sequencer (make power): the gated logic rail 0.314 mW and the phase
       generator 0.175 mW, where the cut is to be made; the power row.
   * - R4.9
     - frz (pd or cal) cuts the DAC drivers' rail in calibration, so a replica driven from that rail would
       never fire and the search would end every code at -15.
     - medium
     - The replicas charge from the logic rail vg, which stays on in calibration.
     - The sequencer bench's calibration conversion (make blocks): six of six stages at tt and ff_hot, in
       every conversion, calibration included.
   * - R4.10
     - In calibration every comparator sees only about 1 mV, so six slow decisions fall in one conversion
       (about 0.70 ns each at ss_cold), 7.65 ns against 7.2 ns; comparator 0 then reads 0 in 16 to 31 % of
       the conversions and the search settles 0.2 to 0.5 mV low.
     - medium
     - Calibration is a second worst path: with cal = 1 the six comparators start together at the conversion
       start (C.6), each with the whole phase for its decision.
     - The rows sequencer_cal_stages and sequencer_cal_last_fired (CI) and the sequencer bench at every
       crossing: six stages by 2.12 ns at ss_cold and by 2.08 ns at every crossing.
   * - R4.11
     - The staircase puts every residue at an odd multiple of 1/2 LSB, while a sine puts about 2 % of the
       conversions below 0.01 LSB, where a chain with 0.3 ns to spare runs out: the SNDR falls from 35.6 to
       about 33 dB with both staircases clean.
     - medium
     - Decision times measured down to 0.01 LSB; the model's last fired flag compared with the sequencer
       bench's at 1/4 LSB and at 0.3 mV at every corner.
     - The model bench (its decision time down to 0.01 LSB, its last fired flag at 1/4 LSB and 0.3 mV); the
       sequencer bench's conversions at 3.5 mV and 0.3 mV, every comparator at that input (commit 0d75300): 6
       / 4 / 6 stages at tt / ss_cold / ff_hot, the last flag at 0.3 mV at 7.61 / 7.79 / 6.87 ns. Not met at tt
       and ss_cold (signoff/pending, sequencer-small-inputs).

Checks of the project's own
---------------------------

- The SR latch against the losing side's plateau. Before a decision both StrongARM outputs rise together to a
  plateau, and the losing output's plateau pulls the latch's other side down (the sequencer bench showed qb
  at about 1.63 V at ff_hot). The comparator bench decides once 50 uV below theta0, where the plateau lasts
  longest, with q cleared, and prints the lowest qb and the highest q over the decision (schematic,
  `signoff sim signoff/dibulk.toml comparator`): at tt qb 1.762 V of 1.8 V, q at most 1.8 mV (plateau
  0.748 V); at ss_cold qb 1.688 V of 1.71 V, q at most 1.1 mV (0.771 V); at ff_hot qb 1.815 V of 1.89 V,
  q at most 3.0 mV (0.713 V). q ends at 0 at each corner: the latch does not start to flip.
- The trim bench's reading of a decision and its search. A decision is read from the comparator's own outputs
  (one above 70 % of avdd, the other below 30 %), since the SR latch shows q = 0 until outp wins; one not made
  1.5 ns after the edge is simulated again and read at 6.5 ns, and one still not made is an error
  (benches/lib/trimsearch.tcl, pair_level; tests/trimsearch.test: both orders, both outputs low, garbled
  input). A search step decides from the operating point at +-3 mV and waits its 6 cycles only when the two
  decisions differ; tests/trimsearch.test checks that this ends where settling every step ends, that a kick
  which carries a threshold across zero is followed, and that a bound of zero is not. Nominal samples of the
  trim bench at tt, ss_cold and ff_hot gave the same thresholds with and without the bound (the extracted bank
  before its last redraw,
  `signoff sim ... trim --samples 0`), and the trimkick bench records the kick it bounds (benches/trim.tcl).
