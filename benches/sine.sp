* sine: the whole lane converts 128 coherent samples of a 49.21875 MHz sine (63 cycles in 128 samples at
* 100 MS/s) at -1 dBFS (transistors). Figures: sndr_db (post script benches/sine_post.tcl, from the codes)
* and power_mw, the power that avdd and the three references (vrefp, vrefn, vcm) deliver, averaged over the
* 128 conversions.
.param fs_mhz=100
.include benches/clock.inc
.param tper={1u/fs_mhz}
.param t0={1.3*tper}
.param fin={63/128*fs_mhz*1meg}
* -1 dBFS of 1.2 Vpp differential: 0.6 * 10^(-1/20) = 0.53476 V peak differential, half on each side
.param apk=0.53476
.include spice/dibulk_sequencer.spice
.include spice/dibulk_trim_dac.spice
.include spice/dibulk_lane.spice
Vavdd avdd 0 {vdd}
Vrefp refp_s 0 0.9
Rrefp refp_s vrefp 10
Vrefn refn_s 0 0.3
Rrefn refn_s vrefn 10
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
* the phase puts the samples off the sine's zero crossings (any phase is coherent)
Vsinp sp 0 SIN(0.6 {apk/2} {fin} 0 0 17)
Vsinn sn 0 SIN(0.6 {-apk/2} {fin} 0 0 17)
Rinp sp vinp 50
Rinn sn vinn 50
* clock: low until the first track phase (one track phase before t0, so the operating point starts in conversion,
* where the bootstrap capacitor is being charged), then high for the track share (benches/clock.inc), low for the rest; t0 is the first sampling
* instant
Vclk clk_s 0 PULSE(0 {vdd} {t0-track_share*tper} 50p 50p {track_share*tper-50p} {tper})
Rclk clk_s clk 50
Vpd pd 0 0
Vcal cal 0 0
Vtrim trim 0 0
Xl avdd 0 vinp vinn vrefp vrefn vcm clk pd cal
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ d5 d4 d3 d2 d1 d0 dibulk_lane
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f
.save v(clk) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(avdd) i(vavdd) i(vrefp) i(vrefn) i(vvcm)
* the largest step, 50 ps, is 1/400 of the input's period and 1/40 of the track phase
.tran 50p {t0+131*tper} 0 50p
* power over conversions 2 .. 129 (the 128 that the post script judges)
.csparam tfrom={t0+1.7*tper}
.csparam tto={t0+129.7*tper}
.control
run
let pdel = -v(avdd)*i(vavdd) - 0.9*i(vrefp) - 0.3*i(vrefn) - 0.6*i(vvcm)
meas tran pwr_w avg pdel from=$&tfrom to=$&tto
let power_mw = pwr_w*1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
