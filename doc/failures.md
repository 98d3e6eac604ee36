# Design failures

Each failure met while designing the lane: what failed, its cause, its fix. All from schematic simulations
with the kit's models at the corner named; "open" marks a failure whose fix is not yet in the design.

## Comparator (dibulk_comparator)

- **Decision flipped under the sign-off simulator settings.** With +3.5 mV at the input the first bench said
  outp under ngspice's default behaviour and outn under signoff's (hsa compatibility). Cause: the bench left the
  SR latch uncleared (clr low from the start), so q and qb sat metastable at about 0.86 V and loaded outp and
  outn unequally. Fix: the bench clears the latch before the decision; both polarities then decide in 0.47 ns
  at tt.
- **Trim range far short: 12.4 mV at tt, 24.5 mV at ss_cold, 3.8 mV at ff_hot against at least 30 mV (first
  cut; still short after the redesign below, so open).** The threshold moved only 0.046 mV per mV of well at tt, while the input device's own
  dVth/dVwell is 0.21 to 0.26 (doc/trim_dvth.md). Cause: the 4 um minimum-length tail pulls the pair's sources
  to avdd at once, the pair decides at a large overdrive, and the integration gain (about gm/ID times the
  latch's trigger voltage) is low, so the latch and other well-independent parts set the threshold. The same
  low gain gives mismatch offsets of +-30 to 40 mV at tt (budget: sigma 7 mV) and a 3.9 mV systematic offset
  at ff_hot. Attempts, each on a scratch bench of the comparator with ideal well sources (schematic; theta
  shift over the well window at tt / ss_cold / ff_hot, decision time at tt / ss_cold for 3.5 mV):
  1. First cut (pair pfet_01v8_lvt 2/0.35, latch PMOS pfet_01v8 1/0.15, NMOS 1/0.15): 11.8 / 23.9 / 4 mV;
     473 / 882 ps.
  2. Latch PMOS lvt 2/0.35, latch NMOS 2 um: 16.9 / 27.7 mV; 372 / 496 ps. The regular latch PMOS, its
     well on avdd and its source at xn, was the slow part.
  3. A current-limiting tail (2/0.5, 1/0.5, 3/0.3): up to 38 mV, but 570 to 1190 ps at tt: the pair's
     current sets the speed, so the tail stays 4/0.15.
  4. Pair length 0.5 to 1 um: 25 to 31 mV at tt, 17 to 25 mV at ff_hot; beyond 0.5 um slower (506 to 790 ps
     at tt) with more input capacitance.
  5. Chosen: pair 2/0.5 (two halves a side), latch PMOS lvt 6/0.35, latch NMOS lvt 2/0.15: 29.7 / 39.8 /
     22.3 mV; 431 / 675 ps; offset sigma about 6.9 mV at tt from 10 seeds (was about 30 mV); input
     capacitance 3.1 fF a side in reset, 14.9 fF while deciding (budget 10 fF). The trim bench at tt gives a
     range of 29.7 mV (30 needed). What remains is pair length against input capacitance, and tail current
     against ss_cold speed: open.
  In CI's trim runs (20 samples a corner) the range is 29.1 to 30.5 mV at tt, 39.7 to 41.4 at ss_cold and
  21.3 to 22.2 at ff_hot; the offset before trim has a mean of 2.3 to 2.4 mV and a sigma of 9.1 (tt), 8.3
  (ss_cold) and 12.8 mV (ff_hot), over the 7 mV budget, so one ff_hot sample (25.3 mV) lies beyond the range
  and keeps 3.2 mV after the search (limit 3 mV).
- **A current-limited tail met the trim range at every corner but made the lane too slow to convert (third
  attempt on the trim range; open).** The comparator was redesigned so that its pair decides at moderate
  overdrive: a limited tail MTA (lvt 1.5/0.5, gate on clk, about 50 uA at every corner within 20 %), a
  parallel switch MTB (3/0.15) that the tail turns on through MPU/MPD once it comes within an lvt threshold of
  avdd, a reset device MRT holding the tail at avss (pair off), latch PMOS lvt 4/0.35, and a 7-device SR latch
  set and reset by 1.5 um NMOS from outp and outn. Comparator bench (schematic, nominal devices) and the trim
  bench (5 mismatch samples a corner, schematic bank), tt / ss_cold / ff_hot: dtheta/dVwell 0.137 / 0.169 /
  0.116 (first cut 0.112 / 0.158 / 0.085); trim range, least of 5, 35.6 / 42.9 / 31.0 mV; residual at most
  1.1 mV; offset sigma (20 seeds, scratch bench) 8.5 / 9.7 / 7.9 mV. But the decision took 0.86 / 1.17 /
  0.80 ns at 3.5 mV, the worst path of a conversion (one decision at 1/4 LSB, one at 3/4, four at 7/4) 4.78 /
  6.45 / 4.43 ns against about 4.3 ns at ss_cold with 20 % track, 318 to 541 fJ a decision (budget 150),
  11 to 16 fF of input capacitance (budget 10), the tail still 19 to 24 mV above avdd at the clock edge, and
  a trim sample cost 170 to 330 s of CPU. At tt the first cut's chain already takes 6.6 ns (sequencer bench),
  about 0.65 ns a stage besides the comparator, so with this comparator the lane would not convert even at
  tt. Cause: the integration phase dominates the decision time (0.72 ns at ss_cold even at 7/4 LSB): the
  limited current charges xn, xp and the outputs to the latch NMOS's threshold, and the limit binds at
  ss_cold, where the pair's overdrive is already moderate with a switch tail (|Vth| about 0.59 V), as much
  as at ff_hot, where it is needed (|Vth| about 0.14 V). Variants tried on the way, each on the comparator
  bench: a limited tail alone (1.4 to 1.5 ns at tt and ff_hot; a res_high_po tail 1.1 to 1.5 ns at ss_cold,
  least current where the tail must rise most); a boost from NOR(outp, outn) or NOR(xn, xp) (0.6 to 1.0 ns
  at tt and 137 fJ in reset alone, the boost arriving after the output plateau); a boost behind an RC delay
  from clk (1.1 to 1.3 ns at ss_cold, slope at most 0.107 at ff_hot); pair L = 1 um (no decision within
  1.5 ns at ss_cold); latch PMOS 8 to 12 um (slope +0.003 to 0.007, 70 to 180 ps slower); the tail reset to
  one lvt threshold instead of avss (20 ps saved); MPD 0.42/1 to 2 um (tail 21 to 47 mV above avdd; 4 um
  cuts it to 19 to 24 mV and costs 0.15 ns at ss_cold); SR latch set/reset 0.84 um (q settles more than
  0.6 ns after the decision), 2 um (loads outp and outn unequally and flipped a -0.5 mV decision at
  ff_hot). Fix not found: the lane keeps the first cut's switch tail, so the trim range stays short at
  ff_hot (and by under 1 mV in some samples at tt). The next attempt is a tail that limits the pair's
  overdrive rather than its current (a replica of the pair, biased from dibulk_bias, setting the tail's
  gate so that the pair decides at about 0.3 V of overdrive at every corner and with full current at
  ss_cold). The redesign is kept in the project's history as a record, with the bank drawn for it.
- **Fourth attempt at the trim range: a tail that bounds the pair's overdrive** (comparator bench on the bank's
  schematic, nominal devices, tt / ss_cold / ff_hot; not landed). First the body effect was measured on one
  lvt 2/0.5 device with its gate at 0.6 V and its well 0.28 V down: gmb/gm is 0.148 at a source of 1.5 V and
  0.129 at 1.8 V at tt, 0.143 at 1.3 V and 0.102 at 1.89 V at ff_hot, and the comparator's slope comes out
  about 0.015 below that static figure, so dtheta/dVwell >= 0.13 needs the sources at or below about 1.5 V at
  tt and 1.3 V at ff_hot (the first cut: 0.112 / 0.157 / 0.084, decisions at 1/4 LSB in 0.443 / 0.663 /
  0.373 ns). A series lvt limiter between avdd and the tail, its gate two lvt diode drops below avdd, gave
  0.132 / 0.164 / 0.123 at 0.65 / 0.83 / 0.82 ns: the series device costs 90 to 170 ps at ss_cold even at full
  drive. A tail whose gate is driven in evaluation to that bias (vbt, 0.28 / 0.67 / 1.03 V from dibulk_bias,
  the latch PMOS at 3 um) gave 0.132 / 0.158 / 0.126, a trim range of 33.6 to 34.4 / 39.4 to 40.1 / 33.1
  to 33.6 mV over 5 mismatch samples, and the residue down to 0.003 to 0.009 LSB, but decisions at 1/4 LSB
  in 0.768 / 0.766 / 1.091 ns, a worst path of 4.2 / 4.2 / 6.1 ns for the comparator alone, 6.8 uA of bias at
  ff_hot (cap 5 uA), 928 MOSFETs in the lane (900), and a bias line that rises by 62 to 174 mV in operation:
  each tail gate returns 8 to 10 fC to vbt at every clock edge, about 5 uA for six decisions a period, which
  only the bias resistor removes. Cause: in this topology the integration nodes must rise to about 1.2 V before
  the outputs move, so bounding the sources starves the pair; anything that shapes the tail costs ss_cold 60 to
  170 ps, while the first cut already misses 0.60 ns there (its latch takes 256 ps from 0.5 V to vdd/2, loaded
  by the 6 um cross-coupled PMOS gates). Next: a series limiter that returns no charge to its bias, fed by a
  bias that reaches about 0 V at ss_cold; a faster latch with a lower trigger; the pair at L = 1 um; room in
  the lane's device budget.
- **The first cut's tail rises 38 to 47 mV above avdd at the clock's edge when the comparator is clocked by a
  driver like the sequencer's** (comparator bench, schematic, tt / ss_cold / ff_hot: 47 / 39 / 45 mV; the
  first measurement, 17 to 32 mV, was taken with a single slower driver for all six). It adds to the forward
  bias of a well at full-scale code (ramp bench); open.
- **Tail 17 to 32 mV above avdd on the supply ramp.** Cause: the clock's edge couples through the tail
  device's overlap capacitance. Open; it costs margin on the forward-bias row (0.29 V of 0.3 V).

## Trim DAC (dibulk_trim_string, dibulk_trim_select) and its benches

- **Each decision pulls a well at full-scale code about 9 mV lower in the periodic steady state** (trim bench's
  circuit at tt, code +15, inputs at vcm: wl0 at 1.534 V from the operating point, 1.5248 V after about ten
  cycles, within 0.45 mV of it after six). It moves theta by 0.67 mV, 0.34 of a step (trimkick bench at tt,
  schematic), so the trim bench keeps its 12-cycle settle before each search step; it also adds to the forward
  bias of a well (ramp bench).
- **Wake-up settling of the wells over the 100 ns budget** (136 ns at tt, 150 ns at ss_cold with all six
  wells on tap 15). Cause: the tap's Thevenin resistance (about 9 kohm) times six 0.5 pF wells, plus five
  series pass devices. Fix not yet taken (string current near its 30 uA limit, smaller wells, wider pass
  devices); the locked limit (200 ns) is met at tt.
- **Each decision kicks a well by about 10 mV** through the input pair's junctions, more than half a step.
  Cause: the tail swings about 1 V against the source-well junction of the pair. The wakeup bench first took
  this kick for slow settling (398 ns at tt); the measurement now judges the wells at the sampling instants,
  as the comparators see them (153 ns at tt).
- **The trim bench read q after the next clear.** Cause: it read the latch after clr had risen again. Fix:
  read 6.5 ns after the falling edge; the window check raises an error instead of returning a value.
- **The bisection window of +-60 mV was too small** for a mismatched offset plus the range; now +-100 mV.
- **The trim bench reported a false 9.6 mV offset and a range of +-20.6 mV at tt** for the redesigned
  comparator. Cause: a 0.1 ns largest step is too coarse for a latch that regenerates in about 100 ps; a
  +4 mV input read q = 0 at 0.1 ns and q = 1 at 10 ps. Fix: 20 ps, which gives the scratch bench's figures
  (range 29.7 mV); the cost rose to about 110 s of CPU a sample (budget 60 s) after the reset and read
  windows were shortened to 1 ns and 2 ns.
- **The trim bench cost about 110 s of CPU a sample at tt with its 20 ps largest step** (budget 45 s a sample).
  Cause: the step bound, not the latch, set most time points: the settle cycles and reset phases were stepped
  at 20 ps too. Fix: a 40 ps largest step. Nominal samples of the trim bench (schematic bank) at 20 and 40 ps gave
  the same thresholds within one bisection step (49 uV) at tt, ss_cold and ff_hot (theta at 0 equal; at +-15
  at most 0.049 mV apart), and the sample took 64 s instead of 109 s of CPU at tt (four runs side by side); 60
  and 80 ps moved thresholds by up to 0.1 mV. Still over budget: the search keeps its 12-cycle settles.

- **On the extracted bank a trim sample cost 116 s of CPU at tt** (nominal sample, 40 ps step, 12-cycle
  settles, one cycle before each bisection decision). Cause: the extraction simulates 246 devices in the bank
  against 138 on the schematic (90 of them shorted dummies), and each of 51 decisions was a transient of 13 ns
  or, for the five search steps, 123 ns. Fix, in three parts, each compared with the figures before it on
  nominal samples at tt, ss_cold and ff_hot (extracted): (1) the kick of periodic decisions measured again on
  the extracted bank (trimkick bench: 0.68 / 0.34 / 0.86 of a step at tt / ss_cold / ff_hot), with theta after
  6 cycles within 0.06 of a step of theta after 12, so a search step waits 6 cycles; (2) a bisection decision
  follows its code's operating point (0 cycles): one cycle before it left a partial kick that was no nearer the
  settled threshold (tt, code 0: -0.51 mV from the operating point, -0.87 after one cycle, -0.31 settled);
  (3) a search step first decides from the operating point at +-3 mV, more than twice the largest kick measured
  (1.36 mV), and waits its settle only when the two decisions differ. Thresholds, range and residual equal to
  the bisection's resolution across (3); 22 s of CPU a sample at each corner. On the redrawn bank the kick grew
  to 0.80 / 0.41 / 0.95 of a step (largest 1.58 mV, trimkick bench), still about half the 3 mV bound. The
  figures above were timed while other runs shared the machine; alone, a nominal sample at tt took 36 s of CPU
  (with KLU), and the same run took from 24 to 36 s at different hours on this machine.
- **The first trim sample at ss_cold on the extracted bank stopped with an undecided level** (q at 1.188 V of
  1.71 V, 2 ns after the edge, a bisection decision one cycle after the operating point). Cause: an input within
  tens of uV of the threshold regenerates for longer than 2 ns at ss_cold. Fix: the late read below.
- **Reading q 1.5 ns after the edge moved theta at code 0 by 2.3 mV at ss_cold** (trim bench, extracted bank,
  33 of 51 decisions read again). Cause: the SR latch shows its cleared state, q = 0, until outp wins, so a
  decision not yet made read as a 0; at 2 ns the same could happen to an input within tens of uV of the
  threshold. Fix: the bench reads outp and outn, one high and the other low; a decision not made at 1.5 ns is
  simulated again and read at 6.5 ns, and one still not made is an error. The thresholds came back to the 2 ns
  figures at all three corners, with no decision read again.

## Comparator bank layout (layout/dibulk_comparator_bank.tcl)

From the bank's own configuration (`signoff run signoff/dibulk_bank.toml`: Magic and KLayout DRC, netgen LVS,
capacitance-only extraction, the bank bench) and scratch decks on its extraction.

- **The first extracted bank had a systematic offset of +37 mV at tt.** Cause: the clock track ran beside outp
  only (1.42 fF to outp against 0.56 fF to outn), so the clock's edge kicked one output. Fix: the
  cross-coupling runs between two clock tracks.
- **The end comparators differed from the inner ones by 0.5 to 0.9 mV.** Cause: each xn coupled to its
  neighbour's xn and wl, and the end comparators have a neighbour on one side only. Fix: avss fences between
  comparators and at both ends of the bank.
- **LVS found the tail shorted to avdd.** Cause: a tap via in the P row landed on a tail drop; DRC was silent
  because shapes of the same layer merged. Fix: the tap vias sit on the sources' own li.
- **The bank bench read 12.775 mV for every comparator.** Cause: ngspice read `@vck$k[pulse]` as an index of k,
  so the clock never fell and the bisection ran to the end of its window. Fix: the index is spelled through a
  variable.
- **Old vias survived a rebuild.** Cause: Magic loaded the previous .mag and the script drew over it. Fix: the
  script deletes build/layout/*.mag first.
- **The script stopped at its first label.** Cause: a Tcl proc named `port` hid Magic's command. Fix: renamed.
- **Metal-1 spacing errors at each tail** (12 in KLayout, 84 in Magic) after the switch tail was drawn in two
  halves. Cause: the clock's via pad sat 0.3 um under MT's gate bar, leaving a 0.025 um step. Fix: the via
  stack sits on the bar, its pad flush with the bar's edge.
- **The offset row failed (1.2 to 2.4 mV) when xn/xp's resets climbed in metal 1 beside the M3/M4 drain
  drops.** Cause: the two drops differ in length, so outn-xn and outp-xp coupling came out unequal (0.51
  against 0.56 fF). Fix: the resets climb on metal 3 to the source foot; the tail/xn/xp tracks keep 0.2 um
  width and 0.45 um pitch.
- **The extracted comparator decides about 30 to 40 % slower than its schematic (open).** At about 3.9 mV of
  input, clkc falling to outp rising took 0.62 ns at tt and 0.99 ns at ss_cold on the first drawing against
  0.44 and 0.66 ns on the schematic (scratch deck from the residue bench on the extraction); the extraction
  adds about 81 fF of wiring per comparator. Shorter minimum-width output routes, clock tracks cut to the
  reset gates, li-only contact stripes and the xn/xp resets on metal 3 took outp/outn from 8.3 to 6.5 fF and
  the time to 0.576 and 0.915 ns. With every extracted capacitance on outp/outn removed, tt would still be
  0.472 ns: what remains is the drops from the P and N rows, the SR latch's input climb and the device cells'
  own coupling, which a compact latch (P and N rows close together, cross-coupled in li, the SR latch beside
  the outputs) would cut. Until the third drawing (below) the lane's benches and the trim rows simulated the
  bank's schematic; an extracted trim sample also cost about 400 s of CPU against about 120 s.
- **The top-plate residue of a decision rose from 0.015 to 0.053 LSB at ss_cold on the first extraction**
  (residue bench, 30 % track; limit 0.05), and the decision at +3/4 LSB was not made within 1 ns there. Fix of
  the bench: 1.5 ns to decide, and a residue read only from a decision that was made; the layout's residue is
  measured again when the lane simulates the extraction (open).
- **The redrawn latch (two inverter columns, short minimum-width cross-coupling straps) still decides 22 % and
  25 % slower than its schematic** (bank bench, worst of six comparators and both polarities at +-3.5 mV:
  0.529 ns at tt and 0.814 ns at ss_cold extracted against 0.433 and 0.649 ns on the schematic; it was 0.566
  and 0.871 ns; `signoff run signoff/dibulk_bank.toml`; at each threshold +- 3.5 mV, as the bench now
  measures, 0.522 and 0.805 ns extracted against 0.434 and 0.649 ns, 20 % and 24 % slower). outp/outn fell from 6.5 to 4.4 fF, the wiring from
  458 to 415 fF and the area from 3333 to 3023 um2. Cause of the rest: on one comparator, removing every
  extracted capacitance on outp/outn would save 0.107 ns, on xn/xp 0.05 ns, on the tail 0.02 ns, so the
  outputs alone cannot close it; the SR latch's input columns sit 3.5 um off the axis. Next: each NOR of the
  SR latch mirrored under the drains, narrower xn/xp/tail tracks, the latch NMOS in two fingers. Also, the
  extraction simulates the dummies: 246 devices against 138 on the schematic. The lane kept the bank's
  schematic until the third drawing (below).
- **xn, xp and tail shorted while redrawing.** Cause: the latch PMOS's outer source drops at +-1.59 um
  overlapped the pair's drain drops at +-1.75 um. Fix: one drop a device from its inner source, the outer
  source joined to it in metal 1 across the top of the device; this also cleared the metal 1 and metal 2
  spacing errors that jogged drops had made (Magic and the kit's KLayout deck).
- **The latch PMOS drains were open from outn/outp.** Cause: the drain drop stopped 0.01 um short of the
  contact's metal 1 pad. Fix: the drop ends at the pad's centre (LVS).
- **The planted layout fault voided two of three runs of the bank bench in CI instead of moving its row.**
  Cause: the decision times were taken at an absolute +-3.5 mV, and with the fault's offset of about 5.8 mV one
  of those decisions went the other way, so its measure found no edge and the run printed nothing more. Fix:
  each comparator's decision times are taken at its own threshold +- 3.5 mV, right after its bisection; the
  fault then read 5.775 / 2.625 / 9.825 mV at tt / ss_cold / ff_hot and the row caught it
  (`signoff run signoff/dibulk_bank.toml`).
- **The bank bench printed empty decision times.** Cause: a vector is lost once a new transient plot starts,
  and `if $pol eq p` does not compare strings in ngspice. Fix: a string variable for vdd/2 and a numeric sign.

- **The third drawing still decided 11.5 % (tt) and 12.8 % (ss_cold) slower than the schematic (open).** Where
  the 20 to 24 % came from (scratch decks on comparator xc2 of the extraction): not the devices, whose junction
  areas match the schematic's (only M3/M4 share one drain between their fingers); with every wiring
  capacitance of one comparator removed it decides in 0.41 / 0.60 ns at tt / ss_cold, faster than the
  schematic. Per node: outp/outn 4.46 fF each (1.66 to avss, 0.95 between them, 0.48 to the clock; removing it
  saves 0.067 / 0.10 ns), xn/xp 6.8 fF each (0.04 / 0.08 ns), tail 9.55 fF (0.015 / 0.027 ns); a fF to the
  clock cost about four times a fF to ground. Fix: the clock climbs outside the latch to each half of the tail
  switch (no bar across M3/M4; 0.11 fF to outp/outn instead of 0.48), the P and N rows 1 um closer with the gate
  straps inside the drains (cross-coupling straps 1.4 um instead of 2.45), M5/M6 flipped with the resets
  beside them reaching xn/xp straight up in metal 1, the SR latch's input columns innermost under the output
  drops, minimum-width drops and tracks, the P row's avdd rail on metal 4. outp 3.2 fF, xn 5.5 fF, tail
  7.8 fF, wiring 409.6 fF, area 3018.6 um2; decisions 0.4835 / 0.7312 ns at tt / ss_cold against 0.4335 /
  0.6485 ns on the schematic (bank bench, worst of six at each threshold +-3.5 mV, `signoff run
  signoff/dibulk_bank.toml`). What remains is mostly the outputs' and xn/xp's capacitance to ground, about
  1.5 fF a node.
- **Redrawing the latch for speed moved the systematic offset to -1.8 mV at tt, then to +1.8 mV at ff_hot**
  (scratch decks on the extraction). Cause: the offset is a balance of mirror asymmetries, each worth 1 to
  2 mV: outp's strap nearer the N row than outn's (0.08 fF more to avss), the clock's li bars at the straps'
  level (0.011 fF more clock on outp, 1.1 mV at ff_hot), q's column next to outp's input column (0.037 against
  0.004 fF). Fix: the straps ordered outn above outp, the resets' gates contacted under them so that the clock
  bars lie inside the N row, q's column one column out: 0.175 / 0.475 / 0.375 mV at tt / ss_cold / ff_hot.
- **A via3 drawn at its cut size left the clock open in LVS** while Magic's own extraction connected it.
  Cause: Magic's via3 type is drawn 0.32 um square, and no cut reached the GDS; metal 3 pads were also under
  0.24 um2. Fix: 0.32 um via3, 0.5 um metal 3 pads.
- **DRC errors while redrawing:** poly.2 (P and N gate pads once the gap closed; the N row lowered), licon.2
  (the SR latch's input gate contacts; 0.17 um apart, joined in poly), licon.14 / psdm.5a (MR2's gate contact
  near the substrate tap; the tap lowered), met3.2 (an SR output drop on metal 3 against the clock bar; moved to
  metal 1 under the avss rail).
- **The planted layout fault no longer applied to the redrawn script.** Fix: the same slip drawn again, a
  metal 2 clock stub over outp's drain on one side of the axis only; it moves the offset to 2.375 / 0.975 /
  3.975 mV at tt / ss_cold / ff_hot and the row catches it at tt and ff_hot.

## Sampler and DAC (dibulk_sampler, dibulk_cdac)

- **The 16-unit DAC step took 0.67 ns at ss_cold** (budget 0.3 ns). Cause: the first transmission gate
  (4 um NMOS, 8 um PMOS) near 0.9 V left the lvt PMOS (L 0.35 um) about 0.2 V of overdrive, a slow 2 kohm
  tail. Fix: PMOS 24 um, NMOS 6 um with a 2/4 um local inverter: 0.255 ns.
- **SFDR 40.6 dBc at ss_cold (third harmonic).** Cause: the first top-plate switch, a regular 2 um NMOS with
  1.1 V of gate drive, let the top plate swing +-35 mV off vcm while the plates tracked; that drop is odd in
  the current. Fix: an 8 um lvt switch: 90 dBc.
- **An NMOS saw 2.2 V gate-source at ff_hot.** Cause: at track start the bootstrap capacitor's floating bottom
  plate fell to -0.31 V while the capacitor charged the gate node. Fix: a separate slow-release inverter with a
  2 um-long current limiter for the bottom-plate pull-down, that pull-down 6 um, the capacitor's input switch
  4 um; the bottom plate now stays above -0.04 V.

- **Checks not yet made on the sampler (open).** Device stress was checked only in a scratch run at ff_hot
  over the first 80 ns: edge-coupled overshoots of up to 0.08 V beyond avdd, each under 30 ps, remain on the
  bootstrap's inverter output, the PMOS gate node and the capacitor's bottom plate. The common-mode charge that
  the 8 um top-plate switch injects was not measured (the DAC-step bench suggests about -10 mV).

- **The CDAC's size notes disagreed with its devices** (found while redrawing the leaf): the reference
  transmission gates were described as 4 um and 8 um, about 250 ohm, while the devices are 6 and 24 um. Cause:
  the notes were left from the first 8/4 um gate, which took the 16-unit step 0.67 ns at ss_cold (above).
  Fix: the redrawn sheet gives the 24/6 um gate and its 0.255 ns settling; every netlist stayed the same.

## Sequencer (dibulk_sequencer)

- **The sequencer bench's run was voided at ss_cold.** Cause: its measures looked for the fired flags of all
  six stages; at ss_cold stage 0 never started, a measure found nothing and the run stopped with an error.
  Fix: every time measure runs only where its edge exists, and the bench prints the fewest stages fired.

- **valid fired before a decision.** Cause: for small inputs both StrongARM outputs rise together to a
  0.76 to 0.8 V plateau before one wins. Fix: valid is sensed by skewed inverters (threshold about 1.0 V).
- **The chain was far too slow** (1.0 ns to start stage 5, 0.9 ns from fired to the next start). Cause: the
  L = 1 um delay inverter and the keepers loaded the fired node. Fix: keepers L 0.3 to 0.5 um, delay L 0.35
  to 0.45 um, a stronger path: 0.87 ns a stage at tt.
- **up/dn stayed high 0.65 ns into track, overlapping phi_in.** Cause: a seven-gate release path. Fix: a
  clk_g leg in the driver enable releases them within three gates.
- **cm glitched to 0.6 V at track start with up/dn still high.** Cause: fired was cleared straight from clk_g,
  ahead of cm's own leg. Fix: fired is cleared by clk_g OR phi_in.
- **Interlocked NOR drivers gave 200 to 300 ps edges.** Cause: series PMOS into 20 fF. Fix: an enable,
  then NAND and inverter.
- **cm overlapped phi_in rising.** Cause: a 0.42 um NMOS in the all-cm gate. Fix: 1.5 um, bigger cm gates and
  a later phi_in rise.
- **At ss_cold the chain needs about 1.22 ns a stage; stage 0 never starts and bits 1 and 0 are lost (open).**
  Cause: the comparator takes 0.5 to 0.7 ns to decide at 0.1 V there, sensing and latch add 0.2 ns, and the
  DAC delay 0.4 ns. To be closed with the corners.
- **Entering cal is not break-before-make (open).** cm is forced high at once while phi_in falls about 0.3 ns
  later (or while up/dn are still high, if cal rises during a conversion). Cause: cal acts on cm directly.
  It happens once a calibration; to be closed with the calibration engine.
- **A wake-up released while clk is low started a conversion with no track phase.** Cause: en gated the
  start of stage 5 but not the phases. Fix: two wake-up latches in the phase generator, so the first
  conversion follows a full track phase that began with the sequencer enabled (sequencer bench: no wake-up
  fault at the three corners; the wakeup bench releases pd once in each phase).
- **Codes near +-FS/4 and +-FS/8 went missing at tt: 7 codes missing, errors of 2 LSB (convert bench's
  staircase, scratch run with the redesigned comparator).** Cause: up/dn reached 50 % only 34 ps before the
  next comparator started, so the 16-unit step was still settling while that comparator integrated; with the
  redesigned comparator, faster at tt, the first comparison after a step saw a short step. Fix: the five
  delay inverters between a fired flag and the next start at L = 0.5 um (was 0.35 um): the same staircase
  then gave no missing code and no error.

- **The sequencer was one flat sheet of 325 devices joined by labels.** Fix: a SPICE level
  (spice/dibulk_sequencer.spice) over five xschem leaves with symbols: the stage (placed six times), the phase
  generator, the DAC driver with its replica, the output flip-flop, and a high-Vt header.
- **dn rose to 0.5 to 1.1 V before q settled.** Cause: the driver's edge came one gate after the fired flag,
  while the bank's SR latch raises q 0.25 to 0.4 ns later through three series 1 um PMOS. Fix: up from qb, dn
  from qi = NOT qb (the register's first stage), and the comparator's reset waits for the latch (a 0.42/0.8
  pull-down in the start gate).
- **A fired flag crept up and falsely fired stage 0 at ff_hot.** Cause: the 0.8 V plateau that both
  comparator outputs share before a decision partly opens the set PMOS. Fix: a keeper NMOS gated by the start
  gate.
- **A release of pd in track started a partial track and a conversion.** Cause: the bias makes clk_g from clk
  AND en, so en is high while clk_g is still low for two gates. Fix: the wake-up latch's set legs are
  0.42/0.5 so that this pulse cannot flip it.
- **The driver's edge glitched at the start of a conversion** (a NOR of cm and cmallb; dn4 reached 1.07 V).
  Fix: the driver's edge is NAND(fired, cmall).
- **Comparator clocks fell at wake-up and in track.** Cause: the gated rail powering up, and late replicas
  maturing after clk_g rose. Fix: the comparator clock is a NAND of a conversion enable and the start gate.
- **In calibration, up/dn rose from charge stored on the DAC drivers' rail.** Fix: the header leaf clamps its
  rail to avss when off.
- **The gated rail drooped 0.28 V with a 40 um header.** Fix: a 160 um high-Vt header.
- **Power-down leakage of the sequencer.** Cause: a regular PMOS leaks 44 nA/um at ff and 85 C, a high-Vt
  one 0.064 nA/um. Fix: the sequencer behind high-Vt headers, and high-Vt PMOS on every always-on device that
  is off in power-down: the sequencer's share at ff_hot fell from 3.18 uA to 0.083 uA (scratch run of the
  sequencer bench's circuit held in power-down), the lane's from 4.57 to 2.21 uA (sleep bench, schematic, an
  earlier state of the phase generator) and to 1.40 uA in CI with the final one (limit 2 uA); the rest is the
  bank (its tail switches leak through the pairs into the reset switches) and the bias.
- **At 30 % track the sixth decision no longer fitted at tt** (convert bench, schematic, first cut's
  comparator: 32 codes missing, 1 LSB, bit 0 never decided): the replica start waits for the step, which
  costs time at tt. Fix: the track share goes to 20 % (benches/clock.inc), which leaves 8.0 ns to convert;
  the sample bench holds 87.6 dBc at ss_cold and 69.0 dBc at ff_hot there.
- **At ss_cold the chain still does not reach the last bits** (56 codes missing, 7 LSB at 30 % track). Cause:
  besides the comparator (0.66 ns at 1/4 LSB on its schematic), the sequencer's part from the fired flag to
  the next comparator's clock is 0.97 ns there against 0.45 ns budgeted, part of it the wait for the bank's
  SR latch (q rises through three series 1 um PMOS). Open.
- **dn rose past vdd/2 at ss_cold on an outp-won decision, 0.10 ns before qi rose** (scratch run of the
  sequencer bench's circuit). Cause: qi, the register's NOT qb through two series 1.2 um PMOS, came 0.32 ns
  after qb, and the driver's edge did not wait for it. Fix: a flag fp ("outp won") in the stage, set beside
  the fired flag by the same sensing, from which the DAC driver takes dn, so the step no longer waits for
  the SR latch.
- **track_faults = 1 at tt and ss_cold in the sequencer bench.** Cause: clr fell 30 to 40 ps after clkc5;
  both come one gate after the conversion enable, and clr carries about 30 fF. Fix: the phase generator's clr
  pull-down 2 to 8 um.
- **A 3 um replica detector started the next comparator earlier at ff_hot** (dacstep margin -0.031 ns).
  Cause: a sharper detector trips sooner. Fix: kept at 2 um.
- **The chain still reached only 4 of 6 stages at ss_cold after a third pass** (sequencer bench, schematic,
  input 0.1 V: 1.78 ns a stage, was 1.86; tt 1.14 ns a stage, the last fired flag at 7.25 ns). Cause: one
  stage at ss_cold is the comparator 0.60 ns, sensing 0.28 ns, the 16-unit step settling 0.45 ns after the
  fired flag and the replica detector and start gate 0.45 ns, and the first comparator starts 1.17 ns after
  clk_g falls: even a sequencer with no delay of its own would end near 7.0 ns.
- **up waited on the SR latch** (sequencer bench at ss_cold: up rose 0.21 ns after the driver's edge, against
  0.106 ns in the DAC-step bench). Cause: once dn came from fp, up still came from qb, which falls through the
  latch's 0.42 um NMOS into about 15 fF; the DAC-step bench held qb low, so its settling figure was optimistic
  for up decisions. Fix: up from fpb = NOT fp (an inverter on avdd, so fpb is high in power-down and up held
  low), and the DAC-step bench drives fp with the fired flag as the stage does.
- **A 1.5 um fp set device left up 0.24 ns late.** Cause: fp's load grew with the fpb inverter. Fix: 2.2 um.
- **cm overlapped dn at ss_cold** (break-before-make overlap 0 to 1). Cause: the cm-all gate's clk_g PMOS
  moved to its output side slowed cm's fall when a stage fires. Fix: the swap undone.
- **The ff_hot start margin of the 16-unit step fell to -0.042 ns with the corrected DAC-step bench.** Fix: the
  replica's capacitor 1.4 to 1.7 um square (-0.023 ns; the convert bench tolerated -0.029 ns with 0 missing
  codes). A wider detector NMOS made the replica slower (its gate is most of the replica's load); a wider
  replica PMOS tracked better but broke the ff_hot margin.
- **Every stage waited for the 16-unit step's settling.** Cause: one replica load for all groups, while the 8,
  4, 2 and 1-unit steps settle sooner (ss_cold: 0.47, 0.40, 0.34, 0.27 and 0.23 ns after the fired flag).
  Fix: the replica's capacitor is tied in for the 16-unit group only (its lower plate is a port of the driver,
  on avss there and on the replica node elsewhere, chosen by wiring at the SPICE level because xschem puts no
  symbol parameter on a leaf's .subckt line). Sequencer bench (schematic, with the first comparator's start
  as before, see the sine bench below): the last fired flag at 6.82 ns at tt (was 7.25) and 5.54 ns at ff_hot
  (was 5.76); at ss_cold still 4 of 6 stages in some conversions (1.63 ns a stage).
- **The sine bench's SNDR fell from 37.1 to 33.9 dB at tt (SFDR 43.3 dB) while the staircase still gave 0
  missing codes** (schematic, with the first comparator started from cmallb and cv raised from clk_g). Cause,
  from the top plates, cm5 and clkc5 of a scratch run of the sine bench's first 24 conversions: comparator 5's
  clock fell 25 ps before cm5 crossed vdd/2, so the first decision integrated the top plates before they had
  moved; two samples near zero (-41 mV and +31 mV) took the MSB of the wrong sign and read 32 and 31, 2.2 LSB
  off. The staircase cannot show it: there the plates' value before the move has the sign of the value after
  it, near-Nyquist inputs alternate. Fix: stage 5 starts from cvb again and its clock waits for cv, a gate
  later, as before.
- **The chain cannot reach all six stages at ss_cold with the sequencer alone (fourth pass).** Cause: six
  decisions at 0.61 ns (3.66 ns), the steps' settling (about 1.7 ns), a first start no earlier than cm rises
  (about 1.0 ns) and sensing (0.23 ns a stage) add up to about 7.2 ns with no time left for the replica
  detectors and start gates. Next: a faster comparator at ss_cold or wider CDAC switches for the 16-unit group.
- **Open: one break-before-make overlap at ff_hot** (up0/dn0 when a stage fires right at clk_g's rise), and a
  comparator still running at the end of a conversion resets 0.35 to 0.5 ns after clk_g rises (sequencer
  bench).

- **In calibration the chain still waited for the replica** (sequencer bench, a calibration conversion with
  every comparator at 1 mV): six stages with the last flag at 7.92 ns at tt, too late for the register (code 62
  for 63), and three of six at ss_cold. Cause: with cal = 1 the DAC is frozen, but the next comparator still
  started from the replica, 0.57 ns after the 16-unit group and 0.44 ns after the others at tt. The model showed
  the same: three directed cases of the logic bench ended one code low on comparator 0. Fix: with cal = 1 a
  strong two-PMOS path in each driver (MRC1, MRC2) charges the replica node at once, so the next clock follows
  the fired flag by 0.22 ns at tt (the model bench's chain deck); the calibration conversion at 1 mV then fires
  six stages by 6.52 ns at tt, and the logic bench passes every case. Still four of six at ss_cold, where six
  decisions at 1 mV take about 0.96 ns each; replaced by the calibration start below.
- **phi_in and all six cm are on together for about 0.2 ns when cal falls during track** (sequencer bench, at
  every corner). Cause: both are switched from calb and nothing orders them. Fix, not built yet: phi_in waits
  for cm to fall. Open.
- **Fifth pass at the chain: still four of six stages at ss_cold** (sequencer bench on the extracted bank,
  0.1 V; not landed). Four changes were measured together: in calibration the next comparator starts from the
  fired flag (two series 1/0.15 NMOS on startb, gated by frz and fired, frz on top because fired on top shared
  charge with the inner node every conversion), the cm pull-down 3.5 to 6 um (cm now falls 15 to 30 ps
  before dn rises), the replica's MIM 1.7 to 2.0 um square, and the per-stage figures in the bench. Results at
  ss_cold / tt / ff_hot: the calibration conversion at 1 mV fires 5 / 6 / 6 stages, the last at 7.98 / 6.50 /
  5.69 ns (the next clock 0.23 / 0.18 / 0.14 ns after the flag, against 0.97 ns at ss_cold before); no
  break-before-make overlap at any corner; the dacstep start margin at ff_hot +0.001 ns (was -0.025); but at
  0.1 V still 4 stages at ss_cold (first start 1.18, decision 0.63, sensing 0.32, next clock 1.10 / 0.68 ns),
  the last flag at tt 7.207 ns against 7.199 for 90 % of the window (7.068 before, the larger MIM and the cm
  pull-down's load on the fired flag), and 0.997 mW at tt (0.971 before). Faster phases (first start 0.93 ns
  at ss_cold, 0.71 at tt) took the lane to 1.040 mW and were dropped. Replicas copying the group's own gate
  into the MIM (an lvt PMOS 3/0.35 and NMOS 0.75/0.15 from vrefp, the driver copied on vg) started 2.1 to 3.2
  times later at ss_cold than at ff_hot while the step itself slows 1.58 times: the lvt NMOS detector trips
  near its threshold on a slow ramp, whatever drives it. The 8-unit step alone settles 0.41 ns after the flag
  at ss_cold, so the 0.40 ns budget for the smaller groups is shorter than that step's own settling. Sensing:
  0.31 ns is 82 ps for outp to reach the skewed inverter's 1.0 V trip, 85 ps in that inverter and 142 ps on
  the fired flag (about 35 fF); a 5/1.2 inverter with a 6 um set device gave 0.27 ns but slowed the decision
  by 27 ps. Next: a replica detector whose trip point is a fixed fraction of its swing referred to vrefp, a
  lighter fired node, and a faster comparator at ss_cold; the calibration start from the fired flag is ready
  to be taken as it is, with its power counted.
- **Sixth pass: the typical process on 1.71 V lost bit 0, so the chain was redesigned at its replicas and its
  first start** (the fault: Lane, below). Timed stage by stage on a scratch lane deck (eight conversions at
  codes 0, 63, 1, 32, 31, 43, 21, 47, extracted bank) at tt, 1.71 V, -40 C: first start 0.89 ns, decisions 0.36
  to 0.65 ns, sensing 0.23 ns, fired flag to the next clock 0.65 ns after the 16-unit step and 0.48 ns after the
  others, the last flag up to 8.27 ns. A DAC-step deck of each group showed every step settled 0.13 to 0.26 ns
  before its next clock at that corner but only 0.07 ns before it at ff, 1.71 V, 85 C. Causes: the replica's lvt
  PMOS charged its node from vrefp, so the node swung only 0.9 V while the lvt NMOS detector, with a threshold
  of 0.55 to 0.65 V at L = 0.15 um, tripped near 0.8 V on the ramp's slow tail, and two more gates (startb to
  sg to clkc, 0.14 ns) followed it; the four smaller groups shared one replica load; phi_in to cm5 took 0.46 ns
  through cmall and cmallb into about 80 fF with 3 to 8 um devices. Fix: each driver charges its replica node
  from vg through a 1/0.15 PMOS into a MIM of its own group (about 33, 26, 20, 11 and 3.8 fF at the SPICE
  level), and the next comparator's clock gate, NAND(rep, NOT fired), reads that node directly; stage 5 starts
  from cvs, an inverter of cvb sized so that comparator 5's clock falls 0.05 to 0.08 ns after cm5 rises, as
  before; clkgb, phi_top, phi_in, cmall and cmallb sized up. The DAC-step bench now steps all five groups in
  turn: every start margin is positive at every corner and crossing (at least +0.006 ns, at ff_hot; DAC-step
  bench, `signoff sim tests/crossed.toml dacstep`, 12 corners). Tried on the way: stage 5 from cv itself
  started comparator 5 0.02 ns before cm5 rose (cvs added); the drivers' NANDs on a buffered cmall freed cmall
  but let up and dn fall after phi_in rose at track start (five break-before-make overlaps at tt; dropped);
  MIMs tuned on a one-group deck left the 4-unit step 0.015 ns early at fs once all groups stepped in turn (the
  driver rails sag), and MIMs tuned at nominal resistors and capacitors left the 8-unit step 0.012 ns early at
  ff_hot, whose low MIM speeds the replicas while the steps do not (both enlarged); a longer replica PMOS
  (L = 0.35 and 0.5 um) tracked the steps' temperature worse. Power at tt stays 0.970 mW (power bench).
- **Calibration at ss_cold: the last comparators never fired, so dibulk_cal ended them at code -15** (sequencer
  bench, a calibration conversion at 1 mV: four of six stages; the model's power-on calibration of 20 offset
  draws: 20 of 120 residuals above 3 mV, the largest 51.7 mV). The trim bench met the row (1.24 mV) because it
  searches comparator 0 alone and reads it up to 6.5 ns after the edge. Cause: with cal = 1 the chain still
  started each comparator from the previous fired flag, and each decision near zero input took 1.25 ns at
  ss_cold. Fix: with cal = 1 the six comparators start together. cstb = NAND(cal, cv) raises every replica node
  at the conversion start through a 3/0.15 PMOS (MRS), a foot on the replica's pull-down (MRNC) keeps the two
  from fighting, and phi_top stays high, so the top plates sit on vcm. Starting them together on floating top
  plates was not enough: comparator 0's threshold moved by +-4.6 mV at tt when the five others all decided one
  way (a one-off deck, extracted bank), because their kicks stay on the plates. With the plates held on vcm it
  moves 0.26 / 0.14 / 0.34 mV for each such decision at tt / ss_cold / ff_hot (the model bench's neighbours
  deck), and the model applies that. A first cut kept MRC1 and MRC2 and put a 0.42 um start device in series
  with MRC1: the comparators then started 0.39 to 1.30 ns apart at tt, the kick came out smaller and of the
  other sign (-0.10 mV), and the lane had 908 MOSFETs against its 900. MRS then took MRC2's place on rep (898
  MOSFETs); MRC2's gate load left fdb, so dn rose a few picoseconds sooner and the cm1/dn0 overlap of the other
  corners showed at ss_cold too (sequencer-bbm). MRS slowed every replica; the next entry replaces it. The first hold of
  phi_top widened MTNA from 8 to 12 um over a 24 um MTNC: the heavier clkgb cost the sine bench 0.5 dB at tt
  (35.53 against 36.08 dB; 36.18 dB with clkgb's inverter widened to match), so MTNA stays 8 um over a 48 um
  MTNC and clkgb keeps its load (sine bench 36.01 dB at commit bd524c7). Results: six of six fire by 1.48 / 2.12
  / 1.26 ns at tt / ss_cold / ff_hot in the sequencer bench's calibration conversion and by 2.08 ns at every
  crossing (commit bd524c7); the lane with cal high and trim codes 0 fired all six in each of eight conversions,
  the last 1.70 / 2.38 ns after clk fell at tt / ss_cold (a scratch lane deck on the first hold, extracted bank);
  residuals after the lane's own calibration 1.76 / 1.72 / 1.49 mV (make calibration, commit bd524c7); the logic
  bench still passes every case.
- **The staircase at the slow process on 1.8 V, 27 C (resistors and capacitors high) missed 14 odd codes** (1
  LSB; convert bench at the crossing ss_rchigh, commit 70cac28), where the tree before the calibration start
  converted it whole. Cause: MRS, off in a conversion, still loaded every replica node, and the node between MRC1
  and MRC2, which kept vg from the last conversion and gave rep a head start when fdb fell, was gone: the chain
  ended about 78 ps later there (sequencer bench, conversions 2 to 4), so comparator 0 missed clk's rise. Two
  attempts: MRS at 0.42 um (30 ps late at ss_cold and ss_rchigh, the DAC-step start margin at fs down to zero);
  with MDNA and MDNB at 4 um too (still 6 ps late at ss_cold, since MDNB's gate loads cmall). Fix: the
  calibration start moves to the driver's edge. MCAL (1/0.15, gate cal) beside MDNA pulls fdb low as soon as
  cmall rises, so MRP with MRC1 and MRC2, back on rep, raise it at once; MRS, MRNC and the cstb NAND are gone
  (899 MOSFETs). MCAL's drain and the hold of phi_top cost about 15 ps, so MDNA and MDNB go to 4 um. Results
  (commit 0d75300, extracted bank): the chain ends 12 to 52 ps earlier than before the calibration start at
  every corner and crossing; 0 codes missing at ss_rchigh; six of six fire by 1.39 / 2.04 / 1.15 ns at tt /
  ss_cold / ff_hot in the calibration conversion at 1 mV and by 1.98 ns at every crossing; the DAC-step start
  margin is at least +0.001 ns (ff_hot); the sine bench gives 0.978 mW and 35.64 dB at tt (0.959 mW, 36.01 dB
  before; 35.81 dB with the pull-down at 3 um); the cm1/dn0 overlap now shows at ss_cold and ss_cold_rclow too.
- **Power-down with cal high drew 2.19 uA at ff_hot** (the sleep bench's cal-high window, commit d13e9d7;
  1.48 uA with cal low). The sleep bench had held cal at 0, yet dibulk_cal keeps cal high through a power-down
  during its search. Cause: MTPC, the calibration hold beside MTPA, is on with cal high, so only MTPB
  (standard Vt, gate ab) blocked the path from avdd into MTNB, which holds phi_top low. Two attempts: MTPB as
  a high-Vt device (16, 20, 24 um; 1.64 uA, but phi_top's rise came 43 / 60 ps later at tt / ss_cold whatever
  the width; not landed); MTPC drawing from en, low in power-down (1.64 uA, landed in commit f074dcd, but en
  restores phi_top slowly after MTNC's drain takes charge from it in the first calibration conversion: 1.51 V
  against 1.57 V at ss_cold). Fix: calh = NAND(cal, en), MTPC on avdd again: MKHE (en) pulls calh up in
  power-down, and MKHN (en) passes calb, whose own NMOS is the NAND's second series device. Results (commit
  22626a9, extracted bank): 1.56 uA at ff_hot with cal high, 1.48 uA with cal low, at most 1.56 uA at every
  crossing; the sequencer bench as before within 0.1 ps; 900 MOSFETs.
- **clr reaches only 1.49 to 1.52 V 0.6 ns after clk_g rises at ss_cold** (sequencer bench's track check, 5
  faults, against 0.9 of vdd). Cause not traced yet; every comparator's clock is back high by then, so no
  decision is disturbed. Open.

## Lane (dibulk_lane) and its benches

- **Codes 16 and 47 missing at ff_hot** (convert bench; met at tt). Inputs in the middle of those codes read
  15 and 48: the comparison at +-FS/4, the first after the 16-unit step, came out as if the step were short.
  Cause, from the top- and bottom-plate waveforms of a scratch run of eight conversions at ff_hot with the
  first cut's sequencer (code 16 read 15 and code 47 read 48, twice each): dn4 crossed vdd/2 at 1.515 ns and
  comparator 4 started 80 ps later, while the differential top plate was still at -35.6 mV (bpn5 at 0.753 V
  of 0.9 V); it crossed zero 50 ps later and reached its +7.7 mV residue 0.15 ns after the start, so the
  comparator integrated an unfinished step and decided 0. The fixed inverter delay from the fired flag speeds
  up at ff_hot; the step's settling (about 0.2 ns) does not. Fix: the next comparator starts from the DAC
  driver's own edge through a replica of the bottom-plate load (an lvt PMOS from vrefp into a MIM unit, and a
  detector). The convert bench at ff_hot then gave 0 missing codes and 0 LSB (schematic, first cut's
  comparator, 30 % track).
- **The typical process on a 1.71 V supply lost bit 0** (convert bench at tt, 1.71 V, -40 C and 85 C, extracted
  bank: 32 and 31 codes missing, every one odd, largest error 1 LSB). Cause: the sequencer bench's last fired
  flag (input 0.1 V) came 7.07 ns after clk_g falls at tt, 1.8 V, 27 C, and 7.94 and 7.74 ns on 1.71 V at -40 C
  and 85 C, where the staircase's small residues take longer still, so comparator 0 fired after clk rose and
  its SR latch still held the cleared state when the register took the code. No locked corner put the typical
  process at 1.71 V. Fix: the chain's sixth pass (Sequencer, above); the staircase now has no missing code and
  no error at either temperature (convert bench at tt_lowv_cold and tt_lowv_hot), kept as rows of
  tests/crossed.toml.
- **48 codes missing, errors of 3 LSB at ss_cold** (convert bench). Cause: the asynchronous chain (see the
  sequencer) does not reach the last two bits in 7 ns there (open, with the corners).

- **Power-down current 4.57 uA at ff_hot** (sleep bench, limit 2 uA; 0.036 uA at tt, 0.014 uA at ss_cold).
  Cause, from an operating point of the sleep bench's circuit at ff_hot with each block on its own avdd
  branch: the sequencer leaks 3.18 uA, the trim DAC 0.75 uA, the bank 0.30 uA, the bias 0.17 uA, the
  samplers 0.16 uA, the DACs under 0.001 uA. Fix planned by the architecture and not built yet: the sequencer
  behind a high-Vt header that pd opens, with its outputs held at defined levels in power-down (open).

- **With the drawn bank's extraction in the lane, the lane's runs cost about twice their schematic time in a
  CI run shared with other work** (first CI run with the extraction: convert 1519 to 1765 s, sine about 20
  minutes, wakeup 707 to 786 s of wall time; make check 3008 s and 222.8 CPU-minutes, while a layout run and
  scratch decks shared the machine). Cause, from a 15-conversion cut of the sine deck at tt run side by side:
  the extraction alone costs 15 % (82.5 s schematic, 94.8 s extracted, 83.4 s with the 90 shorted dummies
  left out of the same extraction; all at 3704 time points), and the rest was the machine's load. Fix: ngspice's
  KLU solver for the lane's configuration (the sine bench at tt gave the same 128 codes and the same power in
  860 s instead of 1182 s of CPU), the trim bench's cheaper search (Trim DAC, above) and no other work beside
  CI: make check then took 1655 s and 144.2 CPU-minutes, and 1475 s and 130.3 CPU-minutes in the next run.
- **On the extracted bank the 125 MS/s staircase misses 32 codes at tt** (largest error 1 LSB, so the stretch
  row, which judges the error, is still met; CI). At 125 MS/s the conversion has 6.4 ns, and the extracted
  comparators decide 11 % more slowly than their schematic; how many codes the schematic bank missed there was
  not recorded (its largest error was also 1 LSB). Open; it gates nothing.
- **The top-plate residue of a decision grew from 0.010 / 0.015 / 0.011 to 0.018 / 0.023 / 0.028 LSB** at tt /
  ss_cold / ff_hot with the extracted bank (residue row, CI; limit 0.05 LSB): the extraction's coupling of the
  pair's drains and tail to the inputs. Met.

- **The first whole run of `make check` on this design voided all four convert runs** at their 30-minute
  time-out: while it ran, the crossed-corner runs and a scratch sine run shared the 8 cores with its own
  convert and trim runs (load about 12), so a convert run of about 20 to 25 CPU-minutes took more than 30
  minutes of wall time. Fix: the lane's time-outs leave room (convert and sine 45 minutes, wakeup 30), and no
  other run shares the machine with CI.
- **The lane's operating point failed when the run started in track.** Cause: with the input switches on, the
  bootstrap loop has no unique DC solution. Fix: the convert and sine benches start the clock low (conversion,
  the bootstrap capacitor precharging) and open with one track phase before the first sample.
- **A convert run would have taken about 25 minutes of CPU** at a 20 ps largest step (1.15 s of CPU a
  simulated ns, from a 13-sample scratch run at tt). Cause: the step bound, not the circuit's edges, set the
  time points. Fix: 50 ps (1/400 of the input period, 1/60 of the track phase): 0.79 s a simulated ns, and a
  14-sample scratch run at tt gave the ideal code for every sample.
- **The power bench stopped at its first time steps** ("timestep too small" at 24 ps on the sequencer's frz,
  and at 16 fs on a stage's node in a second try) when each block's avdd pin was fed through a 0 V ammeter in
  series with one avdd source; the same deck with one supply and no ammeters ran. The operating points of the
  two decks were the same, so we take it for a numerical trouble of the transient's start with eight series
  sources on one node rather than a fault of the circuit; it was not traced further. Fix: each block's avdd pins, and each of the sequencer's five rails, on a supply of
  their own (benches/power.tcl); the total, 0.971 mW, agrees with the sine bench's 0.972 mW at tt.

- **CI takes 2812 s and 249.8 CPU-minutes** (make check on a clean clone of 4a3954a, 8 cores), over the aims
  of 30 minutes and 200 CPU-minutes. Cause: this machine runs every bench 1.5 to 1.8 times slower than the one
  of the earlier runs (a nominal trim sample at tt: 54.8 s of CPU against 24 to 36 s), the model, logic and
  flow benches with their faults add about 27 CPU-minutes, and signoff starts the sine run only after the
  trim samples and the short benches. On commit cacf2ea, with the sequencer and model benches added, make check
  took 1239 s and 119.1 CPU-minutes, within the aims.

## Calibration engine (dibulk_cal) and its flow

- **The flow reported +0.05 ns of setup slack while cal missed clk falling by 1.37 ns** at ss_100C_1v60. Cause:
  the stock global route step redefines the clock with its period alone and drops the 2 ns track phase that cal
  is timed against; the clock tree also delayed the ungated registers by about 1.4 ns to match the gated tree.
  Fix: cal from a register on clk itself, the tree built without insertion delay, the constraints read again
  after global route (flow/restore_clock.tcl), and the figures taken with the project's own SDC.
- **The worst setup slack printed as 0.00 ns** through the clock gate's latch: its enable, !done, came from the
  gated domain and arrived 0.5 ns after the latch opened, so the path borrowed time. Fix: the gate's enable is
  cal, from the free-running clock.
- **A random case ended a comparator at -2.89 mV** (random_109, comparator 1). Cause: step 1 misjudged v = 8
  (32 of 64 votes, under the other comparators' kicks), and in step 6 both v* and v* + 1 counted 64, a tie that
  kept v*. Fix: a tie goes to v* + 1.
- **The logic bench's judge crashed on a threshold of NaN**: Tcl's `string is double` accepts "nan". Fix: the
  judge rejects it, with a test.
- **The flow takes 9 min 23 s** against the 8 minutes planned (14.2 CPU-minutes on two threads): the detailed
  router's pin access takes about 100 s in global and again in detailed routing at 25 % utilization. Open.

## Measurement code

- **The trim search let an ngspice line "Error: ..." pass as ordinary output.** Cause: its pattern used `\b`,
  which in a Tcl regular expression is a backspace, not a word boundary. Fix: `\y`, with a test of such a line.
