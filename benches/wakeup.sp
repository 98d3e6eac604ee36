* wakeup: the whole lane wakes from power-down twice in one run, with the clock running (transistors). pd is
* released first at tpd1, 3.3 ns into a conversion phase, with every well at avdd; after a second power-down
* of 80 ns, in which the wells float back toward avdd (at tt the trimmed wells come within about 50 mV of it)
* it is released again at tpd2, 1.5 ns into a track phase. A DC input
* in the middle of code 40; every comparator at trim code +15 (full scale, one sign), so all six wells that
* carry a code charge through the string's deepest tap at once (the heaviest load), and all thresholds move
* together. The post script (benches/wakeup_post.tcl) judges each release in its own window: the later of the
* first code after which every code stays within 1 LSB of the settled code, and the moment every well is
* within half a step of its settled voltage, both from that fall of pd; it prints both releases and
* t_first_ns, the later of the two. Each window is 250 ns: the 200 ns limit and five sampling instants more,
* which the reading needs to call a well settled.
.include benches/clock.inc
.param tper=10n
.param tpd1=35.3n
.param tpd2=371.5n
.param tpdh=285n
.param twin=250n
.param lsb=18.75m
Vavdd avdd 0 {vdd}
Vrefp refp_s 0 0.9
Rrefp refp_s vrefp 10
Vrefn refn_s 0 0.3
Rrefn refn_s vrefn 10
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
Vinp sp 0 {0.6+8.5*lsb/2}
Vinn sn 0 {0.6-8.5*lsb/2}
Rinp sp vinp 50
Rinn sn vinn 50
Vclk clk_s 0 PULSE({vdd} 0 {track_share*tper} 50p 50p {(1-track_share)*tper-50p} {tper})
Rclk clk_s clk 50
* power-down released in a conversion phase (clk low), raised again, released in a track phase (clk high)
Vpd pd_s 0 PWL(0 {vdd} {tpd1} {vdd} {tpd1+50p} 0 {tpdh} 0 {tpdh+50p} {vdd} {tpd2} {vdd} {tpd2+50p} 0)
Rpd pd_s pd 50
Vcal cal 0 0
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
.save v(clk) v(pd) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xl.wl5) v(xl.wl4) v(xl.wl3) v(xl.wl2) v(xl.wl1) v(xl.wl0)
+ v(xl.wr5) v(xl.wr4) v(xl.wr3) v(xl.wr2) v(xl.wr1) v(xl.wr0) v(xl.xtrim.tap14) v(xl.xtrim.tap15)
.tran 50p {tpd2+twin} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
let tap14 = v(xl.xtrim.tap14)
let tap15 = v(xl.xtrim.tap15)
wrdata wakeup.txt v(clk) v(pd) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xl.wl5) v(xl.wl4) v(xl.wl3) v(xl.wl2) v(xl.wl1) v(xl.wl0) v(xl.wr5) v(xl.wr4) v(xl.wr3) v(xl.wr2) v(xl.wr1) v(xl.wr0) tap14 tap15
.endc
.end
