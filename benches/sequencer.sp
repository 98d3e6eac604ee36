* sequencer: dibulk_sequencer with the comparator bank and the bias: phases, the asynchronous chain, drivers,
* register, power-down. The bias makes clk_g from a 100 MHz clock (50 ohm, 50 ps edges; high for the track share of benches/clock.inc). The
* bank's inputs come from fixed sources through 50 ohm; with no DAC in this bench every comparator sees the same
* input, so every bit equals its sign.
* Schedule (clk rises at 0, 10, 20 ... ns, falls 2 ns later):
*   0 - 20.2 ns   pd = 1: nothing may start or toggle; phi_top, phi_in, up, dn, d low; clkc high
*   20.2 ns       pd released 0.2 ns into a track phase: that partial track phase and the conversion after it
*                 (clk_g falls at 22 ns) must be skipped, so the first conversion follows a full track phase
*   conversions 1, 2 (clk_g falls at 32, 42 ns)  input +0.1 V  (inp - inn)
*   conversions 3, 4 (52, 62 ns)                 input -0.1 V  (changed at 51 ns, in track)
*   conversion 5 (72 ns)                         cal = 1 (raised at 70.5 ns, in track): DAC frozen
*   conversion 6 (82 ns)                         cal = 1, input +1 mV (changed at 81 ns)
*   conversion 7 (92 ns)                         cal = 0 (lowered at 90.5 ns), input +3.5 mV (changed at 91 ns)
*   conversion 8 (102 ns)                        input +0.3 mV (changed at 101 ns)
* Loads: up, dn, cm 20 fF each (estimate: two CDACs' local inverters and route); phi_top, phi_in 100 fF
* (estimate: both samplers' switch gates and bootstrap); d 5 fF (estimate: register route).
* Figures: for each conversion the stages that fired (stages_fired_min, the fewest), the time of the last fired
* flag after clk_g falls (t_last_fired_ns, the latest) against the convert window (t_convert_ns), the chain's
* time a stage (t_stage_ns: conversion 1, from fired 5 to the last fired flag, per stage), faults of power-down,
* wake-up, order, break before make, track and cal, the hold of clr, the gated rail's lowest level (vg_min_v).
* These figures cover conversions 1 to 5, and bbm_overlaps the first 82 ns.
* Small inputs, conversions 6 to 8: stages_fired_cal_1mv, stages_fired_qlsb and stages_fired_0p3mv count the
* stages that fired, and t_last_fired_cal_1mv_ns, t_last_fired_qlsb_ns and t_last_fired_0p3mv_ns give the last
* fired flag after clk_g falls (printed only where a flag rose), to be read against t_window_90_ns, 90 % of
* clk_g's low time in conversion 6. d_code_cal_1mv, d_code_qlsb and d_code_0p3mv are the captured codes, 63
* when all six bits decide their sign in time. cal_faults_1mv checks that cal still holds the DAC in
* conversion 6. track_faults_small and bbm_overlaps_small repeat the track and break-before-make checks for
* conversions 6 to 8, and bbm_overlaps_cal_exit covers the track phase in which cal falls (90 to 92 ns). Each
* stage that fired is listed with its clock and flag times.
* Conversion 6 is calibration's worst path: every comparator near zero and the DAC frozen. In conversions 7
* and 8 the DAC drivers move and the replicas start the next comparator, but with no DAC every comparator
* keeps the small input, so all six decide slowly. That is harder than the lane's worst path, where only one
* decision of a conversion sees a residue near zero. At 0.3 mV the bank's systematic offset (a few tenths of
* a mV) may flip a bit, so d_code_0p3mv may differ from 63 with every stage fired.
* Parts of a stage (conversions 1, 6 and 7): t_first_start, t_decide, t_sense, t_next16 and t_next (the largest
* of each over the stages that fired) and t_chain, the chain's own part of a conversion built from them.
* Every time measure runs only where its edge exists, so a stage that never fires is counted, not lost.
.include benches/clock.inc
.param tper=10n
Vdd avdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 0 50p 50p {track_share*tper-50p} {tper})
Rclk clks clk 50
Vpd pds 0 PWL(0 {vdd} 20.2n {vdd} 20.25n 0)
Rpd pds pd 50
Vcal cals 0 PWL(0 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0)
Rcal cals cal 50
* fixed input of the bank: inp - inn = +0.1 V, then -0.1 V from 51 ns, +1 mV from 81 ns, +3.5 mV from 91 ns,
* +0.3 mV from 101 ns, around 0.6 V
Vip ips 0 PWL(0 0.65 51n 0.65 51.05n 0.55 81n 0.55 81.05n 0.6005 91n 0.6005 91.05n 0.60175
+ 101n 0.60175 101.05n 0.60015)
Vin ins 0 PWL(0 0.55 51n 0.55 51.05n 0.65 81n 0.65 81.05n 0.5995 91n 0.5995 91.05n 0.59825
+ 101n 0.59825 101.05n 0.59985)
Rip ips inp 50
Rin ins inn 50

Xbias avdd 0 pd clk clk_g en dibulk_bias
.include spice/dibulk_sequencer.spice
Xbank avdd 0 inp inn avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ clkc5 clkc4 clkc3 clkc2 clkc1 clkc0 clr outp5 outp4 outp3 outp2 outp1 outp0
+ outn5 outn4 outn3 outn2 outn1 outn0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 dibulk_comparator_bank
Xseq avdd 0 pd en clk_g cal phi_top phi_in clr clkc5 clkc4 clkc3 clkc2 clkc1 clkc0
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
+ q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0
+ cm5 cm4 cm3 cm2 cm1 cm0 d5 d4 d3 d2 d1 d0 dibulk_sequencer
Cup4 up4 0 20f
Cup3 up3 0 20f
Cup2 up2 0 20f
Cup1 up1 0 20f
Cup0 up0 0 20f
Cdn4 dn4 0 20f
Cdn3 dn3 0 20f
Cdn2 dn2 0 20f
Cdn1 dn1 0 20f
Cdn0 dn0 0 20f
Ccm5 cm5 0 20f
Ccm4 cm4 0 20f
Ccm3 cm3 0 20f
Ccm2 cm2 0 20f
Ccm1 cm1 0 20f
Ccm0 cm0 0 20f
Cphit phi_top 0 100f
Cphii phi_in 0 100f
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f

.save v(avdd) v(clk_g) v(en) v(phi_top) v(phi_in) v(clr) v(xseq.vg)
+ v(clkc5) v(clkc4) v(clkc3) v(clkc2) v(clkc1) v(clkc0)
+ v(outp5) v(outp4) v(outp3) v(outp2) v(outp1) v(outp0) v(outn5) v(outn4) v(outn3) v(outn2) v(outn1) v(outn0)
+ v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(up4) v(up3) v(up2) v(up1) v(up0) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(cm5) v(cm4) v(cm3) v(cm2) v(cm1) v(cm0) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xseq.fired5) v(xseq.fired4) v(xseq.fired3) v(xseq.fired2) v(xseq.fired1) v(xseq.fired0)
.tran 10p 112n
.control
run
meas tran vddv FIND v(avdd) AT=1n
let vh = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
* a comparator stays in reset while its clk is above 0.8 vdd (tail PMOS off)
let clk_reset = 0.8*vddv
* ---- power-down window (0.5 - 19.5 ns): comparators in reset, no flag, no DAC move, switches open, d low
let bad_pd = 0
foreach k 5 4 3 2 1 0
  meas tran m1 MIN v(clkc$k) from=0.5n to=19.5n
  meas tran m2 MAX v(d$k) from=0.5n to=19.5n
  if (m1 lt hi) or (m2 gt lo)
    let bad_pd = bad_pd + 1
  end
end
foreach k 4 3 2 1 0
  meas tran m1 MAX v(up$k) from=0.5n to=19.5n
  meas tran m2 MAX v(dn$k) from=0.5n to=19.5n
  if (m1 gt lo) or (m2 gt lo)
    let bad_pd = bad_pd + 1
  end
end
meas tran m1 MAX v(phi_in) from=0.5n to=19.5n
meas tran m2 MAX v(phi_top) from=0.5n to=19.5n
meas tran m3 MAX v(clk_g) from=0.5n to=19.5n
if (m1 gt lo) or (m2 gt lo) or (m3 gt lo)
  let bad_pd = bad_pd + 1
end
echo "pd_faults = $&bad_pd"
* ---- wake-up in track: the partial track phase and the conversion after it (20.2 - 30 ns) are skipped
let bad_wake = 0
meas tran m1 MAX v(phi_in) from=20.3n to=29.5n
meas tran m2 MAX v(phi_top) from=20.3n to=29.5n
if (m1 gt lo) or (m2 gt lo)
  let bad_wake = bad_wake + 1
end
foreach k 5 4 3 2 1 0
  meas tran m1 MIN v(clkc$k) from=20.3n to=29.5n
  if m1 lt hi
    let bad_wake = bad_wake + 1
  end
end
echo "wake_faults = $&bad_wake"
* ---- the chain, per conversion 1 .. 5 (clk_g falls at 32, 42, 52, 62, 72 ns): stages fired, in order,
* valid only after the stage started, and the last fired flag against the convert window
let inorder = 1
let bad_valid = 0
let tlast = 0
let nfmin = 6
let tconv = 0
foreach n 1 2 3 4 5
  let ta = 21.5n + $n*10n
  let tb = ta + 7.5n
  meas tran tf WHEN v(clk_g)=$&vh FALL=1 TD=$&ta
  meas tran tr WHEN v(clk_g)=$&vh RISE=1 TD=$&ta
  let tprev = tf
  let nf = 0
  foreach k 5 4 3 2 1 0
    meas tran mf MAX v(xseq.fired$k) from=$&tf to=$&tr
    if mf gt vh
      let nf = nf + 1
      meas tran tfk WHEN v(xseq.fired$k)=$&vh RISE=1 TD=$&tf
      meas tran tck WHEN v(clkc$k)=$&vh FALL=1 TD=$&tf
      if (tfk lt tprev) or (tck gt tfk)
        let inorder = 0
      end
      meas tran vp MAX v(outp$k) from=$&tf to=$&tck
      meas tran vn MAX v(outn$k) from=$&tf to=$&tck
      if (vp gt 0.3) or (vn gt 0.3)
        let bad_valid = bad_valid + 1
      end
      if $n eq 1
        let tcs = (tck - tf)*1e9
        let tfs = (tfk - tf)*1e9
        echo "stage$k: clkc falls at $&tcs ns, fired at $&tfs ns after clk_g falls"
        if $k eq 5
          let t5 = tfk
        end
      end
      let tprev = tfk
    end
  end
  if $n eq 1
    let tstage = 0
    if nf gt 1
      let tstage = (tprev - t5)*1e9/(nf - 1)
    end
    echo "t_stage_ns = $&tstage"
  end
  if nf lt nfmin
    let nfmin = nf
  end
  let tl = (tprev - tf)*1e9
  if tl gt tlast
    let tlast = tl
  end
  let tconv = (tr - tf)*1e9
end
echo "stages_fired_min = $&nfmin"
echo "fired_in_order = $&inorder"
echo "valid_before_start = $&bad_valid"
echo "t_last_fired_ns = $&tlast"
echo "t_convert_ns = $&tconv"
* ---- captured codes: d sampled 1 ns after clk_g rises; q sampled 50 ps before it rises (conversions 1 .. 5)
let qbad = 0
let dpos = -1
let dneg = -1
let dcal = -1
foreach n 1 2 3 4 5
  let ta = 21.5n + $n*10n
  meas tran tr WHEN v(clk_g)=$&vh RISE=1 TD=$&ta
  let ts = tr + 1n
  let tq = tr - 50p
  let code = 0
  let w = 32
  foreach k 5 4 3 2 1 0
    meas tran dk FIND v(d$k) AT=$&ts
    meas tran qk FIND v(q$k) AT=$&tq
    let db = dk gt vh
    let qbit = qk gt vh
    if db ne qbit
      let qbad = qbad + 1
    end
    let code = code + w*db
    let w = w/2
  end
  if $n eq 2
    let dpos = code
  end
  if $n eq 4
    let dneg = code
  end
  if $n eq 5
    let dcal = code
  end
end
echo "d_code = $&dpos"
echo "d_code_neg = $&dneg"
echo "d_code_cal = $&dcal"
echo "d_mismatch = $&qbad"
* ---- break before make: cm_k, up_(k-1), dn_(k-1) and phi_in never on together (above 10% of vdd)
let ov = 0
let ovv = 0*v(clk_g)
let pin = v(phi_in) gt lo
let ovv = ovv + ((v(up4) gt lo) and (v(dn4) gt lo)) + ((v(cm5) gt lo) and (v(up4) gt lo)) + ((v(cm5) gt lo) and (v(dn4) gt lo))
let ovv = ovv + ((v(up3) gt lo) and (v(dn3) gt lo)) + ((v(cm4) gt lo) and (v(up3) gt lo)) + ((v(cm4) gt lo) and (v(dn3) gt lo))
let ovv = ovv + ((v(up2) gt lo) and (v(dn2) gt lo)) + ((v(cm3) gt lo) and (v(up2) gt lo)) + ((v(cm3) gt lo) and (v(dn2) gt lo))
let ovv = ovv + ((v(up1) gt lo) and (v(dn1) gt lo)) + ((v(cm2) gt lo) and (v(up1) gt lo)) + ((v(cm2) gt lo) and (v(dn1) gt lo))
let ovv = ovv + ((v(up0) gt lo) and (v(dn0) gt lo)) + ((v(cm1) gt lo) and (v(up0) gt lo)) + ((v(cm1) gt lo) and (v(dn0) gt lo))
let ovv = ovv + (pin and (v(cm5) gt lo)) + (pin and (v(cm4) gt lo)) + (pin and (v(cm3) gt lo)) + (pin and (v(cm2) gt lo))
let ovv = ovv + (pin and (v(cm1) gt lo)) + (pin and (v(cm0) gt lo))
let ovv = ovv + (pin and (v(up4) gt lo)) + (pin and (v(up3) gt lo)) + (pin and (v(up2) gt lo)) + (pin and (v(up1) gt lo)) + (pin and (v(up0) gt lo))
let ovv = ovv + (pin and (v(dn4) gt lo)) + (pin and (v(dn3) gt lo)) + (pin and (v(dn2) gt lo)) + (pin and (v(dn1) gt lo)) + (pin and (v(dn0) gt lo))
let ov = maximum(ovv*(time le 82n))
let ovs = maximum(ovv*(time gt 82n)*((time lt 90n) + (time gt 92n)))
let ovx = maximum(ovv*(time ge 90n)*(time le 92n))
echo "bbm_overlaps = $&ov"
* ---- track: clr rises >= 0.2 ns after clk_g, falls when conversion starts; every comparator back in reset
* (clkc above 0.8 vdd) from 0.5 ns after clk_g rises (a stage still running at the end of a conversion is
* stopped through cmall, cvb, cv and its clock gate), clr high from 0.6 ns; cal holds the DAC
let hold_min = 1
let bad_trk = 0
foreach n 1 2 3 4 5
  let ta = 21.5n + $n*10n
  meas tran tr WHEN v(clk_g)=$&vh RISE=1 TD=$&ta
  meas tran tc WHEN v(clr)=$&vh RISE=1 TD=$&ta
  let hd = (tc - tr)*1e9
  if hd lt hold_min
    let hold_min = hd
  end
  let ta = tr + 0.5n
  let tb = tr + 1.8n
  foreach k 5 4 3 2 1 0
    meas tran m1 MIN v(clkc$k) from=$&ta to=$&tb
    if m1 lt clk_reset
      let bad_trk = bad_trk + 1
    end
  end
  let ta = tr + 0.6n
  meas tran m1 MIN v(clr) from=$&ta to=$&tb
  if m1 lt hi
    let bad_trk = bad_trk + 1
  end
end
meas tran tclrf WHEN v(clr)=$&vh FALL=1 TD=30n
meas tran tf2 WHEN v(clk_g)=$&vh FALL=1 TD=30n
meas tran tc5f WHEN v(clkc5)=$&vh FALL=1 TD=30n
if (tclrf gt tc5f) or (tclrf lt tf2)
  let bad_trk = bad_trk + 1
end
echo "clr_hold_ns = $&hold_min"
echo "track_faults = $&bad_trk"
let bad_cal = 0
foreach k 5 4 3 2 1 0
  meas tran m1 MIN v(cm$k) from=72.5n to=73.7n
  if m1 lt hi
    let bad_cal = bad_cal + 1
  end
end
foreach k 4 3 2 1 0
  meas tran m1 MAX v(up$k) from=72n to=82n
  meas tran m2 MAX v(dn$k) from=72n to=82n
  if (m1 gt lo) or (m2 gt lo)
    let bad_cal = bad_cal + 1
  end
end
meas tran m1 MAX v(phi_in) from=72n to=82n
if m1 gt lo
  let bad_cal = bad_cal + 1
end
echo "cal_faults = $&bad_cal"
* ---- phase figures of conversion 1
meas tran t1 WHEN v(phi_top)=$&vh FALL=1 TD=30n
meas tran t2 WHEN v(phi_in)=$&vh FALL=1 TD=30n
meas tran t3 WHEN v(phi_top)=$&vh RISE=1 TD=36n
meas tran t4 WHEN v(phi_in)=$&vh RISE=1 TD=36n
let dfall = (t2 - t1)*1e12
let drise = (t4 - t3)*1e12
echo "phi_in_after_phi_top_fall_ps = $&dfall"
echo "phi_in_after_phi_top_rise_ps = $&drise"
* ---- the gated rail during conversions (its lowest) and the sequencer's average current (conversions 1 .. 4)
meas tran vgmin MIN v(xseq.vg) from=30n to=70n
echo "vg_min_v = $&vgmin"

* ---- small inputs: conversions 6 .. 8 (clk_g falls at 82, 92, 102 ns)
let conv = 6
let bad_trk = 0
foreach name cal_1mv qlsb 0p3mv
  let ta = 21.5n + conv*10n
  meas tran tf WHEN v(clk_g)=$&vh FALL=1 TD=$&ta
  meas tran tr WHEN v(clk_g)=$&vh RISE=1 TD=$&ta
  if conv eq 6
    let twin = 0.9*(tr - tf)*1e9
    echo "t_window_90_ns = $&twin"
  end
  let nf = 0
  let tl = 0
  foreach k 5 4 3 2 1 0
    meas tran mf MAX v(xseq.fired$k) from=$&tf to=$&tr
    if mf gt vh
      let nf = nf + 1
      meas tran tfk WHEN v(xseq.fired$k)=$&vh RISE=1 TD=$&tf
      meas tran tck WHEN v(clkc$k)=$&vh FALL=1 TD=$&tf
      let tcs = (tck - tf)*1e9
      let tfs = (tfk - tf)*1e9
      echo "$name stage$k: clkc falls at $&tcs ns, fired at $&tfs ns after clk_g falls"
      if tfs gt tl
        let tl = tfs
      end
    end
  end
  echo "stages_fired_$name = $&nf"
  if nf gt 0
    echo "t_last_fired_{$name}_ns = $&tl"
  end

  let ts = tr + 1n
  let code = 0
  let w = 32
  foreach k 5 4 3 2 1 0
    meas tran dk FIND v(d$k) AT=$&ts
    let code = code + w*(dk gt vh)
    let w = w/2
  end
  echo "d_code_$name = $&code"

  let ta = tr + 0.5n
  let tb = tr + 1.8n
  foreach k 5 4 3 2 1 0
    meas tran m1 MIN v(clkc$k) from=$&ta to=$&tb
    if m1 lt clk_reset
      let bad_trk = bad_trk + 1
    end
  end
  let ta = tr + 0.6n
  meas tran m1 MIN v(clr) from=$&ta to=$&tb
  if m1 lt hi
    let bad_trk = bad_trk + 1
  end
  let conv = conv + 1
end
echo "track_faults_small = $&bad_trk"
echo "bbm_overlaps_small = $&ovs"
echo "bbm_overlaps_cal_exit = $&ovx"

* ---- parts of a stage in conversions 1 (0.1 V), 6 (calibration, 1 mV) and 7 (1/4 LSB), over the stages that
* fired: first start (clk_g falls to clkc5 falling), decision (clkc to the higher output, both at vdd/2), sensing
* (that output to the fired flag), fired flag to the next clock after the 16-unit step (stage 5 to 4) and after
* the smaller ones (the largest of stages 4 to 1), and the chain's own part of a conversion built from them:
* first start, six sensings, one 16-unit start and four smaller ones (t_chain_NAME_ns)
let conv = 1
foreach name 0p1v cal_1mv qlsb
  let ta = 21.5n + conv*10n
  meas tran tf WHEN v(clk_g)=$&vh FALL=1 TD=$&ta
  meas tran tr WHEN v(clk_g)=$&vh RISE=1 TD=$&ta
  meas tran mc MIN v(clkc5) from=$&tf to=$&tr
  if mc lt vh
    meas tran tck WHEN v(clkc5)=$&vh FALL=1 TD=$&tf
    let tfirst = (tck - tf)*1e9
    echo "t_first_start_{$name}_ns = $&tfirst"
  end
  let dec_max = 0
  let sen_max = 0
  let nxt_max = 0
  let n16 = 0
  let nnx = 0
  let nsen = 0
  let tprev = tf
  foreach k 5 4 3 2 1 0
    meas tran mf MAX v(xseq.fired$k) from=$&tf to=$&tr
    if mf gt vh
      meas tran tfk WHEN v(xseq.fired$k)=$&vh RISE=1 TD=$&tf
      meas tran tck WHEN v(clkc$k)=$&vh FALL=1 TD=$&tf
      let wk = v(outp$k) gt v(outn$k)
      let wout = wk*v(outp$k) + (1 - wk)*v(outn$k)
      meas tran tok WHEN wout=$&vh RISE=1 TD=$&tck
      let dec = (tok - tck)*1e9
      let sen = (tfk - tok)*1e9
      if dec gt dec_max
        let dec_max = dec
      end
      if sen gt sen_max
        let sen_max = sen
      end
      let nsen = nsen + 1
      if $k eq 4
        let t16 = (tck - tprev)*1e9
        let n16 = 1
      end
      if $k lt 4
        let tn = (tck - tprev)*1e9
        if tn gt nxt_max
          let nxt_max = tn
        end
        let nnx = nnx + 1
      end
      let tprev = tfk
    end
  end
  if nsen gt 0
    echo "t_decide_{$name}_ns = $&dec_max"
    echo "t_sense_{$name}_ns = $&sen_max"
  end
  if n16 gt 0
    echo "t_next16_{$name}_ns = $&t16"
  end
  if nnx gt 0
    echo "t_next_{$name}_ns = $&nxt_max"
  end
  if (mc lt vh) and (n16 gt 0) and (nnx gt 0)
    let tchain = tfirst + 6*sen_max + t16 + 4*nxt_max
    echo "t_chain_{$name}_ns = $&tchain"
  end
  if conv eq 1
    let conv = 6
  else
    let conv = conv + 1
  end
end

* cal still holds the DAC while conversion 6 decides near zero
let bad_cal = 0
foreach k 5 4 3 2 1 0
  meas tran m1 MIN v(cm$k) from=82.5n to=83.7n
  if m1 lt hi
    let bad_cal = bad_cal + 1
  end
end
foreach k 4 3 2 1 0
  meas tran m1 MAX v(up$k) from=82n to=90n
  meas tran m2 MAX v(dn$k) from=82n to=90n
  if (m1 gt lo) or (m2 gt lo)
    let bad_cal = bad_cal + 1
  end
end
meas tran m1 MAX v(phi_in) from=82n to=90n
if m1 gt lo
  let bad_cal = bad_cal + 1
end
echo "cal_faults_1mv = $&bad_cal"
.endc
.end
