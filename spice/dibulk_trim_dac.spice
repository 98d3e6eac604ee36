* dibulk_trim_dac: the bulk trim DAC. One graded res_high_po string (dibulk_trim_string) shared by six
* well selectors (dibulk_trim_select), one per comparator. Comparator K takes trimK_4 (sign, 1 for v < 0) and
* trimK_3 .. trimK_0 (magnitude) and drives its wells wlK and wrK. en_str high turns the string on; with it
* low every tap floats to avdd and so does every well.
* Until the trim DAC is drawn, each tap line that runs past the six selectors is an estimated wire load:
* about 100 um of metal 2 at 0.1 fF/um, 10 fF a tap.
.subckt dibulk_trim_dac avdd avss en_str trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2
+ trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_4
+ trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3
+ wr2 wr1 wr0
xstr avdd avss en_str tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 dibulk_trim_string
xsel0 avdd avss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 wl0 wr0 dibulk_trim_select
xsel1 avdd avss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 wl1 wr1 dibulk_trim_select
xsel2 avdd avss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 wl2 wr2 dibulk_trim_select
xsel3 avdd avss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 wl3 wr3 dibulk_trim_select
xsel4 avdd avss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 wl4 wr4 dibulk_trim_select
xsel5 avdd avss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 wl5 wr5 dibulk_trim_select
* estimated wire loads of the tap lines (removed once the trim DAC is drawn and extracted)
cwtap1 tap1 avss 10f
cwtap2 tap2 avss 10f
cwtap3 tap3 avss 10f
cwtap4 tap4 avss 10f
cwtap5 tap5 avss 10f
cwtap6 tap6 avss 10f
cwtap7 tap7 avss 10f
cwtap8 tap8 avss 10f
cwtap9 tap9 avss 10f
cwtap10 tap10 avss 10f
cwtap11 tap11 avss 10f
cwtap12 tap12 avss 10f
cwtap13 tap13 avss 10f
cwtap14 tap14 avss 10f
cwtap15 tap15 avss 10f
.ends dibulk_trim_dac
