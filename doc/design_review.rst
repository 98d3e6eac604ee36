Design review of the dibulk lane
================================

The plan (the architecture) was examined before design by reviewers who had no part in it; they worked
concrete cases by hand and reported only faults they could show. A second review of the plan and the
specification added the case R2.1. Each row gives the failing case, its severity, the fix taken, and the test
or run that covers it. "Not yet built" names the later part that will cover it; such rows stand in
signoff/pending until it is built. The block benches named here that no locked row uses (benches/sequencer.sp,
dacstep.sp, comparator.sp, dvth.sp) are left out of `signoff run`; `make blocks` runs them at the three
corners with `signoff sim`, and their figures are read from its output, not judged by CI.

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
       bank's schematic until the bank is drawn; benches/dvth.sp with its table in doc/trim_dvth.md. The
       logic bench's case with theta 0.9 step below a code: not yet built (the calibration engine).
   * - DR2
     - valid taken as q or qb of the NOR SR latch is 1 in both hold states, so every stage starts at once
       and a code near mid-scale reads about 63.
     - high
     - valid is the OR of the StrongARM's own outputs (both low in reset); its rising edge sets a fired flag
       that loads the DAC driver, starts the next stage after a delay matched to the DAC step, then resets
       the comparator. The SR latches clear to q = 0 during track.
     - The convert rows at typical (met, schematic); the sequencer bench (benches/sequencer.sp, make blocks):
       fired flags in order 5..0, the last 6.18 ns after clk_g falls at tt and 5.04 ns at ff_hot; at ss_cold
       the chain does not finish in 7 ns (open, signoff/pending).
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
     - The convert rows at ss_cold; the comparator bench benches/comparator.sp (make blocks): 0.431 ns at
       tt, 0.675 ns at ss_cold, 0.350 ns at ff_hot for 3.5 mV, over the 0.4 ns budget at ss_cold (open,
       doc/failures.md).
   * - DR5
     - The calibration engine never saw pd: released while pd = 1 it counts a frozen register and ends at
       the extreme codes.
     - high
     - The engine takes pd, synchronised; the current step waits and restarts for 32 conversions after pd
       falls.
     - Not yet built: the logic bench's directed seeds (pd at reset, pd mid-step).
   * - DR6
     - Each decision can leave charge on the floating top plates, signed by the decision, and five earlier
       ones add at the last decision, so codes 31 and 32 shrink and go missing.
     - high
     - At most 1/20 LSB left on the top plates per decision after reset; the model carries a signed kick per
       comparator.
     - The convert rows (codes 31 and 32 are in the staircase). A bank bench measuring the residue of each
       decision and the model's kick: not yet built.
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
       convert and sine budgeted at 25 minutes; the trim bench takes one decision a search step after a
       12-cycle settle; planted faults aim at short benches.
     - tests/netcount.test (lane-budget); the CPU table and CI's duration in the README.
   * - DR9
     - Five offset-binary steps give 32 results for 31 port values; -16 becomes sign 1, magnitude 0.
     - medium
     - The result is clipped to -15..+15 and mapped to sign and magnitude explicitly.
     - The trim bench's search (benches/lib/trimsearch.tcl, tests/trimsearch.test: the clip of -16). The
       logic bench's seeds beyond the range: not yet built.
   * - R2.1
     - The wake-up bench loaded the string with one well at full scale, while six can share one tap: six
       1 pF wells through about 11 kohm need about 230 ns to come within half a step, past 200 ns, and the
       upper bits are off by up to 2 LSB meanwhile. The row passed on the lightest load.
     - high
     - The wakeup bench sets all six comparators to code +15 (one sign), times every well to half a step
       and judges codes against the settled code; the wells are 0.5 pF and the string's deepest tap has a
       lower resistance.
     - The wakeup row at every corner (benches/wakeup.sp, codecheck::wakeup with tests/wakeup.test).
