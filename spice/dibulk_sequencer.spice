* dibulk_sequencer: phases, the asynchronous chain, the DAC drivers and the output register of the lane
* over small xschem leaves:
*   dibulk_seq_phases   always on (avdd): wake-up latches, phi_top, phi_in, cmall, cv, clr, frz, cm0
*   dibulk_seq_stage    one a comparator: valid sensing, fired flag, the flag fp (outp won), start gate; clkc from an
*                       always-on NAND
*   dibulk_seq_dacdrv   one a DAC group (bits 5..1): cm, up (from NOT fp, fpb on avdd), dn (from NOT fp), and the
*                       replica that starts the next comparator from the driver's own edge: its MIM (plate crb) is
*                       tied to avss for the 16-unit group and to the replica node (rep, no load) for the groups of
*                       8, 4, 2 and 1 units, whose smaller steps settle sooner
*   dibulk_seq_dff      one a bit: the output register on clk_g rising, held low in power-down
*   dibulk_seq_header   high-Vt header with a clamp: vg (the logic, opened by pd) and vdac (the up/dn drivers,
*                       opened by frz = pd OR cal)
* Power-down: the gated rails are off and clamped to avss; every output that is high in power-down (clkc, clr,
* cm0) comes from the always-on phase generator or an always-on NAND whose other input (cv) is low there; the
* outputs that are low (phi_top, phi_in, up, dn, d) come from always-on gates or are held by an NMOS to avss.
* A conversion starts only after a full track phase that began with the sequencer enabled (latches A and B).
* vrefp feeds the replicas only (one lvt PMOS each), through the lane's reference route.
.subckt dibulk_sequencer avdd avss pd en clk_g cal vrefp phi_top phi_in clr clkc5 clkc4 clkc3 clkc2 clkc1 clkc0
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
+ q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0
+ cm5 cm4 cm3 cm2 cm1 cm0 d5 d4 d3 d2 d1 d0
* rails: vg for the logic, vdac for the up/dn drivers
xhdr avdd avss pd vg dibulk_seq_header
xhdac avdd avss frz vdac dibulk_seq_header
* phases (always on)
xph avdd avss clk_g en pd cal phi_top phi_in cmall cmallb calb cm0 cvb cv clr frz dibulk_seq_phases
* the chain: stage 5 starts from the phase generator (cvb, one gate after cmall), and its clock also waits for cv,
* a gate later, so the first comparator starts after cm5 has risen; stage k-1 starts from driver k's replica
* (startb k-1)
xst5 avdd vg avss cv clr outp5 outn5 cvb fired5 clkc5 fp5 dibulk_seq_stage
xst4 avdd vg avss cv clr outp4 outn4 startb4 fired4 clkc4 fp4 dibulk_seq_stage
xst3 avdd vg avss cv clr outp3 outn3 startb3 fired3 clkc3 fp3 dibulk_seq_stage
xst2 avdd vg avss cv clr outp2 outn2 startb2 fired2 clkc2 fp2 dibulk_seq_stage
xst1 avdd vg avss cv clr outp1 outn1 startb1 fired1 clkc1 fp1 dibulk_seq_stage
xst0 avdd vg avss cv clr outp0 outn0 startb0 fired0 clkc0 fp0 dibulk_seq_stage
* DAC drivers: stage k moves group k (16, 8, 4, 2, 1 units for k = 5 .. 1) with up(k-1), dn(k-1)
xdr5 avdd vg vdac avss vrefp frz fired5 fp5 cmall cmallb calb avss cm5 up4 dn4 startb4 rep5 dibulk_seq_dacdrv
xdr4 avdd vg vdac avss vrefp frz fired4 fp4 cmall cmallb calb rep4 cm4 up3 dn3 startb3 rep4 dibulk_seq_dacdrv
xdr3 avdd vg vdac avss vrefp frz fired3 fp3 cmall cmallb calb rep3 cm3 up2 dn2 startb2 rep3 dibulk_seq_dacdrv
xdr2 avdd vg vdac avss vrefp frz fired2 fp2 cmall cmallb calb rep2 cm2 up1 dn1 startb1 rep2 dibulk_seq_dacdrv
xdr1 avdd vg vdac avss vrefp frz fired1 fp1 cmall cmallb calb rep1 cm1 up0 dn0 startb0 rep1 dibulk_seq_dacdrv
* output register: D = qb, d = q (qi, NOT qb while converting, is the register's first stage only)
xff5 vg avss pd clk_g qb5 d5 qi5 dibulk_seq_dff
xff4 vg avss pd clk_g qb4 d4 qi4 dibulk_seq_dff
xff3 vg avss pd clk_g qb3 d3 qi3 dibulk_seq_dff
xff2 vg avss pd clk_g qb2 d2 qi2 dibulk_seq_dff
xff1 vg avss pd clk_g qb1 d1 qi1 dibulk_seq_dff
xff0 vg avss pd clk_g qb0 d0 qi0 dibulk_seq_dff
* estimated wire loads until the sequencer is drawn: 0.1 fF/um of metal 2, the length in each comment.
* The sequencer sits along the bank: each comparator's outp, outn, q, qb and clkc run about 60 um to its stage;
* clr, cv, cmall, cmallb and calb run along all six stages or five drivers (about 120 um); clk_g comes about
* 80 um from the bias and crosses the register.
cwclkg clk_g avss 8f
cwclr clr avss 12f
cwcv cv avss 12f
cwcmall cmall avss 10f
cwcmallb cmallb avss 10f
cwcalb calb avss 10f
cwck5 clkc5 avss 6f
cwck4 clkc4 avss 6f
cwck3 clkc3 avss 6f
cwck2 clkc2 avss 6f
cwck1 clkc1 avss 6f
cwck0 clkc0 avss 6f
cwop5 outp5 avss 6f
cwop4 outp4 avss 6f
cwop3 outp3 avss 6f
cwop2 outp2 avss 6f
cwop1 outp1 avss 6f
cwop0 outp0 avss 6f
cwon5 outn5 avss 6f
cwon4 outn4 avss 6f
cwon3 outn3 avss 6f
cwon2 outn2 avss 6f
cwon1 outn1 avss 6f
cwon0 outn0 avss 6f
cwq5 q5 avss 6f
cwq4 q4 avss 6f
cwq3 q3 avss 6f
cwq2 q2 avss 6f
cwq1 q1 avss 6f
cwq0 q0 avss 6f
cwqb5 qb5 avss 6f
cwqb4 qb4 avss 6f
cwqb3 qb3 avss 6f
cwqb2 qb2 avss 6f
cwqb1 qb1 avss 6f
cwqb0 qb0 avss 6f
.ends dibulk_sequencer
