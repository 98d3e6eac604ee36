* dibulk_lane: one 6-bit 100 MS/s loop-unrolled SAR ADC lane, the hard macro that the calibration engine and the DSP see.
* Bottom-plate sampling on two binary MIM DACs with Vcm-based switching, six StrongARM comparators with
* n-well trim from a res_high_po string, asynchronous sequencer, bias and power-down.
* Buses are written with the bit index last: trim3_4 is bit 4 (sign) of comparator 3's code, d5 the MSB.
* Until the lane is drawn, the nets that cross it carry estimated wire loads (comments give the length).
.subckt dibulk_lane avdd avss vinp vinn vrefp vrefn vcm clk pd cal
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ d5 d4 d3 d2 d1 d0
* bias and power-down: clk_g follows clk unless pd; en_str = NOT pd
xbias avdd avss pd clk clk_g en_str dibulk_bias
* sequencer: phases, the asynchronous chain, DAC drivers, output register
xseq avdd avss pd en_str clk_g cal phi_top phi_in clr clkc5 clkc4 clkc3 clkc2 clkc1 clkc0
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
+ q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0
+ cm5 cm4 cm3 cm2 cm1 cm0 d5 d4 d3 d2 d1 d0 dibulk_sequencer
* samplers: the P side samples vinp, the N side vinn, onto their DACs' bottom plates
xsp avdd avss vinp vcm top_p phi_top phi_in bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 dibulk_sampler
xsn avdd avss vinn vcm top_n phi_top phi_in bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 dibulk_sampler
* DACs: one cell serves both sides; P: vrefa = vrefp, N: vrefa = vrefn; reference-switch wells on vrefp
xdp avdd avss top_p bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vrefp vrefn vcm vrefp up4 up3 up2 up1 up0
+ dn4 dn3 dn2 dn1 dn0 cm5 cm4 cm3 cm2 cm1 cm0 dibulk_cdac
xdn avdd avss top_n bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefn vrefp vcm vrefp up4 up3 up2 up1 up0
+ dn4 dn3 dn2 dn1 dn0 cm5 cm4 cm3 cm2 cm1 cm0 dibulk_cdac
* comparator bank: inp = N side's top plate, inn = P side's, so q = 1 means vinp > vinn
xbank avdd avss top_n top_p wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3 wr2 wr1 wr0
+ clkc5 clkc4 clkc3 clkc2 clkc1 clkc0 clr outp5 outp4 outp3 outp2 outp1 outp0
+ outn5 outn4 outn3 outn2 outn1 outn0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 dibulk_comparator_bank
* trim DAC: graded string and six sign-and-magnitude selectors onto the input pairs' wells
xtrim avdd avss en_str trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3 wr2 wr1 wr0 dibulk_trim_dac
* reference and vcm decoupling, one 32 x 32 um MIM (about 2.1 pF) each: the 16-unit step takes about 40 fC from
* a reference within a fraction of a nanosecond, more than a pin's bond wire can deliver, so the charge comes from
* here (a droop of about 20 mV, restored through the 10 ohm feed in about 0.1 ns)
xcdrp vrefp avss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xcdrn vrefn avss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xcdcm vcm avss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
* estimated wire loads (0.1 fF/um of metal 2): phases run about 80 um across both samplers; the DAC
* controls about 50 um across both DACs; the sampled top plates are loaded in the bank
cwphit phi_top avss 8f
cwphin phi_in avss 8f
cwup4 up4 avss 5f
cwup3 up3 avss 5f
cwup2 up2 avss 5f
cwup1 up1 avss 5f
cwup0 up0 avss 5f
cwdn4 dn4 avss 5f
cwdn3 dn3 avss 5f
cwdn2 dn2 avss 5f
cwdn1 dn1 avss 5f
cwdn0 dn0 avss 5f
cwcm5 cm5 avss 5f
cwcm4 cm4 avss 5f
cwcm3 cm3 avss 5f
cwcm2 cm2 avss 5f
cwcm1 cm1 avss 5f
cwcm0 cm0 avss 5f
.ends dibulk_lane
