* residue: the charge that one comparator's decision leaves on the floating top plates once it is reset, for
* both decisions (the lane's budget: at most 1/20 LSB each, so that the five earlier decisions of a conversion
* stay under 1/4 LSB at the last). Circuit: both samplers and both CDACs with the comparator bank, as the lane
* wires them (the bank's inp is the N side's top plate); comparator 5 is clocked through a driver like the
* sequencer's (benches/clkc_driver.inc), the other five held in reset; wells on avdd; the DAC stays on vcm.
* Two conversions: the first samples vinp - vinn = +3/4 LSB (comparator 5 decides q = 1), the second -3/4 LSB
* (q = 0). In each, comparator 5 starts 0.5 ns after the sampling instant (the sampling edges' share of the
* conversion), has 1.5 ns to decide and is reset; the residue is the change of v(top_n) - v(top_p) from just
* before its clock falls to 0.3 ns after its reset begins, when the next comparator would start. A residue is
* only read from a decision that was made: if comparator 5 did not decide as the input says in either
* conversion, the bench prints no residue_lsb, and the run fails.
* Prints alpha (held top-plate difference over input difference), residue_q1_lsb and residue_q0_lsb (signed, in
* LSB at the comparator: the change over alpha x 18.75 mV), residue_lsb (the larger magnitude), q_first and
* q_second (the decisions read from the SR latch: 1 and 0 expected).
.include benches/clkc_driver.inc
.include benches/clock.inc
.param tedge=50p
.param ttr={track_share*10n}
.csparam ttrv={ttr}
.param lsb=18.75m
* the input: +3/4 LSB differential in the first conversion, -3/4 LSB from the second track phase on
.param vd0={0.75*lsb}
Vdd avdd 0 {vdd}
* references and vcm: bench sources through 10 ohm, decoupled on chip as in the lane (2 pF MIM)
Vrp vrp_s 0 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 0.3
Rrn vrn_s vrefn 10
Vcm vcm_s 0 0.6
Rcm vcm_s vcm 10
XCDP vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
XCDN vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
XCDC vcm 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
Vip vip_s 0 PWL(0 {0.6+vd0/2} 11n {0.6+vd0/2} 11.05n {0.6-vd0/2})
Rip vip_s vinp 50
Vin vin_s 0 PWL(0 {0.6-vd0/2} 11n {0.6-vd0/2} 11.05n {0.6+vd0/2})
Rin vin_s vinn 50
* phases as the sample bench has them, period 10 ns, track phase ttr (benches/clock.inc): cm falls at 0,
* phi_top and phi_in rise at 0.1 ns; phi_top falls at ttr (the sampling instant), phi_in 0.1 ns later, cm
* rises 0.1 ns later
Vpt pt_s 0 PULSE(0 {vdd} 0.1n {tedge} {tedge} {ttr-0.15n} 10n)
Rpt pt_s phi_top 50
Vpi pi_s 0 PULSE(0 {vdd} 0.1n {tedge} {tedge} {ttr-0.05n} 10n)
Rpi pi_s phi_in 50
Vcmc cmc_s 0 PULSE({vdd} 0 0 {tedge} {tedge} {ttr+0.15n} 10n)
Rcmp cmc_s cmp 50
Rcmn cmc_s cmn 50
Vlo lo_s 0 0
Rlop lo_s lop 50
Rlon lo_s lon 50
* comparator 5's clock (high = reset): low from ttr + 0.5 ns for 1.5 ns of each period, through the driver
Vck ck_s 0 PULSE({vdd} 0 {ttr+0.5n} {tedge} {tedge} 1.45n 10n)
Rck ck_s ck 50
Ven en_s 0 {vdd}
Ren en_s en 50
Xdrv avdd 0 ck en clkc5 bench_clkc_driver
Vhd hd_s 0 {vdd}
Rhd hd_s hold 50
* SR latches cleared in track (clr high from 0.2 ns to ttr - 0.1 ns of each period)
Vcl cl_s 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {ttr-0.35n} 10n)
Rcl cl_s clr 50
Xsp avdd 0 vinp vcm top_p phi_top phi_in bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 dibulk_sampler
Xsn avdd 0 vinn vcm top_n phi_top phi_in bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 dibulk_sampler
Xdp avdd 0 top_p bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vrefp vrefn vcm vrefp lop lop lop lop lop lop lop lop lop lop
+ cmp cmp cmp cmp cmp cmp dibulk_cdac
Xdn avdd 0 top_n bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefn vrefp vcm vrefp lon lon lon lon lon lon lon lon lon lon
+ cmn cmn cmn cmn cmn cmn dibulk_cdac
Xb avdd 0 top_n top_p avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd clkc5 hold hold hold hold hold
+ clr op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0
+ dibulk_comparator_bank
* the sequencer's inputs on the comparator's outputs and latch: about 5 fF each
Cop op5 0 5f
Con on5 0 5f
Cq q5 0 5f
Cqb qb5 0 5f
.save v(top_p) v(top_n) v(q5) v(clkc5) v(vinp) v(vinn)
.tran 5p 19n
.control
run
let vd = v(top_n) - v(top_p)
* comparator 5's clock falls about ttr + 0.55 ns into each period and rises about ttr + 2.05 ns
let tb1 = $&ttrv + 0.45e-9
let ta1 = $&ttrv + 2.35e-9
let tb2 = tb1 + 10e-9
let ta2 = ta1 + 10e-9
meas tran vb1 FIND vd AT=$&tb1
meas tran va1 FIND vd AT=$&ta1
meas tran vb2 FIND vd AT=$&tb2
meas tran va2 FIND vd AT=$&ta2
meas tran qf FIND v(q5) AT=9n
meas tran qs FIND v(q5) AT=18.9n
meas tran vi1 FIND v(vinp) AT=$&ttrv
meas tran vn1 FIND v(vinn) AT=$&ttrv
let alpha = vb1/(vi1 - vn1)
let lsbc = alpha*18.75e-3
let r1 = (va1 - vb1)/lsbc
let r0 = (va2 - vb2)/lsbc
let rw = r1
if abs(r0) > abs(r1)
  let rw = r0
end
let rmax = abs(rw)
let q1 = 0
if qf > 0.9
  let q1 = 1
end
let q0 = 0
if qs > 0.9
  let q0 = 1
end
echo "alpha = $&alpha"
echo "residue_q1_lsb = $&r1"
echo "residue_q0_lsb = $&r0"
echo "q_first = $&q1"
echo "q_second = $&q0"
if q1 = 1
  if q0 = 0
    echo "residue_lsb = $&rmax"
  else
    echo "residue: comparator 5 said q = 1 for -3/4 LSB; no residue is read"
  end
else
  echo "residue: comparator 5 did not decide q = 1 for +3/4 LSB within 1.5 ns; no residue is read"
end
.endc
.end
