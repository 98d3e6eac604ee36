* dibulk_comparator alone: decision time at +-3.5 mV and polarity, latch cleared first
Vdd avdd 0 {vdd}
Vcm cm 0 0.6
Vdp inp cm 0.00175
Vdn cm inn 0.00175
Vclk clk 0 PULSE({vdd} 0 1n 50p 50p 4.95n 10n)
Vclr clr 0 PULSE({vdd} 0 0.5n 50p 50p 10n 20n)
Xc avdd 0 inp inn avdd avdd clk outp outn clr q qb dibulk_comparator
Cop outp 0 5f
Con outn 0 5f
.tran 5p 3n
.control
run
meas tran tpos TRIG v(clk) VAL=0.9 FALL=1 TARG v(outp) VAL=0.9 RISE=1
let tdn = (tpos)*1e9
echo "t_decide_ns = $&tdn"
alter vdp dc = -0.00175
alter vdn dc = -0.00175
run
meas tran tneg TRIG v(clk) VAL=0.9 FALL=1 TARG v(outn) VAL=0.9 RISE=1
let tdn = (tneg)*1e9
echo "t_decide_neg_ns = $&tdn"
.endc
.end
