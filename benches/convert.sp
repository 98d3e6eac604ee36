* convert: the whole lane converts a 64-code staircase, two samples a code, at fs_mhz (transistors).
* Sources: inputs and clock through 50 ohm with 50 ps edges, references and vcm through 10 ohm, trim codes 0,
* cal and pd low. The post script (benches/convert_post.tcl) reads convert.txt and prints missing_codes
* and max_error_lsb.
.param fs_mhz=100
.include benches/clock.inc
.param tper={1u/fs_mhz}
.param t0={1.3*tper}
.param lsb=18.75m
.include spice/dibulk_sequencer.spice
.include spice/dibulk_trim_dac.spice
.include spice/dibulk_lane.spice
.include benches/stair.inc
Vavdd avdd 0 {vdd}
Vrefp refp_s 0 0.9
Rrefp refp_s vrefp 10
Vrefn refn_s 0 0.3
Rrefn refn_s vrefn 10
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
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
* the outputs drive the calibration engine's inputs and the lane's output pins: about 5 fF each
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f
.save v(clk) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* the largest step, 50 ps, is 1/400 of the input's period and 1/40 of the track phase
.tran 50p {t0+131*tper} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(clk) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
