* comparator: dibulk_comparator alone at one corner (schematic, nominal devices).
* Circuit as the lane drives it: clk from a driver like the sequencer's comparator-clock gate (PMOS 1.5/0.15 up,
* a stack of NMOS 1.5/0.15, 1.5/0.15 and 4/0.15 down, here on its own supply so that its current is not the
* comparator's), its input from a 50 ps edge through 50 ohm; each input from a source through 50 ohm into
* 300 fF (the top plates) and a 0 V source that measures the comparator's own input current; wl and wr from
* sources through 9 kohm (a tap's Thevenin resistance) with 0.5 pF to avdd (the selector's well capacitor);
* 5 fF on each of outp, outn, q, qb (the sequencer's valid gate and DAC driver). clr clears the SR latch
* before each decision. The comparator starts in reset (clk high) from its operating point; clk falls at
* 1.0 ns (evaluate) and rises at 3.5 ns (reset).
* Prints, at the corner:
*   t_p3p5_ns, t_n3p5_ns, t_p10p5_ns, t_n10p5_ns, t_p24p6_ns, t_n24p6_ns: decision time, clk (the
*     comparator's pin) falling through vdd/2 to outp (positive input) or outn (negative) rising through vdd/2
*   t_path_ns: the worst path of a conversion, t(3.5) + t(10.5) + 4 t(24.6), each the slower polarity
*   theta0_mv: threshold with both wells on avdd; theta_wl_mv, theta_wr_mv: with wl (or wr) at
*     avdd - 0.28 V; dtheta_dvwl, dtheta_dvwr: the threshold's shift over the well drop (mV per mV);
*     thresholds by bisection (12 decisions over +-100 mV, 49 uV), each the first decision from reset
*   cin_p_ff, cin_n_ff: input capacitance a side while deciding (+3.5 mV input): the extra charge that
*     each input draws when both inputs ramp by +20 mV/ns in common mode through the decision, divided by
*     the ramp at the pin, from clk falling to the decision
*   e_fj: energy from avdd for one decision (+3.5 mV) and its reset, 0.9 ns to 4.9 ns
*   tail_over_mv: the most that the tail rises above avdd over that cycle (both clock edges)
*   fwd_bias_v: the most that the tail (the pair's source) rises above wl with wl at avdd - 0.28 V, over the
*     bisection's decisions (evaluate phase only; the reset edge is in tail_over_mv)
*   sr_q_end_v, sr_qb_min_v, sr_q_max_v, sr_outp_max_v: the SR latch against the losing side's plateau, in one
*     decision 50 uV below theta0 (outn wins, q must stay 0): q at the end, the lowest qb and the highest q over
*     the decision, and the highest level of the losing output outp (its plateau before outn wins)
* The comparator's own netlist: the bank, not the comparator, is the configuration's drawn cell.
.include $ROOT/build/xschem/dibulk_comparator.spice
.param vd=0 wdl=0 wdr=0 ramp=0
.csparam vddc={vdd}
Vdd avdd 0 {vdd}
Vdr vdr 0 {vdd}
* clock driver (high = reset): input edge through 50 ohm, output loaded by its route
Vck ck 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 20n)
Rck ck cki 50
XDP clk cki vdr vdr sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XDN1 clk cki dx1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XDN2 dx1 vdr dx2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 mult=1 m=1
XDN3 dx2 vdr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Cck clk 0 3f
* clr: high (clear) until 0.7 ns, then low through the decision
Vcl cl 0 PULSE({vdd} 0 0.7n 50p 50p 10n 20n)
Rcl cl clr 50
* inputs: differential vd around 0.6 V; ramp (V/s) in common mode from 1.0 ns for the capacitance
Vip sp 0 PWL(0 {0.6+vd/2} 1n {0.6+vd/2} 5n {0.6+vd/2+ramp*4n})
Vin sn 0 PWL(0 {0.6-vd/2} 1n {0.6-vd/2} 5n {0.6-vd/2+ramp*4n})
Rip sp tp 50
Rin sn tn 50
Cip tp 0 300f
Cin tn 0 300f
Vmp tp inp 0
Vmn tn inn 0
* wells: a tap through its Thevenin resistance, the selector's well capacitor to avdd
Vwl swl 0 {vdd-wdl}
Vwr swr 0 {vdd-wdr}
Rwl swl wl 9k
Rwr swr wr 9k
Cwl wl avdd 0.5p
Cwr wr avdd 0.5p
Xc avdd 0 inp inn wl wr clk outp outn clr q qb dibulk_comparator
Cop outp 0 5f
Con outn 0 5f
Cq q 0 5f
Cqb qb 0 5f
.ic v(wl)={vdd-wdl} v(wr)={vdd-wdr}
.control
set ngbehavior=hsa
option interp
let hv = vddc/2
* ---- decision times ----
foreach vv 0.0035 -0.0035 0.0105 -0.0105 0.0246 -0.0246
  alterparam vd = $vv
  reset
  tran 2p 3.4n 0 2p
  if $vv > 0
    meas tran td TRIG v(clk) VAL=$&hv FALL=1 TARG v(outp) VAL=$&hv RISE=1
  else
    meas tran td TRIG v(clk) VAL=$&hv FALL=1 TARG v(outn) VAL=$&hv RISE=1
  end
  set td$vv = "$&td"
  destroy all
end
let tp35 = $td0.0035*1e9
let tn35 = $td-0.0035*1e9
let tp105 = $td0.0105*1e9
let tn105 = $td-0.0105*1e9
let tp246 = $td0.0246*1e9
let tn246 = $td-0.0246*1e9
echo "t_p3p5_ns = $&tp35"
echo "t_n3p5_ns = $&tn35"
echo "t_p10p5_ns = $&tp105"
echo "t_n10p5_ns = $&tn105"
echo "t_p24p6_ns = $&tp246"
echo "t_n24p6_ns = $&tn246"
let tpath = max(tp35, tn35) + max(tp105, tn105) + 4*max(tp246, tn246)
echo "t_path_ns = $&tpath"
* ---- energy, tail overshoot and input capacitance at +3.5 mV ----
alterparam vd = 0.0035
alterparam ramp = 0
reset
tran 2p 5n 0 2p
meas tran tdc TRIG v(clk) VAL=$&hv FALL=1 TARG v(outp) VAL=$&hv RISE=1
meas tran tck WHEN v(clk)=$&hv FALL=1
let tend = tck + tdc
meas tran q0p integ i(vmp) from=$&tck to=$&tend
meas tran q0n integ i(vmn) from=$&tck to=$&tend
meas tran v0p find v(inp) at=$&tend
meas tran v0n find v(inn) at=$&tend
meas tran u0p find v(inp) at=$&tck
meas tran u0n find v(inn) at=$&tck
meas tran ech integ i(vdd) from=0.9n to=4.9n
let etot = -ech*vddc*1e15
echo "e_fj = $&etot"
let ov = v(xc.tail) - v(avdd)
meas tran ovmax max ov from=0.5n to=5n
let ovmv = ovmax*1e3
echo "tail_over_mv = $&ovmv"
set tcks = "$&tck"
set tends = "$&tend"
set q0ps = "$&q0p"
set q0ns = "$&q0n"
set v0ps = "$&v0p"
set v0ns = "$&v0n"
set u0ps = "$&u0p"
set u0ns = "$&u0n"
destroy all
alterparam ramp = 2e7
reset
tran 2p 5n 0 2p
meas tran q1p integ i(vmp) from=$tcks to=$tends
meas tran q1n integ i(vmn) from=$tcks to=$tends
meas tran v1p find v(inp) at=$tends
meas tran v1n find v(inn) at=$tends
meas tran vsp find v(inp) at=$tcks
meas tran vsn find v(inn) at=$tcks
* C = (extra charge into the pin over the window) / (extra rise of the pin over the window)
let cinp = (q1p - $q0ps)/((v1p - $v0ps) - (vsp - $u0ps))*1e15
let cinn = (q1n - $q0ns)/((v1n - $v0ns) - (vsn - $u0ns))*1e15
echo "cin_p_ff = $&cinp"
echo "cin_n_ff = $&cinn"
destroy all
alterparam ramp = 0
* ---- thresholds by bisection ----
foreach w 0 1 2
  if $w = 1
    alterparam wdl = 0.28
    alterparam wdr = 0
  else
    if $w = 2
      alterparam wdl = 0
      alterparam wdr = 0.28
    else
      alterparam wdl = 0
      alterparam wdr = 0
    end
  end
  set lo = -0.1
  set hi = 0.1
  repeat 12
    let mid = ($lo + $hi)/2
    alterparam vd = $&mid
    reset
    tran 5p 3.5n 0 5p
    meas tran qq find v(q) at=3.45n
    if qq > $&hv
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    if $w = 1
      let fb = v(xc.tail) - v(wl)
      meas tran fbm max fb from=0.5n to=3.45n
      set fbs = "$&fbm"
    end
    destroy all
  end
  let th = ($lo + $hi)/2*1e3
  set th$w = "$&th"
end
echo "theta0_mv = $th0"
echo "theta_wl_mv = $th1"
echo "theta_wr_mv = $th2"
let swl = ($th1 - $th0)/280
let swr = ($th2 - $th0)/280
echo "dtheta_dvwl = $&swl"
echo "dtheta_dvwr = $&swr"
echo "fwd_bias_v = $fbs"
* ---- the SR latch against the losing side's plateau: one decision 50 uV below theta0 (q stays 0) ----
alterparam wdl = 0
alterparam wdr = 0
let vlo = $th0/1e3 - 50e-6
alterparam vd = $&vlo
reset
tran 5p 3.5n 0 5p
meas tran qend find v(q) at=3.45n
meas tran qbmin min v(qb) from=1n to=3.45n
meas tran qmax max v(q) from=1n to=3.45n
meas tran pmax max v(outp) from=1n to=3.45n
echo "sr_q_end_v = $&qend"
echo "sr_qb_min_v = $&qbmin"
echo "sr_q_max_v = $&qmax"
echo "sr_outp_max_v = $&pmax"
destroy all
.endc
.end
