# dibulk lane datasheet

dibulk is a 6-bit, 100 MS/s loop-unrolled SAR ADC lane on SKY130's 1.8 V devices, delivered as a hard macro
with power-down and a defined wake-up. It is one lane of the time-interleaved receiver ADC of an optical-link
equalizer. The input range is 1.2 V peak-to-peak differential around 0.6 V, so one LSB is 18.75 mV.

## How it works

While clk is high (track, 2.0 ns at 100 MS/s) the bootstrapped switches of the two samplers connect vinp and
vinn to the bottom plates of two binary MIM DACs, whose top plates sit on vcm. The falling edge of clk opens the
top-plate switches first, so the sample is taken by a signal-independent edge, and then the input switches.
Every bottom plate is then moved to vcm, which leaves the inverted input on the top plates.

Six StrongARM comparators, one per bit, then decide in turn. Comparator 5 is started by the sequencer's
phase generator; when its output pair splits, the sequencer sets a fired flag, moves DAC group 5 (16 units) up
or down by half the reference, resets the comparator and, once a replica driven by the group's own driver edge
has passed the time that the group's step takes to settle, starts comparator 4. The chain runs without a clock down to comparator 0, and the output
register takes the six decisions on the next rising edge of clk. The switching is Vcm-based: a group moves from
vcm to vrefp or vrefn, so the references see only the steps.

The comparators have PMOS input pairs (pfet_01v8_lvt), each device in its own n-well. A comparator's offset is
cancelled by pulling one of the two wells below avdd: a res_high_po string makes 16 taps between avdd and 0.143
of avdd, and a selector per comparator puts the tap chosen by the magnitude bits on the left or the right well
(the sign bit), the other well staying at avdd. No device is added to the latch nodes. A well below avdd
forward-biases its device's source junction; the string's window keeps that bias under 0.3 V at every moment,
including supply ramps and power-down (the well-bias row), so the junctions never conduct. The technique follows "A 16x time-interleaved ADC in 22 nm FDSOI with a 4x
front-end sampler, time-skew and bandwidth-mismatch calibration, and 3-stage pipelined-SAR lanes whose
comparator offsets are calibrated through the bulk node", section II.B.3, here on the wells of a bulk process.

At power-on, the calibration engine dibulk_cal (standard cells on dvdd) holds cal high. The lane then keeps its
inputs parked and its DACs frozen at vcm, so each comparator decides the sign of its own trimmed offset. In a
calibration conversion the six comparators start together rather than down the chain, because every one of them
decides near zero input and six such decisions in a row would not fit the conversion phase; phi_top stays high
meanwhile, so the top plates sit on vcm and one comparator's kick drains away instead of biasing the others.
The engine binary-searches the six trim codes from counted decisions, keeps the nearer of the last two codes,
and then releases cal. The codes are held through later power-downs.

```
              +-----------+ bpp5..0 +---------+ top_p
 vinp --50R-->| sampler P |-------->| CDAC P  |-------+        wl5..0 wr5..0
              +-----------+         +---------+       |     +--------------------+
                                      ^ vrefp vrefn   +---->| comparator bank    | outp/outn, q/qb 5..0
              +-----------+ bpn5..0 +---------+ top_n |     | 6 x StrongARM + SR |-------------+
 vinn --50R-->| sampler N |-------->| CDAC N  |-------+     | (drawn, extracted) |             |
              +-----------+         +---------+             +--------------------+             v
 vrefp vrefn vcm (10R, 2 pF each on chip) --> cdacs,            ^ clkc5..0         +----------------------+
 samplers, bank                       up/dn/cm <----------------+------------------| sequencer: phases,   |
 clk --50R--> +----------------+ clk_g                                             | async chain, replica |--> d5..0
 pd --------> | bias and       |-------------------------------------------------->| DAC drivers, register|
              | power-down     |--> en_str     +----------------------------+     +----------------------+
              +----------------+               | trim DAC: graded string +  |<-- trim0..5, cal
                                               | 6 selectors -> wl, wr      |       ^
                                               +----------------------------+       | dibulk_cal (dvdd)
                                                                           pd, d ----+
```

The comparator, one of six, is the heart of the lane; its schematic shows the input pair with its two wells
(wl, wr), the switch tail MT, the cross-coupled latch and the NOR SR latch that holds the decision:

![The comparator's schematic](schematic_comparator.png)

The other leaves are drawn the same way: doc/schematic_sampler.png, schematic_cdac.png,
schematic_trim_string.png, schematic_trim_select.png and schematic_bias.png (`make schematics`). The lane
itself is a SPICE level (spice/dibulk_lane.spice) and is drawn above as its block diagram.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd, avss | supply | analog | 1.8 V supply and ground of every analog block and the sequencer |
| vinp, vinn | input | analog | differential input, 1.2 V peak-to-peak around vcm; q = 1 means vinp > vinn |
| vrefp, vrefn | input | analog | DAC references, 0.9 V and 0.3 V, decoupled on chip by 2 pF each |
| vcm | input | analog | common mode, 0.6 V, decoupled on chip by 2 pF |
| clk | input | avdd | sampling clock; high is track (20 % of the period), the falling edge samples |
| pd | input | avdd | power-down, active high |
| cal | input | avdd | calibration: inputs parked, DACs frozen at vcm; driven by dibulk_cal |
| trim0_4 .. trim5_0 | input | avdd | trim code of comparator k: trimk_4 = 1 for v < 0, trimk_3..0 the magnitude; driven by dibulk_cal |
| d5 .. d0 | output | avdd | output code, offset binary, d5 first; registered on clk rising |
| dvdd | supply | logic | 1.8 V supply of dibulk_cal (sky130_fd_sc_hd) |
| rst_n | input | dvdd | reset of dibulk_cal, active low; the search starts when it is released |
| done | output | dvdd | high once the six codes are found |

The code is d = 32 + floor((vinp - vinn) / 18.75 mV), clipped to 0..63. A trim code v in -15..+15 moves the
comparator's threshold up by about v steps of 1.7 to 2.6 mV (see the trim curve below). dibulk_cal's ports are
in the calibration engine's own document.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| avdd, dvdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| sample rate | | 100 | | MS/s |
| clk high (track) | | 20 | | % of the period |
| clk edges (10 to 90 %) | | 50 | | ps |
| input and clk source impedance | | 50 | | ohm |
| vrefp, vrefn, vcm | | 0.9, 0.3, 0.6 | | V |
| reference and vcm source impedance | | | 10 | ohm |

The benches drive the lane exactly this way. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

## Results

Every figure comes from ngspice with the kit's models, or from the lane's real-number model where the source
says so. "Extracted bank" is the lane's schematic with the comparator bank replaced by the capacitance-only
extraction of its drawn layout, "schematic" the schematics alone. The run named CI is `.ci/run` (`signoff run`
on signoff/dibulk.toml and signoff/dibulk_bank.toml) on a clean clone of commit 57eb1b1. Limits are the
specification's, except the rows marked as the project's own. A row that fails is shown as failing; it stands
in signoff/pending with its reason.

| parameter | condition | tt | ss_cold | ff_hot | limit | source, run | state |
|---|---|---|---|---|---|---|---|
| missing codes | 128-cycle staircase, 100 MS/s, two samples a code | 0 | 44 | 0 | 0 | extracted bank, CI | fails at the slow process on 1.71 V (ss_cold, and at 85 C: 32), and on 1.8 V at -40 C (resistors and capacitors high: odd codes missing); 0 at tt on 1.71 V, -40 C and 85 C, and at the slow process on 1.8 V, 27 C with resistors and capacitors high (make crossed) |
| largest code error | the same | 0 LSB | 3 LSB | 0 LSB | 1 LSB | extracted bank, CI | fails at ss_cold (1 LSB at the slow process on 1.71 V and 85 C; 0 LSB at tt on 1.71 V, -40 C and 85 C, and at the slow process on 1.8 V, 27 C, make crossed) |
| missing codes (model) | the model's own staircase, the lane's chain timing at the corner | 0 | 46 | 0 | 0 at tt and ff_hot (the project's own) | model, CI | met where held |
| largest code error at 125 MS/s | the staircase at 125 MS/s | 1 LSB (30 codes missing) | | | 1 LSB (stretch) | extracted bank, CI | printed, gates nothing |
| trim range | smaller correction of codes +15 and -15, least of 20 mismatch samples | 28.7 mV | 38.9 mV | 21.6 mV | 30 mV | extracted bank, CI | fails at tt and ff_hot |
| residual offset | after the trim bench's search of comparator 0, worst of 20 samples | 1.05 mV | 1.24 mV | 0.91 mV | 3 mV | extracted bank, CI | met |
| residual offset (lane) | after dibulk_cal's power-on calibration of the lane, worst of 20 offset draws of six comparators | 1.76 mV | 1.95 mV | 1.84 mV | 3 mV | model, CI | met |
| well forward bias | largest rise of a source above its well: supply ramp, decisions, power-down | 0.287 V | 0.277 V | 0.280 V | 0.3 V | extracted bank, CI | met |
| sampler SFDR | switch with its DAC load, 49.22 MHz at -1 dBFS | 89.7 dBc | 88.0 dBc | 68.8 dBc | 46 dBc | extracted bank as load, CI | met |
| wake-up | first code within 1 LSB and every well within half a step after pd falls | 146.7 ns | 176.7 ns | 120.5 ns | 200 ns | extracted bank, CI | met |
| sleep current | avdd in power-down, clk running | 0.024 uA | 0.013 uA | 1.48 uA | 2 uA | extracted bank, CI | met; with cal high 0.024 / 0.013 / 1.56 uA (sleep_cal row, CI) |
| power | avdd and the references at 100 MS/s, sine input | 0.978 mW | | | 1.0 mW | extracted bank, CI | met |
| SNDR (transistors) | 128 coherent samples, 49.22 MHz at -1 dBFS | 35.64 dB | | | (compared with the model) | extracted bank, CI | printed |
| SNDR (model) | the same record, comparator noise estimated from .noise | 36.26 dB | 24.10 dB | 36.21 dB | 34 dB | model, CI | fails at ss_cold |
| SNDR (model, no noise) | the same record | 36.48 dB (0.84 dB above the transistors) | | | within 1.5 dB of the transistors | model, CI | met |
| calibration | seeds whose six residual offsets end within 3 mV, of 200 and more | 100 % of 212 | | | 99 % | model and dibulk_cal in Icarus, CI | met |
| logic after reset | outputs of dibulk_cal unknown after reset | 0 | | | 0 | Icarus, CI | met |
| logic timing | worst setup / hold slack, slow and fast libraries, 5 % derate | +0.103 / +0.105 ns | | | 0 ns (at least) | OpenROAD, CI | met |
| logic routing | violations after detailed routing | 0 | | | 0 | OpenROAD, CI | met |
| logic leakage | dibulk_cal from Liberty | 462 nW (13 uW at the ff library, 1.95 V, 100 C) | | | (reported) | OpenROAD, CI | printed |
| top-plate residue (the project's own) | charge one decision leaves after reset, larger of q = 1 and q = 0 | 0.018 LSB | 0.023 LSB | 0.028 LSB | 0.05 LSB | extracted bank, CI | met |
| systematic offset (the project's own) | largest of the six comparators, no mismatch | 0.175 mV | 0.475 mV | 0.375 mV | 1 mV | extracted bank, CI (signoff/dibulk_bank.toml) | met |

The conversion fails at the slow process on 1.71 V, and on 1.8 V at -40 C, because the asynchronous chain
reaches only five of the six stages within the 8 ns conversion phase at ss_cold: there each decision takes
0.65 ns at 0.1 V and its sensing 0.30 ns (sequencer bench). On 1.8 V at -40 C, with resistors and capacitors
high, odd codes are missing; that crossing is not one of `make crossed`, so no figure of the project's stands
for it. At the slow process on 1.71 V and 85 C, with resistors and capacitors high, comparator
0 never fires before clk rises in the staircase, so every odd code is missing (32 codes, 1 LSB; the convert bench at
that corner from a scratch configuration beside tests/crossed.toml, extracted bank, commit 0d75300).
At the typical and fast processes the staircase converts without a missing code at the ends of the supply and
temperature ranges, on 1.71 V at -40 C and 85 C too, where the last fired flag at 0.1 V comes 7.07 and 6.91 ns
into the 8.0 ns phase, and so does the slow process on 1.8 V and 27 C with resistors and capacitors high (last
flag 7.41 ns; convert and sequencer benches at the crossed corners, `make crossed`, extracted bank, commit
0d75300). The trim range falls short at tt and ff_hot
because the input pair decides at a high overdrive there, where its threshold moves only 0.08 to 0.10 mV for
each mV of well. Both are the next design steps (doc/failures.md gives the recorded attempts).

The residual offset is given twice. The trim bench searches comparator 0 alone on transistors; the lane's own
figure is the model's power-on calibration of 20 offset draws, with each corner's chain timing and the kick that
a decision leaves on the comparators still deciding beside it (0.21 / 0.17 / 0.37 mV a decision at tt / ss_cold
/ ff_hot, measured on transistors by the model bench). In a calibration conversion at 1 mV all six comparators
fire 1.39 / 2.04 / 1.15 ns after clk_g falls (sequencer bench, extracted bank, commit 0d75300) and by 1.98 ns at
every crossed corner (`signoff sim tests/crossed.toml sequencer`), well before clk rises.

Other figures of the blocks, read from CI's logs: the offset before trim has a standard deviation of 6.7 /
7.7 / 8.2 mV at tt / ss_cold / ff_hot over the trim bench's 20 samples; the extracted bank decides at its
threshold plus or minus 3.5 mV in 0.484 / 0.731 / 0.411 ns.

## Power by block

The power bench (`make power`, benches/power.tcl) simulates the lane exactly as the sine bench drives it, with
each block's avdd pins on a supply of their own and the sequencer's rails split further, and averages over 16
conversions at tt. The figures below are from `signoff sim signoff/dibulk.toml power --corner tt` on the
extracted bank, with the circuits of commit 0d75300.

| block | power (mW) | the architecture's budget (mW) |
|---|---|---|
| sequencer and output register | 0.622 | 0.20 |
| comparator bank | 0.181 | 0.10 |
| samplers (two) | 0.061 | 0.20 |
| trim string and selectors | 0.044 | 0.05 |
| CDAC switch drivers (avdd) | 0.042 | 0.05 (DAC, with the references) |
| references (vrefp, vrefn, vcm) | 0.009 | |
| bias and power-down | 0.025 | |
| total | 0.983 | 0.60 |

The total agrees with the sine bench's 0.978 mW in CI. Of the 0.38 mW over the plan,
the sequencer takes 0.42 mW beyond its budget and the comparator bank 0.081 mW, while the samplers stay 0.14 mW under theirs. The
sequencer's share by rail is:

| sequencer rail | power (mW) | what it feeds |
|---|---|---|
| gated logic rail vg | 0.316 | the six stages' sensing and fired flags, the DAC drivers' logic and replicas, the output flip-flops |
| phase generator (always on) | 0.177 | wake-up latches, phi_top, phi_in, cm, clr, the start of stage 5 |
| stages' clock gates (always on) | 0.066 | the comparators' clock NANDs |
| DAC drivers' rail vdac | 0.052 | up and dn into the CDACs' switch gates |
| DAC drivers' avdd | 0.012 | the fpb inverters |

The gated logic rail and the phase generator are the sequencer's largest loads, so a cut toward the
architecture's aim of 0.95 mW would be made there; it is not made yet.

## Area

| block | area (um2) | source |
|---|---|---|
| comparator bank | 3,019 (117.66 x 25.87 um) | drawn layout |
| CDACs (two) | about 2,000 | estimate: 64 units at a 4 um pitch, switches |
| trim DAC with the well capacitors | about 4,000 | estimate: twelve 0.5 pF MIMs, string, selectors |
| samplers (two) | about 800 | estimate: two 0.4 pF bootstrap MIMs, switches |
| sequencer | about 1,500 | estimate: 357 MOSFETs and five replica MIMs |
| reference and vcm decoupling | about 3,300 | estimate: three 32 x 32 um MIMs with spacing |
| total of the lane | about 0.0146 mm2 | the bank drawn, the rest estimated |
| dibulk_cal | 11,726 of cells in a 40,393 um2 core (25 % utilization) | OpenROAD, CI |

## Power-down and wake-up

pd (active high) stops clk at the bias block's first gate, opens the trim string, holds every comparator in
reset and the input switches open, and puts the sequencer behind its high-Vt headers with d low. The lane then
draws 0.013 to 1.48 uA from avdd with cal low and 0.013 to 1.56 uA with cal high (worst at ff_hot, sleep row above). When pd falls, the conversion after the
next full track phase is the first; its code is within 1 LSB, and every well within half a trim step, 120 to
177 ns after pd falls (wake-up row). The trim string's 24 uA and the six selectors' well capacitors set that
time. The codes in dibulk_cal are kept through power-down. The residual offset holds at the temperature and
supply at which they were found, and after a change of either a new calibration (rst_n) restores it.

## Calibration

After rst_n is released, dibulk_cal raises cal during a track phase and runs six steps on all six comparators
at once. Each step waits 32 conversions for the wells to settle and counts the comparator's decisions over the
next 64. The first five steps decide the code's bits from the top down, keeping a bit when q = 1 wins; the
sixth counts at the next code up and keeps whichever of the two codes has its count nearer 32, so the residual
is within half a step rather than a whole one. Then cal falls, done rises and the engine's clock stops: 587
conversions (5.87 us at 100 MS/s) after rst_n is released, with one conversion a step to decide (logic bench,
CI). A power-down during calibration holds the search; the step in progress
waits 32 conversions after pd falls and starts again. The engine's bench, its timing and its sequences are in
doc/calibration.md.

## Curves

The curves were drawn by doc/plots.tcl from `signoff sim` runs of the convert, sine and trimcurve benches (the
steps of `make curves`) on the circuits of commit 2dd5959, whose netlists the leaves' redraw left unchanged.
The staircase's code error at tt, 128 conversions (transistors, extracted bank; 0 missing codes, as in CI):

![Code error of the staircase](plot_code_error.png)

The spectrum of 128 coherent codes, 49.22 MHz at -1 dBFS, at tt (transistors, extracted bank; SNDR 36.96 dB,
as in CI):

![Spectrum of the sine](plot_sine_spectrum.png)

The threshold of comparator 0 against its trim code at the three corners, nominal devices (transistors,
extracted bank). Codes -15 and +15 give -29.6 / +29.4 mV at tt, -40.3 / +39.5 mV at ss_cold and -22.0 /
+22.8 mV at ff_hot; the slope is steepest at ss_cold, where the pair's overdrive is lowest:

![Threshold against trim code](plot_trim_curve.png)

The drawn comparator bank (layout/dibulk_comparator_bank.tcl, drawn by `make plots`):

![The comparator bank's layout](bank_layout.png)

## Blocks

| block | file | MOSFETs | what it is |
|---|---|---|---|
| dibulk_sampler (x2) | xschem/dibulk_sampler.sch (+ .sym) | 20 | bootstrapped bottom-plate switches (0.4 pF bootstrap MIM), lvt top-plate switch to vcm |
| dibulk_cdac (x2) | xschem/dibulk_cdac.sch (+ .sym) | 46 | 32 MIM units 2 x 2 um, each its own instance (16, 8, 4, 2, 1, dummy 1); lvt transmission gates to the references, PMOS wells on vrefp |
| dibulk_comparator (x6) | xschem/dibulk_comparator.sch (+ .sym) | 23 | PMOS-input StrongARM, pfet_01v8_lvt pair in two wells (wl, wr), switch tail, NOR SR latch cleared in track |
| dibulk_comparator_bank | spice/dibulk_comparator_bank.spice, layout/dibulk_comparator_bank.tcl | 138 (246 extracted, with the dummies) | the six comparators on the shared top plates; drawn with ABBA pairs in separate wells, dummies, shielded top plates |
| dibulk_trim_string | xschem/dibulk_trim_string.sch (+ .sym) | 1 | graded res_high_po string, tap 0 = avdd, tap 15 at 0.143 of avdd, about 24 uA, opened in power-down |
| dibulk_trim_select (x6) | xschem/dibulk_trim_select.sch (+ .sym) | 44 | 16:1 PMOS tree, sign steering to wl or wr, 0.5 pF well capacitors returned to avdd |
| dibulk_trim_dac | spice/dibulk_trim_dac.spice | 265 | the string and six selectors |
| dibulk_bias | xschem/dibulk_bias.sch (+ .sym) | 8 | power-down: clock-stopping NAND, string enable |
| dibulk_sequencer | spice/dibulk_sequencer.spice over xschem/dibulk_seq_*.sch | 357 | phases, the asynchronous chain (six stages), DAC drivers with their replicas (a MIM a group), output flip-flops, high-Vt headers |
| dibulk_lane | spice/dibulk_lane.spice | 900 | the lane |
| dibulk_cal | rtl/dibulk_cal.sv | standard cells | the power-on offset search |

## Interface notes

- Buses are written with the bit index last and no brackets: `bp5 .. bp0`, `trim3_4 .. trim3_0`, `d5 .. d0`.
- dibulk_cdac has one more port than its plan, `vnw`: the n-well of its reference transmission gates' PMOS.
  One cell serves both sides (P: vrefa = vrefp; N: vrefa = vrefn), so the well cannot be either reference
  port; the lane ties it to vrefp.
- dibulk_sequencer's ports: `avdd avss pd en clk_g cal phi_top phi_in clr clkc5..clkc0 outp5..outp0
  outn5..outn0 q5..q0 qb5..qb0 up4..up0 dn4..dn0 cm5..cm0 d5..d0`. `up_j` and `dn_j` move DAC group `bp(j+1)`
  (the 16-unit group is bp5, moved by up4 and dn4 after d5); `cm_k` ties bp_k to vcm; `clkc_k` high holds
  comparator k in reset.
- The comparator bank's `inp` is the N side's top plate and `inn` the P side's: bottom-plate sampling inverts
  the held voltage, so q = 1 still means vinp > vinn.
- The sequencer resets a comparator once its fired flag is set and its SR latch holds q.
- With cal = 1 phi_top stays high through the conversion, and every comparator starts at the conversion start.
