* chain: the sequencer with the comparator bank and the bias, for the model's chain timing. benches/model.tcl
* includes this after the corner's header, netlists and the sequencer's SPICE level.
* The bank's inputs come from sources through 50 ohm, so every comparator sees the same input: +0.1 V in the first
* conversion, +3.5 mV (1/4 LSB at the comparators) in the second. Nothing parks the bank's inputs here, so the
* second conversion gives both each comparator's start in calibration and the decisions at 3.5 mV. clk: high for
* the lane's track phase (benches/clock.inc) in each 15 ns period, so the slow corner's chain finishes within the
* conversion phase (its gaps do not depend on the phase's length); pd low throughout. The first conversion is a
* normal one; cal rises in the next track phase, so in the second the DAC is frozen and the six comparators start
* side by side.
* Loads as the sequencer bench has them: up, dn, cm 20 fF; phi_top, phi_in 100 fF; d 5 fF.
* Prints, for conversions 1 and 2: the clock edges at the pin (clk at vdd/2) and of clk_g, and for each stage
* its clock falling, its winning output (the higher of outp and outn) rising through vdd/2 and its fired flag
* rising through vdd/2.
.param tper=15n
.param tstart=0
.csparam tstartv={tstart}
.csparam ttrv={track_share*10n}
Vdd avdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {tstart} 50p 50p {track_share*10n-50p} {tper})
Rclk clks clk 50
Vpd pds 0 0
Rpd pds pd 50
Vcal cals 0 PWL(0 0 {tstart+tper+0.5n} 0 {tstart+tper+0.55n} {vdd})
Rcal cals cal 50
Vip ips 0 PWL(0 0.65 {tstart+tper+0.5n} 0.65 {tstart+tper+0.55n} 0.60175)
Vin ins 0 PWL(0 0.55 {tstart+tper+0.5n} 0.55 {tstart+tper+0.55n} 0.59825)
Rip ips inp 50
Rin ins inn 50

Xbias avdd 0 pd clk clk_g en dibulk_bias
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

.save v(clk) v(clk_g) v(clkc5) v(clkc4) v(clkc3) v(clkc2) v(clkc1) v(clkc0)
+ v(outp5) v(outp4) v(outp3) v(outp2) v(outp1) v(outp0) v(outn5) v(outn4) v(outn3) v(outn2) v(outn1) v(outn0)
+ v(xseq.fired5) v(xseq.fired4) v(xseq.fired3) v(xseq.fired2) v(xseq.fired1) v(xseq.fired0)
* Largest step 30 ps: the last fired flag comes 13 ps later than at 20 ps (tt)
.tran 30p 30.5n
.control
run
meas tran vddv FIND v(clk_g) AT=0.5n
meas tran vddv MAX v(clk) from=0 to=30n
let vh = vddv/2
foreach n 1 2
  let ta = $&tstartv + $&ttrv - 1n + ($n - 1)*15n
  meas tran clk_fall WHEN v(clk)=$&vh FALL=1 TD=$&ta
  meas tran clk_rise WHEN v(clk)=$&vh RISE=1 TD=$&ta
  meas tran clkg_fall WHEN v(clk_g)=$&vh FALL=1 TD=$&ta
  meas tran clkg_rise WHEN v(clk_g)=$&vh RISE=1 TD=$&ta
  echo "chain: $n clk_fall = $&clk_fall"
  echo "chain: $n clk_rise = $&clk_rise"
  echo "chain: $n clkg_fall = $&clkg_fall"
  echo "chain: $n clkg_rise = $&clkg_rise"
  foreach k 5 4 3 2 1 0
    let wins$k = v(outp$k) gt v(outn$k)
    let out$k = wins$k*v(outp$k) + (1 - wins$k)*v(outn$k)
    meas tran tc WHEN v(clkc$k)=$&vh FALL=1 TD=$&ta
    meas tran to WHEN out$k=$&vh RISE=1 TD=$&ta
    meas tran tf WHEN v(xseq.fired$k)=$&vh RISE=1 TD=$&ta
    echo "chain: $n clock_$k = $&tc"
    echo "chain: $n output_$k = $&to"
    echo "chain: $n fired_$k = $&tf"
  end
end
.endc
