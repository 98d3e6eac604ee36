* neighbours: comparator 0's threshold in calibration while the other five decide q = 1, then q = 0
* cal = 1 and pd = 0 from t = 0; the first conversion that follows a full track phase is read, before clk rises.
* The top plates are kit MIM capacitors of about 300 fF behind the samplers' top switches (lvt 8/0.15, gated by
* phi_top, which cal holds high through the conversion) to vcm through 10 ohm; Vdp and Vdn put the bisected
* difference in series with vcm. Comparators 5 .. 1 have one well 0.25 V below avdd (wr for q = 1, wl for q = 0),
* which moves their thresholds by about 30 mV, so they decide at once; comparator 0 has both wells on avdd.
* Loads as the sequencer bench has them: up, dn, cm 20 fF; phi_top, phi_in 100 fF; d 5 fF.
* benches/model.tcl sets the bracket (bracketv, +-V) and the bisection's steps (stepsv). Prints for each side
* (1: the five decide q = 1, 0: q = 0) and step: the difference, clk_g falling, the read, and each comparator's
* latch (q, qb) at the read and its fired flag rising through vdd/2.
.param tper=10n
.param tilt=0.25
.csparam vddv={vdd}
.csparam tiltv={tilt}
.csparam treadv={tper-0.25n}
.csparam tendv={tper-0.2n}
Vdd avdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 0 50p 50p {track_share*tper-50p} {tper})
Rclk clks clk 50
Vpd pds 0 0
Rpd pds pd 50
Vcal cals 0 {vdd}
Rcal cals cal 50

* top plates on vcm, the bisected difference in series
Vcm vcms 0 0.6
Rcm vcms vcm 10
Vdp vcmp vcm 0
Vdn vcmn vcm 0
Xswp inp phi_top vcmp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
Xswn inn phi_top vcmn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
Xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
Xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

* wells of comparators 5 .. 1
Vwl wlt 0 {vdd}
Vwr wrt 0 {vdd-tilt}

Xbias avdd 0 pd clk clk_g en dibulk_bias
Xbank avdd 0 inp inn wlt wlt wlt wlt wlt avdd wrt wrt wrt wrt wrt avdd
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

.save v(clk) v(clk_g) v(clkc5) v(clkc4) v(clkc3) v(clkc2) v(clkc1) v(clkc0)
+ v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)
+ v(xseq.fired5) v(xseq.fired4) v(xseq.fired3) v(xseq.fired2) v(xseq.fired1) v(xseq.fired0)
* Largest step 40 ps: comparator 0's decisions at tt and ss_cold came out as at 20 ps, at half the CPU time
.control
let vh = vddv/2
let high = vddv
let low = vddv - tiltv
foreach side 1 0
  if $side eq 1
    alter vwl dc = $&high
    alter vwr dc = $&low
  else
    alter vwl dc = $&low
    alter vwr dc = $&high
  end
  let lo = -bracketv
  let hi = bracketv
  let step = 1
  while step le stepsv
    let mid = (lo + hi)/2
    let half = mid/2
    let minus = -mid/2
    alter vdp dc = $&half
    alter vdn dc = $&minus
    tran 40p $&tendv
    echo "neighbours: $side $&step vd = $&mid"
    meas tran clkg_fall WHEN v(clk_g)=$&vh FALL=1
    echo "neighbours: $side $&step clkg_fall = $&clkg_fall"
    echo "neighbours: $side $&step read = $&treadv"
    foreach k 5 4 3 2 1 0
      meas tran vq FIND v(q$k) AT=$&treadv
      meas tran vqb FIND v(qb$k) AT=$&treadv
      meas tran tf WHEN v(xseq.fired$k)=$&vh RISE=1 TD=$&clkg_fall
      echo "neighbours: $side $&step q_$k = $&vq"
      echo "neighbours: $side $&step qb_$k = $&vqb"
      echo "neighbours: $side $&step fired_$k = $&tf"
    end
    meas tran vq FIND v(q0) AT=$&treadv
    meas tran vqb FIND v(qb0) AT=$&treadv
    if vq gt vqb
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
end
quit
.endc
