* bank: systematic offset of each comparator of the drawn bank, without mismatch (the project's own budget,
* |theta0| <= 1 mV). Circuit: dibulk_comparator_bank, extracted (capacitance only) or its schematic.
* Inputs: vcm +- vd/2 through 50 ohm into 300 fF a side (the top plates). Wells wl and wr at trim code 0:
* tap 0 of the string is avdd, so each well is tied to avdd through 1 kohm (a tap's source impedance) with
* 1 pF of local decoupling to avdd. One comparator decides at a time; the others are held in reset (their
* clkc high through 50 ohm). Each decision: the SR latches are cleared (clr high, falls at 0.3 ns), then the
* active clkc falls at 0.5 ns (50 ps edges, through 50 ohm) and q is read at the run's end, 3 ns (q = 1 means
* v(inp) - v(inn) above the threshold). The threshold theta0 is bisected over +-12.8 mV in 9 steps
* (resolution 0.05 mV) for each of the six comparators.
* Prints theta0_5 .. theta0_0 (mV) and theta0_max_mv, the largest |theta0|.
* After each comparator's bisection, its decision time at 3.5 mV (1/4 LSB) above and below its own threshold,
* one run each: clkc falling through vdd/2 to outp (above) or outn (below) rising through vdd/2, on a 2 ps step.
* Taken from the comparator's threshold, so that an offset larger than 3.5 mV (a layout fault) still gives both
* decisions. Prints t_dec_p5_ns, t_dec_n5_ns .. t_dec_p0_ns, t_dec_n0_ns and t_dec_max_ns, the slowest.
.csparam vddc = {vdd}
Vdd avdd 0 {vdd}
Vip pin 0 0.6
Vin nin 0 0.6
Rip pin inp 50
Rin nin inn 50
Cip inp 0 300f
Cin inn 0 300f
* wells: trim code 0 (tap 0 = avdd) through a tap's impedance, decoupled to avdd
Rwl5 avdd wl5 1k
Rwl4 avdd wl4 1k
Rwl3 avdd wl3 1k
Rwl2 avdd wl2 1k
Rwl1 avdd wl1 1k
Rwl0 avdd wl0 1k
Rwr5 avdd wr5 1k
Rwr4 avdd wr4 1k
Rwr3 avdd wr3 1k
Rwr2 avdd wr2 1k
Rwr1 avdd wr1 1k
Rwr0 avdd wr0 1k
Cwl5 avdd wl5 1p
Cwl4 avdd wl4 1p
Cwl3 avdd wl3 1p
Cwl2 avdd wl2 1p
Cwl1 avdd wl1 1p
Cwl0 avdd wl0 1p
Cwr5 avdd wr5 1p
Cwr4 avdd wr4 1p
Cwr3 avdd wr3 1p
Cwr2 avdd wr2 1p
Cwr1 avdd wr1 1p
Cwr0 avdd wr0 1p
* clocks: every source starts flat at vdd (reset); the loop gives the active one its falling edge
Vck5 ck5 0 PULSE({vdd} {vdd} 0.5n 50p 50p 10n 20n)
Vck4 ck4 0 PULSE({vdd} {vdd} 0.5n 50p 50p 10n 20n)
Vck3 ck3 0 PULSE({vdd} {vdd} 0.5n 50p 50p 10n 20n)
Vck2 ck2 0 PULSE({vdd} {vdd} 0.5n 50p 50p 10n 20n)
Vck1 ck1 0 PULSE({vdd} {vdd} 0.5n 50p 50p 10n 20n)
Vck0 ck0 0 PULSE({vdd} {vdd} 0.5n 50p 50p 10n 20n)
Rck5 ck5 clkc5 50
Rck4 ck4 clkc4 50
Rck3 ck3 clkc3 50
Rck2 ck2 clkc2 50
Rck1 ck1 clkc1 50
Rck0 ck0 clkc0 50
* SR latch clear before each decision
Vclr clrs 0 PULSE({vdd} 0 0.3n 50p 50p 10n 20n)
Rclr clrs clr 50
Xb avdd 0 inp inn wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3 wr2 wr1 wr0 clkc5 clkc4 clkc3 clkc2 clkc1 clkc0 clr
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0 q5 q4 q3 q2 q1 q0
+ qb5 qb4 qb3 qb2 qb1 qb0 dibulk_comparator_bank
* next-stage loads: the sequencer's valid gate and the DAC driver, about 5 fF on each output
Cop5 outp5 0 5f
Con5 outn5 0 5f
Cop4 outp4 0 5f
Con4 outn4 0 5f
Cop3 outp3 0 5f
Con3 outn3 0 5f
Cop2 outp2 0 5f
Con2 outn2 0 5f
Cop1 outp1 0 5f
Con1 outn1 0 5f
Cop0 outp0 0 5f
Con0 outn0 0 5f
Cq5 q5 0 2f
Cq4 q4 0 2f
Cq3 q3 0 2f
Cq2 q2 0 2f
Cq1 q1 0 2f
Cq0 q0 0 2f
.save v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.save v(clkc5) v(clkc4) v(clkc3) v(clkc2) v(clkc1) v(clkc0)
.save v(outp5) v(outp4) v(outp3) v(outp2) v(outp1) v(outp0)
.save v(outn5) v(outn4) v(outn3) v(outn2) v(outn1) v(outn0)
.tran 10p 3n
.control
* shell variables carry the search across runs (each run starts a new plot); pp keeps "[pulse]" from
* being read as an index of k
set worst = 0
set pp = "[pulse]"
let hv = $&vddc/2
set hvs = "$&hv"
set tworst = 0
foreach k 5 4 3 2 1 0
  * the active comparator's clock falls at 0.5 ns; the others stay flat at vdd
  alter @vck$k$pp = [ $&vddc 0 0.5n 50p 50p 10n 20n ]
  set lo = -0.0128
  set hi = 0.0128
  repeat 9
    let vd = ($lo + $hi)/2
    set vds = "$&vd"
    let vp = 0.6 + vd/2
    let vn = 0.6 - vd/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 10p 3n
    let qend = v(q$k)[length(v(q$k)) - 1]
    if qend > $&vddc/2
      set hi = "$vds"
    else
      set lo = "$vds"
    end
  end
  let th = ($lo + $hi)/2*1000
  echo "theta0_$k = $&th"
  let ath = abs(th)
  if ath > $worst
    set worst = "$&ath"
  end
  * decision times at the threshold +- 3.5 mV (1/4 LSB), the same comparator's clock still active
  foreach sg 1 -1
    let vd = ($lo + $hi)/2 + $sg*0.0035
    let vp = 0.6 + vd/2
    let vn = 0.6 - vd/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 2p 3n
    if $sg > 0
      meas tran td TRIG v(clkc$k) VAL=$hvs FALL=1 TARG v(outp$k) VAL=$hvs RISE=1
      set pol = p
    else
      meas tran td TRIG v(clkc$k) VAL=$hvs FALL=1 TARG v(outn$k) VAL=$hvs RISE=1
      set pol = n
    end
    let tdn = td*1e9
    echo "t_dec_$pol{$k}_ns = $&tdn"
    if tdn > $tworst
      set tworst = "$&tdn"
    end
  end
  alter @vck$k$pp = [ $&vddc $&vddc 0.5n 50p 50p 10n 20n ]
end
echo "theta0_max_mv = $worst"
echo "t_dec_max_ns = $tworst"
.endc
.end
