* sample: both samplers and both CDACs with the comparator bank as their load; 128 coherent samples of the held
* differential top-plate voltage v(top_n) - v(top_p) (= alpha * (vinp - vinn), the bank's inp - inn) for a
* 49.21875 MHz (63/128 of 100 MHz) input at -1 dBFS. The comparators are held in reset (clkc high, clr high,
* wells on avdd) and the DAC stays on vcm (up/dn low), so the record is the front end's alone.
* Writes samples.txt (index, volts) in the run folder; benches/sample_post.tcl prints sfdr_dbc from it.
* Also prints p_samplers_mw: the avdd power of both samplers (their own supply source) over the record.
.include benches/clock.inc
.param tedge=50p
.param ttr={track_share*10n}
.csparam ttrv={ttr}
.param fin=49.21875e6
* -1 dBFS of 1.2 Vpp differential: 0.6*10^(-1/20) V peak differential, half on each side
.param apk={0.3*pow(10, -1/20)}
Vdd avdd 0 {vdd}
Vdds avdds 0 {vdd}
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
* differential input, each side through 50 ohm
Vip vip_s 0 SIN(0.6 {apk} {fin})
Rip vip_s vinp 50
Vin vin_s 0 SIN(0.6 {-apk} {fin})
Rin vin_s vinn 50
* phases, period 10 ns, track phase ttr (benches/clock.inc): at track start cm falls (0 ns), then phi_top and
* phi_in rise (0.1 ns); at ttr phi_top falls (the sampling instant), phi_in 0.1 ns later, cm rises 0.1 ns later
Vpt pt_s 0 PULSE(0 {vdd} 0.1n {tedge} {tedge} {ttr-0.15n} 10n)
Rpt pt_s phi_top 50
Vpi pi_s 0 PULSE(0 {vdd} 0.1n {tedge} {tedge} {ttr-0.05n} 10n)
Rpi pi_s phi_in 50
Vcmc cmc_s 0 PULSE({vdd} 0 0 {tedge} {tedge} {ttr+0.15n} 10n)
Rcmp cmc_s cmp 50
Rcmn cmc_s cmn 50
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlop lo_s lop 50
Rlon lo_s lon 50
Xsp avdds 0 vinp vcm top_p phi_top phi_in bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 dibulk_sampler
Xsn avdds 0 vinn vcm top_n phi_top phi_in bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 dibulk_sampler
* P side: vrefa = vrefp, vrefb = vrefn; N side the reverse; vnw on vrefp
Xdp avdd 0 top_p bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vrefp vrefn vcm vrefp lop lop lop lop lop lop lop lop lop lop
+ cmp cmp cmp cmp cmp cmp dibulk_cdac
Xdn avdd 0 top_n bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefn vrefp vcm vrefp lon lon lon lon lon lon lon lon lon lon
+ cmn cmn cmn cmn cmn cmn dibulk_cdac
* the bank: inp = N side's top plate, inn = P side's; held in reset, latches cleared, wells on avdd
Xb avdd 0 top_n top_p avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd hi hi hi hi hi hi hi
+ op5 op4 op3 op2 op1 op0 on5 on4 on3 on2 on1 on0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0
+ dibulk_comparator_bank
* 3 settling cycles, then 128 samples, each 2 ns after the clock falls
.param nsettle=3
.param nsamp=128
.save v(top_p) v(top_n) i(vdds) v(avdds)
.tran 100p 1316n
.control
run
let vd = v(top_n) - v(top_p)
meas tran qs INTEG i(vdds) FROM=30n TO=1310n
meas tran vsup AVG v(avdds) FROM=30n TO=1310n
let p_samplers_mw = -qs*vsup/1280e-9*1e3
echo "p_samplers_mw = $&p_samplers_mw"
echo "# sample bench: index, v(top_n) - v(top_p) in volts, 2 ns after each clock fall" > samples.txt
let k = 0
while k < 128
  let ts = (3 + k)*10e-9 + 2e-9 + $&ttrv
  meas tran vs FIND vd AT=$&ts
  echo "$&k $&vs" >> samples.txt
  let k = k + 1
end
.endc
.end
