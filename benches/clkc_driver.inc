* bench_clkc_driver: a comparator-clock driver like the sequencer's, for the benches that clock the bank
* without the sequencer (ramp, residue). clkc = clk OR NOT en: an inverter on clk, then a NAND2 of its output
* and en, the sequencer's gate for a comparator clock (its devices 1.5/0.15 um, the series NMOS two high), so
* the comparator sees the lane's edge and coupling; with en low the comparator is held in reset (clkc high),
* as the sequencer holds it in power-down. About 5 fF of route on clkc (an estimate until the lane is drawn).
.subckt bench_clkc_driver avdd avss clk en clkc
XPI ck_b clk avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XNI ck_b clk avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XPA clkc ck_b avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XPB clkc en avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XNA clkc ck_b nx avss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XNB nx en avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
Cw clkc avss 5f
.ends bench_clkc_driver
