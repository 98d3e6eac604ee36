* dacstep: each group's step on both CDAC sides in turn, driven by the sequencer's own DAC driver leaves
* (dibulk_seq_dacdrv) with the replica loads of spice/dibulk_sequencer.spice, each timed from its fired edge to the
* next comparator's clock. Both samplers held open after phi_top falls, inputs at vcm; every group on vcm until
* its stage fires; then its driver takes the group off vcm and moves it up: the P side to vrefp (0.9 V, the
* transmission gate's hardest case, DR3), the N side to vrefn. Groups 16, 8, 4, 2 and 1 fire 1.5 ns apart, the
* 16-unit group first. The bank loads the top plates (inp = N side, inn = P side, as in the lane), held in reset.
* Each replica node drives the next stage's clock gate (dibulk_seq_stage), whose clock output carries the load of
* a comparator's clock input (the tail switch and four reset gates, about 14 fF, and 6 fF of route). References
* and vcm through 10 ohm with the lane's 2 pF; the drivers' rails through the sequencer's headers; each fired and
* fp through 50 ohm with a 50 ps edge, as a stage's flags.
* Figures for each group k of 16, 8, 4, 2, 1 units (k = 5 .. 1): t_settle_gk_ns, from fired crossing vdd/2 to the
* last moment the differential top-plate voltage (top_n - top_p, at the comparator) is more than 1/4 LSB there
* (3.5 mV) from its settled value (its average 1.25 to 1.45 ns after that fired edge, before the next group
* moves); t_start_gk_ns, from fired to the next comparator's clock at vdd/2; start_margin_gk_ns = t_start_gk_ns -
* t_settle_gk_ns (positive: the next comparator starts on a settled step). start_margin_ns is the least of the
* five; t_settle_ns, t_start_ns, top_step_mv, t_drive_ns (fired to up at vdd/2) and t_cm_ns (fired to cm falling
* through vdd/2) are the 16-unit group's.
.param tedge=50p
Vdd avdd 0 {vdd}
Vrp vrp_s 0 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 0.3
Rrn vrn_s vrefn 10
Vcm vcm_s 0 0.6
Rcm vcm_s vcm 10
XCDP vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
XCDN vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
XCDC vcm 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
* inputs at vcm through 50 ohm (the samplers are held open)
Vin vin_s 0 0.6
Rinp vin_s vinp 50
Rinn vin_s vinn 50
* phases: phi_top falls at 0.5 ns, phi_in stays low (converting)
Vpt pt_s 0 PULSE({vdd} 0 0.5n {tedge} {tedge} 100n 200n)
Rpt pt_s phi_top 50
Vpi pi_s 0 0
Rpi pi_s phi_in 50
* the stages' flags: group k fires at tfk; every decision is up (fp rises with fired, from the same sensing)
.param tf5=1.5n tf4=3n tf3=4.5n tf2=6n tf1=7.5n
Vfd5 fd5_s 0 PULSE(0 {vdd} {tf5} {tedge} {tedge} 100n 200n)
Rfd5 fd5_s fired5 50
Rfp5 fd5_s fp5 50
Vfd4 fd4_s 0 PULSE(0 {vdd} {tf4} {tedge} {tedge} 100n 200n)
Rfd4 fd4_s fired4 50
Rfp4 fd4_s fp4 50
Vfd3 fd3_s 0 PULSE(0 {vdd} {tf3} {tedge} {tedge} 100n 200n)
Rfd3 fd3_s fired3 50
Rfp3 fd3_s fp3 50
Vfd2 fd2_s 0 PULSE(0 {vdd} {tf2} {tedge} {tedge} 100n 200n)
Rfd2 fd2_s fired2 50
Rfp2 fd2_s fp2 50
Vfd1 fd1_s 0 PULSE(0 {vdd} {tf1} {tedge} {tedge} 100n 200n)
Rfd1 fd1_s fired1 50
Rfp1 fd1_s fp1 50
Vcma cma_s 0 {vdd}
Rcma cma_s cmall 50
Vcmb cmb_s 0 0
Rcmb cmb_s cmallb 50
Vclb clb_s 0 {vdd}
Rclb clb_s calb 50
Vcl cl_s 0 0
Rcl cl_s cal 50
Vfz fz_s 0 0
Rfz fz_s frz 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlo lo_s lo 50
* the next stages' flags are cleared first, as in track
Vclr clr_s 0 PULSE({vdd} 0 1n {tedge} {tedge} 100n 200n)
Rclr clr_s clr 50
* the drivers on the sequencer's rails, with the sequencer's replica loads
Xhg avdd 0 pd vg dibulk_seq_header
Xhd avdd 0 frz vdac dibulk_seq_header
.include spice/dibulk_sequencer.spice
Xdr5 avdd vg vdac 0 frz fired5 fp5 cmall cmallb calb cm5 up4 dn4 rep5 cal dibulk_seq_dacdrv
Xdr4 avdd vg vdac 0 frz fired4 fp4 cmall cmallb calb cm4 up3 dn3 rep4 cal dibulk_seq_dacdrv
Xdr3 avdd vg vdac 0 frz fired3 fp3 cmall cmallb calb cm3 up2 dn2 rep3 cal dibulk_seq_dacdrv
Xdr2 avdd vg vdac 0 frz fired2 fp2 cmall cmallb calb cm2 up1 dn1 rep2 cal dibulk_seq_dacdrv
Xdr1 avdd vg vdac 0 frz fired1 fp1 cmall cmallb calb cm1 up0 dn0 rep1 cal dibulk_seq_dacdrv
Xrep 0 rep5 rep4 rep3 rep2 rep1 dibulk_seq_replicas
* the next stages' clock gates, their comparators idle (outputs low)
Xst4 avdd vg 0 clr lo lo rep5 fn4 clkc4 fpn4 dibulk_seq_stage
Xst3 avdd vg 0 clr lo lo rep4 fn3 clkc3 fpn3 dibulk_seq_stage
Xst2 avdd vg 0 clr lo lo rep3 fn2 clkc2 fpn2 dibulk_seq_stage
Xst1 avdd vg 0 clr lo lo rep2 fn1 clkc1 fpn1 dibulk_seq_stage
Xst0 avdd vg 0 clr lo lo rep1 fn0 clkc0 fpn0 dibulk_seq_stage
Cck4 clkc4 0 20f
Cck3 clkc3 0 20f
Cck2 clkc2 0 20f
Cck1 clkc1 0 20f
Cck0 clkc0 0 20f
* lane wire loads on the DAC controls
Cwup4 up4 0 5f
Cwup3 up3 0 5f
Cwup2 up2 0 5f
Cwup1 up1 0 5f
Cwup0 up0 0 5f
Cwdn4 dn4 0 5f
Cwdn3 dn3 0 5f
Cwdn2 dn2 0 5f
Cwdn1 dn1 0 5f
Cwdn0 dn0 0 5f
Cwcm5 cm5 0 5f
Cwcm4 cm4 0 5f
Cwcm3 cm3 0 5f
Cwcm2 cm2 0 5f
Cwcm1 cm1 0 5f
Xsp avdd 0 vinp vcm top_p phi_top phi_in bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 dibulk_sampler
Xsn avdd 0 vinn vcm top_n phi_top phi_in bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 dibulk_sampler
Xdp avdd 0 top_p bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vrefp vrefn vcm vrefp up4 up3 up2 up1 up0
+ dn4 dn3 dn2 dn1 dn0 cm5 cm4 cm3 cm2 cm1 hi dibulk_cdac
Xdn avdd 0 top_n bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefn vrefp vcm vrefp up4 up3 up2 up1 up0
+ dn4 dn3 dn2 dn1 dn0 cm5 cm4 cm3 cm2 cm1 hi dibulk_cdac
* the bank as load, held in reset (clkc high), latches cleared (clr high), wells on avdd
Xb avdd 0 top_n top_p avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd hi hi hi hi hi hi hi
+ op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0
+ dibulk_comparator_bank
.save v(avdd) v(top_p) v(top_n) v(fired5) v(fired4) v(fired3) v(fired2) v(fired1) v(up4) v(cm5)
+ v(clkc4) v(clkc3) v(clkc2) v(clkc1) v(clkc0)
.tran 2p 9n
.control
run
meas tran vddv FIND v(avdd) AT=0.2n
let vh = vddv/2
let vd = v(top_n) - v(top_p)
let margin_min = 10
let bad = 0
foreach g 5 4 3 2 1
  let c = $g - 1
  let tfd = -1
  let tlast = -1
  let tck = -1
  meas tran tfd WHEN v(fired$g)=vh RISE=1
  let ta = tfd + 1.25n
  let tb = tfd + 1.45n
  meas tran vfin AVG vd FROM=$&ta TO=$&tb
  let tw = tfd - 0.1n
  meas tran vini FIND vd AT=$&tw
  let err = abs(vd - vfin)*(time gt tfd)*(time lt tb)
  meas tran tlast WHEN err=0.0035 CROSS=LAST
  meas tran tck WHEN v(clkc$&c)=vh FALL=1
  if (tfd lt 0) or (tlast lt tfd) or (tck lt tfd)
    let bad = bad + 1
  end
  let settle = (tlast - tfd)*1e9
  let start = (tck - tfd)*1e9
  let margin = start - settle
  echo "t_settle_g{$g}_ns = $&settle"
  echo "t_start_g{$g}_ns = $&start"
  echo "start_margin_g{$g}_ns = $&margin"
  if margin lt margin_min
    let margin_min = margin
  end
  if $g eq 5
    let t_settle_ns = settle
    let t_start_ns = start
    let top_step_mv = (vfin - vini)*1e3
    meas tran tup WHEN v(up4)=vh RISE=1
    meas tran tcm WHEN v(cm5)=vh FALL=1
    let t_drive_ns = (tup - tfd)*1e9
    let t_cm_ns = (tcm - tfd)*1e9
  end
end
* a step whose flag, settling or next clock was not found is an error, not a figure
if bad gt 0
  echo "Error: dacstep found no fired edge, settling or next clock for $&bad group(s)"
  quit 1
end
echo "t_settle_ns = $&t_settle_ns"
echo "t_start_ns = $&t_start_ns"
echo "start_margin_ns = $&margin_min"
echo "top_step_mv = $&top_step_mv"
echo "t_drive_ns = $&t_drive_ns"
echo "t_cm_ns = $&t_cm_ns"
.endc
.end
