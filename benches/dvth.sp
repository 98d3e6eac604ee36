* dvth: body effect of the comparator's input device, pfet_01v8_lvt W=2 L=0.5 (one half of M1 or M2).
* Constant-current threshold: |Vth| = the source-gate voltage at which the drain carries 100 nA x W/L
* (0.4 uA), source at avdd, drain at vdd/2 (the middle of the integration nodes' swing), well stepped
* from avdd down to avdd - 0.30 V in 20 mV steps. Prints |Vth| at each well drop and the slope
* d|Vth|/d(drop) near the well at avdd (drop 0 to 20 mV) and near avdd - 0.28 V (drop 0.26 to 0.30 V).
* Schematic device only; junction areas as the kit's xschem symbol gives them.
.param wdrop=0
Vdd avdd 0 {vdd}
Vw w 0 {vdd-wdrop}
Vg g 0 {vdd-0.5}
Vd d 0 {vdd/2}
XM1 d g avdd w sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.control
let icc = 100e-9*2/0.5
let drops = vector(16)*0.02
let vth = vector(16)
let k = 0
while k < 16
  let wd = drops[k]
  alterparam wdrop = $&wd
  reset
  dc vg 0 1.95 1m
  meas dc vgc when i(vd) = $&icc
  let vddv = v(avdd)[0]
  let vth[k] = vddv - vgc
  let vtk = vth[k]
  let wdmv = wd*1000
  echo "vth_drop$&k = $&vtk (well drop $&wdmv mV)"
  let k = k + 1
end
let s_top = (vth[0] - vth[1])/0.02
let s_bot = (vth[13] - vth[15])/0.04
let s_mean = (vth[0] - vth[14])/0.28
echo "dvth_dvwell_top = $&s_top"
echo "dvth_dvwell_028 = $&s_bot"
echo "dvth_dvwell_mean = $&s_mean"
.endc
.end
