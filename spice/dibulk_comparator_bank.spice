* dibulk_comparator_bank: six dibulk_comparator instances, one per bit (x5 decides d5 first).
* Every comparator sees the same top plates: inp is the N side's top plate and inn the P side's, since
* bottom-plate sampling inverts the held voltage, so that q = 1 means vinp > vinn.
* Buses are written with the bit index last: wl5 .. wl0, clkc5 .. clkc0.
* The bank is drawn (layout/dibulk_comparator_bank.tcl): the benches simulate its extraction, which holds the
* shared top-plate route; this level is the schematic that LVS compares with it.
.subckt dibulk_comparator_bank avdd avss inp inn wl5 wl4 wl3 wl2 wl1 wl0 wr5 wr4 wr3 wr2 wr1 wr0
+ clkc5 clkc4 clkc3 clkc2 clkc1 clkc0 clr outp5 outp4 outp3 outp2 outp1 outp0
+ outn5 outn4 outn3 outn2 outn1 outn0 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0
xc5 avdd avss inp inn wl5 wr5 clkc5 outp5 outn5 clr q5 qb5 dibulk_comparator
xc4 avdd avss inp inn wl4 wr4 clkc4 outp4 outn4 clr q4 qb4 dibulk_comparator
xc3 avdd avss inp inn wl3 wr3 clkc3 outp3 outn3 clr q3 qb3 dibulk_comparator
xc2 avdd avss inp inn wl2 wr2 clkc2 outp2 outn2 clr q2 qb2 dibulk_comparator
xc1 avdd avss inp inn wl1 wr1 clkc1 outp1 outn1 clr q1 qb1 dibulk_comparator
xc0 avdd avss inp inn wl0 wr0 clkc0 outp0 outn0 clr q0 qb0 dibulk_comparator
.ends dibulk_comparator_bank
