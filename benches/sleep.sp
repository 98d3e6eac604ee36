* sleep: the whole lane in power-down with the clock running (transistors); the avdd current averaged over
* 200 ns after 200 ns of settling, from a transient (an operating point alone can hide a metastable latch),
* first with cal low (i_avdd_ua) and then, after cal rises at 400 ns and 200 ns more of settling, with cal high
* (i_avdd_cal_ua, 600 to 800 ns): dibulk_cal holds cal high through its search, and a power-down during
* calibration keeps it high.
* Inputs at mid-scale, references on, trim codes at +15 on every comparator (the string is off in
* power-down, so the code does not matter; full scale puts every selector's tree in a defined state).
* Also printed: the sequencer's gated rails (vg, the logic behind its high-Vt header; vdac, the DAC drivers),
* which must sit near 0 V (no gated driver fed backwards through an output), and the outputs d5..d0, each of
* which must lie within 10% of a rail (d_levels_bad counts those that do not).
.include benches/clock.inc
.param tper=10n
Vavdd avdd 0 {vdd}
Vrefp refp_s 0 0.9
Rrefp refp_s vrefp 10
Vrefn refn_s 0 0.3
Rrefn refn_s vrefn 10
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
Vinp sp 0 0.6
Vinn sn 0 0.6
Rinp sp vinp 50
Rinn sn vinn 50
Vclk clk_s 0 PULSE({vdd} 0 {track_share*tper} 50p 50p {(1-track_share)*tper-50p} {tper})
Rclk clk_s clk 50
Vpd pd_s 0 {vdd}
Rpd pd_s pd 50
Vcal cal_s 0 PWL(0 0 400n 0 400.05n {vdd})
Rcal cal_s cal 50
Vlo lo 0 0
Vhi hi 0 {vdd}
.include spice/dibulk_sequencer.spice
.include spice/dibulk_trim_dac.spice
.include spice/dibulk_lane.spice
Xl avdd 0 vinp vinn vrefp vrefn vcm clk pd cal
+ lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi
+ d5 d4 d3 d2 d1 d0 dibulk_lane
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f
.save i(vavdd) v(avdd) v(xl.xseq.vg) v(xl.xseq.vdac) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.tran 50p 800n 0 100p
.control
run
meas tran iavg avg i(vavdd) from=200n to=400n
let i_avdd_ua = -iavg*1e6
echo "i_avdd_ua = $&i_avdd_ua"
meas tran iavgc avg i(vavdd) from=600n to=800n
let i_avdd_cal_ua = -iavgc*1e6
echo "i_avdd_cal_ua = $&i_avdd_cal_ua"
meas tran vgmax MAX v(xl.xseq.vg) from=200n to=400n
meas tran vdmax MAX v(xl.xseq.vdac) from=200n to=400n
let vg_off_v = vgmax
let vdac_off_v = vdmax
echo "vg_off_v = $&vg_off_v"
echo "vdac_off_v = $&vdac_off_v"
meas tran vddv FIND v(avdd) AT=300n
let dbad = 0
let dmax = 0
foreach k 5 4 3 2 1 0
  meas tran dlo MIN v(d$k) from=200n to=400n
  meas tran dhi MAX v(d$k) from=200n to=400n
  if (dhi gt 0.1*vddv) and (dlo lt 0.9*vddv)
    let dbad = dbad + 1
  end
  if dhi gt dmax
    let dmax = dhi
  end
end
let d_max_v = dmax
echo "d_max_v = $&d_max_v"
echo "d_levels_bad = $&dbad"
.endc
.end
