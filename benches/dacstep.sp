* dacstep: the 16-unit step on both CDAC sides, driven by the sequencer's own DAC driver leaf (dibulk_seq_dacdrv),
* timed from the fired edge. Both samplers held open after phi_top falls, inputs at vcm; every group on vcm
* until the stage fires; then the driver takes group 16 off vcm and moves it up: the P side to vrefp (0.9 V, the
* transmission gate's hardest case, DR3), the N side to vrefn. The bank loads the top plates (inp = N side,
* inn = P side, as in the lane), held in reset. References and vcm through 10 ohm with the lane's 2 pF; the
* driver's rails through the sequencer's headers; fired through 50 ohm with a 50 ps edge, as the stage's flag.
* Figures: t_settle_ns, from fired crossing vdd/2 to the last moment the differential top-plate voltage
* (top_n - top_p, at the comparator) is more than 1/4 LSB there (3.5 mV) from its final value; t_start_ns, from
* fired to the replica's start of the next comparator (startb crossing vdd/2); start_margin_ns = t_start_ns -
* t_settle_ns (positive: the next comparator starts on a settled step); top_step_mv, the differential step.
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
* the stage's flag fires at 1.5 ns; the decision is up (fp rises with fired); converting, not cal
Vfd fd_s 0 PULSE(0 {vdd} 1.5n {tedge} {tedge} 100n 200n)
Rfd fd_s fired 50
* fp (the stage's "outp won" flag) rises with fired, as in the stage, where both are set from the same sensing
Vfp fp_s 0 PULSE(0 {vdd} 1.5n {tedge} {tedge} 100n 200n)
Rfp fp_s fp 50
Vcma cma_s 0 {vdd}
Rcma cma_s cmall 50
Vcmb cmb_s 0 0
Rcmb cmb_s cmallb 50
Vclb clb_s 0 {vdd}
Rclb clb_s calb 50
Vfz fz_s 0 0
Rfz fz_s frz 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlo lo_s lo 50
* the driver on the sequencer's rails
Xhg avdd 0 pd vg dibulk_seq_header
Xhd avdd 0 frz vdac dibulk_seq_header
* the 16-unit group: the replica MIM on avss (crb)
Xdr avdd vg vdac 0 vrefp frz fired fp cmall cmallb calb 0 cm5 up4 dn4 startb rep dibulk_seq_dacdrv
* next stage's start gate as the detector's load (sg = NOR(startb, fired) of a stage: about 4 fF)
Cstb startb 0 4f
* lane wire loads on the DAC controls
Cwup up4 0 5f
Cwdn dn4 0 5f
Cwcm cm5 0 5f
Xsp avdd 0 vinp vcm top_p phi_top phi_in bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 dibulk_sampler
Xsn avdd 0 vinn vcm top_n phi_top phi_in bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 dibulk_sampler
Xdp avdd 0 top_p bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vrefp vrefn vcm vrefp up4 lo lo lo lo
+ dn4 lo lo lo lo cm5 hi hi hi hi hi dibulk_cdac
Xdn avdd 0 top_n bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefn vrefp vcm vrefp up4 lo lo lo lo
+ dn4 lo lo lo lo cm5 hi hi hi hi hi dibulk_cdac
* the bank as load, held in reset (clkc high), latches cleared (clr high), wells on avdd
Xb avdd 0 top_n top_p avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd hi hi hi hi hi hi hi
+ op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0
+ dibulk_comparator_bank
.save v(avdd) v(top_p) v(top_n) v(fired) v(up4) v(dn4) v(cm5) v(startb) v(bpp5) v(bpn5) v(rep)
.tran 2p 4.5n
.control
run
meas tran vddv FIND v(avdd) AT=0.2n
let vh = vddv/2
let vd = v(top_n) - v(top_p)
meas tran vfin AVG vd FROM=4.3n TO=4.5n
meas tran vini FIND vd AT=1.4n
meas tran tfd WHEN v(fired)=vh RISE=1
meas tran tst WHEN v(startb)=vh FALL=1
meas tran tup WHEN v(up4)=vh RISE=1
meas tran tcm WHEN v(cm5)=vh FALL=1
let err = abs(vd - vfin)
meas tran tlast WHEN err=0.0035 CROSS=LAST
let t_settle_ns = (tlast - tfd)*1e9
let t_start_ns = (tst - tfd)*1e9
let start_margin_ns = t_start_ns - t_settle_ns
let t_drive_ns = (tup - tfd)*1e9
let t_cm_ns = (tcm - tfd)*1e9
let top_step_mv = (vfin - vini)*1e3
echo "t_settle_ns = $&t_settle_ns"
echo "t_start_ns = $&t_start_ns"
echo "start_margin_ns = $&start_margin_ns"
echo "top_step_mv = $&top_step_mv"
echo "t_drive_ns = $&t_drive_ns"
echo "t_cm_ns = $&t_cm_ns"
.endc
.end
