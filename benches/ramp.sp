* ramp: the wells against the input pairs' sources over a supply ramp, decisions at full-scale trim codes,
* power-down and wake-up (the design review, DR7). Circuit: the comparator bank, the trim DAC and the bias.
* avdd rises from 0 to vdd in 1 us with pd low and clk running (100 MHz, high for the track share of benches/clock.inc, through 50 ohm, 50 ps
* edges); 20 decisions follow with the inputs at vcm and every comparator at a full-scale code
* (comparators 5, 3, 1 at +15, 4, 2, 0 at -15); then pd is high for 100 ns and low again (wake-up) and the run
* goes on for 200 ns. Each comparator is clocked from the bias's clk_g through its own driver like the
* sequencer's (benches/clkc_driver.inc), so it sees the lane's clock edge and its coupling into the tail; the
* driver holds it in reset while pd is high (en_str low), as the sequencer does. A comparator decides at the
* start of each conversion phase and holds its decision for the whole phase (the longest a tail stays up).
* The SR latches' clear is tied to clk_g (high = track). vcm is the bench's, 0.6 V through 10 ohm, with 300 fF of top plates on each input
* through 50 ohm. Trim bits at 1 follow avdd through 50 ohm (the calibration logic's outputs), bits at 0 are
* on avss through 50 ohm.
* Prints forward_bias_v: the most that any input pair's source (tail) rises above its wells wl or wr over
* the whole run; well_settle_ns: the time after pd falls until wr0 (tap 15; all six trimmed wells are on tap 15) is
* within half a code step of its final value (half a step = tap 15's drop / 30).
.include $ROOT/spice/dibulk_trim_dac.spice
.include $ROOT/benches/clkc_driver.inc
.include $ROOT/benches/clock.inc
.param tramp=1u tpd=1.2u tpd2=1.3u tend=1.5u
Vdd avdd 0 PWL(0 0 {tramp} {vdd})
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Rip vcm inp 50
Rin vcm inn 50
Cip inp 0 300f
Cin inn 0 300f
Vck ck 0 PULSE({vdd} 0 {track_share*10n} 50p 50p {(1-track_share)*10n-50p} 10n)
Rck ck clk 50
Vpd pdsrc 0 PWL(0 0 {tpd} 0 {tpd+50p} {vdd} {tpd2} {vdd} {tpd2+50p} 0)
Rpd pdsrc pd 50
Xbias avdd 0 pd clk clk_g en_str dibulk_bias
* trim codes: +15 = sign 0, magnitude 1111; -15 = sign 1, magnitude 1111. Every magnitude bit is 1.
Rt5s trim5_4 0 50
Rt4s trim4_4 avdd 50
Rt3s trim3_4 0 50
Rt2s trim2_4 avdd 50
Rt1s trim1_4 0 50
Rt0s trim0_4 avdd 50
Rmag avdd mag 50
Xt avdd 0 en_str trim0_4 mag mag mag mag trim1_4 mag mag mag mag trim2_4 mag mag mag mag
+ trim3_4 mag mag mag mag trim4_4 mag mag mag mag trim5_4 mag mag mag mag
+ wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3 wr2 wr1 wr0 dibulk_trim_dac
Xd5 avdd 0 clk_g en_str clkc5 bench_clkc_driver
Xd4 avdd 0 clk_g en_str clkc4 bench_clkc_driver
Xd3 avdd 0 clk_g en_str clkc3 bench_clkc_driver
Xd2 avdd 0 clk_g en_str clkc2 bench_clkc_driver
Xd1 avdd 0 clk_g en_str clkc1 bench_clkc_driver
Xd0 avdd 0 clk_g en_str clkc0 bench_clkc_driver
Xb avdd 0 inp inn wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3 wr2 wr1 wr0 clkc5 clkc4 clkc3 clkc2 clkc1 clkc0 clk_g
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0 q5 q4 q3 q2 q1 q0
+ qb5 qb4 qb3 qb2 qb1 qb0 dibulk_comparator_bank
* next-stage loads: the sequencer's valid gate and SR-latch inputs, about 5 fF each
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
.save v(avdd) v(wl5) v(wl4) v(wl3) v(wl2) v(wl1) v(wl0) v(wr5) v(wr4) v(wr3) v(wr2) v(wr1) v(wr0)
+ v(xb.xc5.tail) v(xb.xc4.tail) v(xb.xc3.tail) v(xb.xc2.tail) v(xb.xc1.tail) v(xb.xc0.tail) v(q0) v(q5)
.tran 0.2n 1.5u
.control
run
let fb = vector(12)
let fb[0] = vecmax(v(xb.xc5.tail) - v(wl5))
let fb[1] = vecmax(v(xb.xc4.tail) - v(wl4))
let fb[2] = vecmax(v(xb.xc3.tail) - v(wl3))
let fb[3] = vecmax(v(xb.xc2.tail) - v(wl2))
let fb[4] = vecmax(v(xb.xc1.tail) - v(wl1))
let fb[5] = vecmax(v(xb.xc0.tail) - v(wl0))
let fb[6] = vecmax(v(xb.xc5.tail) - v(wr5))
let fb[7] = vecmax(v(xb.xc4.tail) - v(wr4))
let fb[8] = vecmax(v(xb.xc3.tail) - v(wr3))
let fb[9] = vecmax(v(xb.xc2.tail) - v(wr2))
let fb[10] = vecmax(v(xb.xc1.tail) - v(wr1))
let fb[11] = vecmax(v(xb.xc0.tail) - v(wr0))
let fbmax = vecmax(fb)
echo "forward_bias_v = $&fbmax"
meas tran wlfinal find v(wr0) at=1.5u
meas tran vddfinal find v(avdd) at=1.5u
let halfstep = (vddfinal - wlfinal)/30
let thr = wlfinal + halfstep
meas tran tsettle when v(wr0)=thr td=1.3u cross=last
let tset = (tsettle - 1.3e-6)*1e9
echo "well_settle_ns = $&tset"
let hs = halfstep*1e3
echo "half_step_well_mv = $&hs"
.endc
.end
