* dacstep: one CDAC side, its sampler held open, the 16-unit group stepped from vcm to vrefa = vrefp (0.9 V),
* the transmission gate's hardest case (the architecture's design review, DR3). The bank loads the top plate
* (inp on this side's top plate, inn on vcm, every comparator held in reset). Prints the time from up4 crossing
* avdd/2 to the last moment the top plate is more than 1/4 LSB at the comparator (3.5 mV) from its final value.
* References and vcm through 10 ohm with the lane's 2 pF on-chip decoupling; controls through 50 ohm, 50 ps edges.
.include spice/dibulk_comparator_bank.spice
.param tedge=50p
Vdd avdd 0 {vdd}
* references: bench sources through 10 ohm, decoupled as in the lane
Vrp vrp_s 0 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 0.3
Rrn vrn_s vrefn 10
Vcm vcm_s 0 0.6
Rcm vcm_s vcm 10
XCDP vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
XCDN vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
XCDC vcm 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
* input at vcm through 50 ohm (the sampler is held open)
Vin vin_s 0 0.6
Rin vin_s vin 50
* phases: phi_top falls at 0.5 ns, phi_in stays low (converting)
Vpt pt_s 0 PULSE({vdd} 0 0.5n {tedge} {tedge} 100n 200n)
Rpt pt_s phi_top 50
Vpi pi_s 0 0
Rpi pi_s phi_in 50
* cm5 falls at 1.5 ns, up4 rises 50 ps later (break before make); other groups stay on vcm
Vcm5 cm5_s 0 PULSE({vdd} 0 1.5n {tedge} {tedge} 100n 200n)
Rcm5 cm5_s cm5 50
Vup4 up4_s 0 PULSE(0 {vdd} 1.55n {tedge} {tedge} 100n 200n)
Rup4 up4_s up4 50
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlo lo_s lo 50
Xs avdd 0 vin vcm top phi_top phi_in bp5 bp4 bp3 bp2 bp1 bp0 dibulk_sampler
Xd avdd 0 top bp5 bp4 bp3 bp2 bp1 bp0 vrefp vrefn vcm vrefp up4 lo lo lo lo lo lo lo lo lo cm5 hi hi hi hi hi
+ dibulk_cdac
* the bank as load, held in reset (clkc high), latches cleared (clr high), wells on avdd
Xb avdd 0 top vcm avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd hi hi hi hi hi hi hi
+ op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0
+ dibulk_comparator_bank
.save v(top) v(up4) v(bp5)
.tran 2p 4.5n
.control
run
meas tran vfin AVG v(top) FROM=4.3n TO=4.5n
meas tran tup TRIG AT=0 TARG v(up4) VAL=0.9 RISE=1
let err = abs(v(top) - vfin)
meas tran tlast WHEN err=0.0035 CROSS=LAST
let t_settle_ns = (tlast - tup)*1e9
let step_mv = (vfin - v(top)[0])*1e3
echo "t_settle_ns = $&t_settle_ns"
echo "top_step_mv = $&step_mv"
.endc
.end
