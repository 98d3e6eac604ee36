* dibulk_sequencer: phases, the asynchronous chain, the DAC drivers and the output register of the lane
* over small xschem leaves:
*   dibulk_seq_phases   always on (avdd): wake-up latches, phi_top, phi_in, cmall, clr, frz, cm0, and cvs, the
*                       start of stage 5
*   dibulk_seq_stage    one a comparator: valid sensing, fired flag, the flag fp (outp won); clkc = NAND(start,
*                       NOT fired), an always-on gate
*   dibulk_seq_dacdrv   one a DAC group (bits 5..1): cm, up (from NOT fp, fpb on avdd), dn (from NOT fp), and the
*                       replica node rep that starts the next comparator from the driver's own edge; with cal = 1
*                       that edge comes at the conversion start
*   dibulk_seq_dff      one a bit: the output register on clk_g rising, held low in power-down
*   dibulk_seq_header   high-Vt header with a clamp: vg (the logic, opened by pd) and vdac (the up/dn drivers,
*                       opened by frz = pd OR cal)
* Power-down: the gated rails are off and clamped to avss; every output that is high in power-down (clkc, clr,
* cm0) comes from the always-on phase generator or an always-on NAND whose start input (cvs, or a replica on vg)
* is low there; the outputs that are low (phi_top, phi_in, up, dn, d) come from always-on gates or are held by an
* NMOS to avss.
* A conversion starts only after a full track phase that began with the sequencer enabled (latches A and B).
* Calibration (cal = 1): the DAC is frozen and phi_top stays high, so the top plates sit on vcm and a decision's
* kick drains there instead of reaching the next comparator. Each DAC driver's edge (fdb) falls with cmall at the
* conversion start and every replica node rises at once, so the six comparators decide side by side, each with
* the whole phase for its decision near zero input.
.subckt dibulk_sequencer avdd avss pd en clk_g cal phi_top phi_in clr clkc5 clkc4 clkc3 clkc2 clkc1 clkc0
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
+ q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0
+ cm5 cm4 cm3 cm2 cm1 cm0 d5 d4 d3 d2 d1 d0
* rails: vg for the logic, vdac for the up/dn drivers
xhdr avdd avss pd vg dibulk_seq_header
xhdac avdd avss frz vdac dibulk_seq_header
* phases (always on)
xph avdd avss clk_g en pd cal phi_top phi_in cmall cmallb calb cm0 cvs clr frz dibulk_seq_phases
* the chain: stage 5 starts from cvs, a gate after cmall, about 60 ps after cm5 has risen; stage k-1 starts from
* driver k's replica node (rep k), which rises at the conversion start in calibration
xst5 avdd vg avss clr outp5 outn5 cvs fired5 clkc5 fp5 dibulk_seq_stage
xst4 avdd vg avss clr outp4 outn4 rep5 fired4 clkc4 fp4 dibulk_seq_stage
xst3 avdd vg avss clr outp3 outn3 rep4 fired3 clkc3 fp3 dibulk_seq_stage
xst2 avdd vg avss clr outp2 outn2 rep3 fired2 clkc2 fp2 dibulk_seq_stage
xst1 avdd vg avss clr outp1 outn1 rep2 fired1 clkc1 fp1 dibulk_seq_stage
xst0 avdd vg avss clr outp0 outn0 rep1 fired0 clkc0 fp0 dibulk_seq_stage
* DAC drivers: stage k moves group k (16, 8, 4, 2, 1 units for k = 5 .. 1) with up(k-1), dn(k-1)
xdr5 avdd vg vdac avss frz fired5 fp5 cmall cmallb calb cm5 up4 dn4 rep5 cal dibulk_seq_dacdrv
xdr4 avdd vg vdac avss frz fired4 fp4 cmall cmallb calb cm4 up3 dn3 rep4 cal dibulk_seq_dacdrv
xdr3 avdd vg vdac avss frz fired3 fp3 cmall cmallb calb cm3 up2 dn2 rep3 cal dibulk_seq_dacdrv
xdr2 avdd vg vdac avss frz fired2 fp2 cmall cmallb calb cm2 up1 dn1 rep2 cal dibulk_seq_dacdrv
xdr1 avdd vg vdac avss frz fired1 fp1 cmall cmallb calb cm1 up0 dn0 rep1 cal dibulk_seq_dacdrv
* replica loads of the five groups (dibulk_seq_replicas, below)
xrep avss rep5 rep4 rep3 rep2 rep1 dibulk_seq_replicas
* output register: D = qb, d = q (qi, NOT qb while converting, is the register's first stage only)
xff5 vg avss pd clk_g qb5 d5 qi5 dibulk_seq_dff
xff4 vg avss pd clk_g qb4 d4 qi4 dibulk_seq_dff
xff3 vg avss pd clk_g qb3 d3 qi3 dibulk_seq_dff
xff2 vg avss pd clk_g qb2 d2 qi2 dibulk_seq_dff
xff1 vg avss pd clk_g qb1 d1 qi1 dibulk_seq_dff
xff0 vg avss pd clk_g qb0 d0 qi0 dibulk_seq_dff
* estimated wire loads until the sequencer is drawn: 0.1 fF/um of metal 2, the length in each comment.
* The sequencer sits along the bank: each comparator's outp, outn, q, qb and clkc run about 60 um to its stage;
* clr, cmall, cmallb, calb and cal run along all six stages or five drivers (about 120 um); clk_g comes about
* 80 um from the bias and crosses the register; cvs runs about 20 um from the phase generator to stage 5.
cwclkg clk_g avss 8f
cwclr clr avss 12f
cwcvs cvs avss 2f
cwcmall cmall avss 10f
cwcmallb cmallb avss 10f
cwcalb calb avss 10f
cwcal cal avss 10f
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

* dibulk_seq_replicas: the replica load of each group, one MIM a group on its replica node rep k, which driver k
* charges from its own edge and stage k-1's clock gate reads. Each MIM is sized so that rep crosses that gate's
* threshold just after group k's step has settled to 1/4 LSB at the comparator, at every corner and crossing
* (DAC-step bench), the resistor and capacitor corners among them: with the kit's MIM low the replicas speed up
* while the steps do not; the larger steps settle later, so they take the larger MIMs: about 33, 26, 20, 11 and 3.8 fF.
* Each node also carries an estimated wire load: about 20 um of metal 2 from the driver to the next stage.
.subckt dibulk_seq_replicas avss rep5 rep4 rep3 rep2 rep1
xcr5 rep5 avss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
xcr4 rep4 avss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcr3 rep3 avss sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 MF=1 m=1
xcr2 rep2 avss sky130_fd_pr__cap_mim_m3_1 W=2.15 L=2.15 MF=1 m=1
xcr1 rep1 avss sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1 m=1
cwrep5 rep5 avss 2f
cwrep4 rep4 avss 2f
cwrep3 rep3 avss 2f
cwrep2 rep2 avss 2f
cwrep1 rep1 avss 2f
.ends dibulk_seq_replicas
