# dibulk lane: the real-number model

model/dibulk_lane.sv is a SystemVerilog model of the lane that runs in Icarus (`iverilog -g2012`). It has the
lane's ports and its timing: at the falling edge of clk it samples vinp - vinn, the six comparators decide in
turn along the chain, and the code is registered on clk rising. Every parameter is taken from block
simulations of the transistors at the corner by the model bench (`tclsh benches/model.tcl`, bench `model` in
signoff/dibulk.toml), which writes them into a parameter file that the model reads at time 0
(`+dibulk_params=FILE`). The calibration engine's logic bench and the model bench drive it; the model bench
runs it on a sine, on the convert bench's staircase and through the engine's power-on search.

## Equations

A conversion starts at clk falling. With v = vinp - vinn, the differential voltage at the comparators is

    x = alpha * (c0 + c1 v + c2 v^2 + c3 v^3) + n_ktc,      alpha = C_array / (C_array + C_top)

where C_array is one side's array (the groups of 16, 8, 4, 2, 1 units and the dummy) and C_top the rest of the
top plate's capacitance. Comparator k (5 first, 0 last) decides

    q_k = 1 when x + n_k - theta_k > 0,      theta_k = theta0_k + T(v_k)

with theta0_k its threshold at trim code 0, T the trim curve and v_k its code on port trimk (trimk[4] = 1 for
v < 0, magnitude trimk[3:0]). After the decision the top plates carry the comparator's kick and, for k >= 1,
the DAC's step:

    x <- x + kick(q_k) - (2 q_k - 1) w_k,      w_k = (vrefp - vrefn) C_group(k) / (C_array + C_top)

C_group(k) is the group that comparator k moves (16 units for k = 5). n_k is the comparator's noise, drawn for
every decision, and n_ktc the top plates' kT/C, drawn once a sample; both come from `$dist_normal` on the seed
`+dibulk_seed`.

Each stage is timed as the sequencer runs it:

    start_5 = t_first,   fired_k = start_k + t_dec(q_k, |x + n_k - theta_k|) + t_sense,
    start_(k-1) = fired_k + t_g(k),      t_g(5), t_g(4) .. t_g(1) = t_16, t_8, t_4, t_2, t_1

The decision time t_dec is a table against the comparator's own overdrive, interpolated in ln |v - theta|
and extended below its first point along its first segment. A stage whose fired flag comes later than clk
rising plus the output register's clock delay loads no bit, and neither does any later stage, so its bit and
every later bit read 0. pd = 1 stops conversions and holds d at 0.

With cal = 1 the inputs are parked (x = 0), the DAC is frozen (no w_k) and the top plates are held on vcm, so no
kick(q) stays on them. The six comparators start side by side, each at its own start_k = t_cal,k, and their
decisions are taken in the order of their fired flags. A decision moves the thresholds of the comparators that
are still deciding:

    theta_j <- theta_j + k_cal (2 q_k - 1)      for every j not yet decided

A bit is lost only where its own fired flag comes after the register's clock.

## Ports and hooks

| name | kind | meaning |
|---|---|---|
| vinp, vinn | input real | the lane's inputs (V) |
| clk | input | high is track, falling edge samples, d registered on the rising edge |
| pd, cal | input | power-down; calibration (inputs parked, DAC frozen) |
| trim0 .. trim5 | input [4:0] | sign and magnitude of each comparator's trim code |
| d | output [5:0] | offset binary, d = 32 + floor(v / 18.75 mV) clipped to 0 .. 63 |
| set_offset_mv(k, mv) | task | comparator k's threshold at code 0 |
| set_noise_mv(mv), set_sampler_noise_mv(mv) | task | comparator noise and kT/C, rms |
| theta_mv(k) | function | comparator k's threshold at its current code |
| step_mv() | function | the mean trim step, (T(15) - T(-15)) / 30 |
| hold_comparator_inputs(mv), release_comparator_inputs() | task | every comparator at one input, the DAC out of the loop, as the sequencer bench drives the bank |
| last_fired_ns, stages_fired | variable | the last conversion's chain |

## Parameters and their sources

Every parameter comes from the model bench's run at the corner, on the netlists that signoff supplies (the
drawn bank's extraction, the other blocks' schematics). The decks are in benches/model/.

| key | meaning | source |
|---|---|---|
| vref_v | vrefp, vrefn, vcm | the benches' sources |
| dac_group_ff | one side's groups | unit capacitors of each group counted in the CDAC's netlist, times the unit's capacitance at the corner (a MIM of the unit's size driven by a ramp, frontend deck) |
| top_parasitic_ff | C_top | from the 16-unit step measured at the comparators (frontend deck): C_array + C_top = (vrefp - vrefn) C_16 / step |
| bottom_parasitic_ff | bottom plates to avss | the CDAC netlist's wire loads; the drivers hold the bottom plates, so they take no part in the charge balance |
| sampler_poly_v | c0 .. c3 | held difference over alpha at +-3/4 LSB and +-0.5 V (frontend deck) |
| kick_mv | kick(1), kick(0) | change of the held difference across one decision and reset of comparator 5 at +-3/4 LSB, as the residue bench measures it (frontend deck) |
| offset_mv | theta0_k | each comparator's threshold, bisected on the bank alone (bank deck, pipe mode) |
| trim_curve_mv | T(-15) .. T(15) | the well voltages of the string and one selector at all 31 codes (wells deck, one operating point each), through a parabola of threshold shift against well drop for each side, fitted to four comparators of the bank with one well at the drops of codes +8, +15, -8, -15 (bank deck) |
| decision_mv, decision_q1_ns, decision_q0_ns | t_dec | clock at vdd/2 to the winning output at vdd/2, at 0.1 to 100 mV from each comparator's own threshold, each comparator once a transient (bank deck), levelled to the chain deck's decisions at 3.5 and 100 mV, which the sequencer's own clock edge makes |
| noise_mv | rms of n_k | .noise of comparator 5 with its clock low and its outputs held near avss by noiseless resistors (the pair integrating), input-referred, from 100 kHz to 1/(2 T_int), T_int the time from its clock to both outputs at a tenth of vdd at 100 mV (noise deck, KLU off) |
| sampler_noise_mv | rms of n_ktc | sqrt(2 kT / (C_array + C_top)) at the corner's temperature |
| chain_ns | t_first, t_sense, t_16, t_8, t_4, t_2, t_1 | the sequencer with the bank and the bias, one conversion at 100 mV and one with cal = 1 at 3.5 mV (chain deck); t_16 .. t_1 from the first, comparator k's fired flag to comparator k-1's clock across the step of k's own group (k = 5 .. 1); t_sense the mean over every stage of both |
| calibration_start_ns | t_cal,0 .. t_cal,5 | clk falling to each comparator's clock in the second conversion of the same run |
| calibration_kick_mv | k_cal | comparator 0's threshold with the top plates held on vcm, bisected while the other five, their wells tilted by 0.25 V, all decide q = 1 and then all q = 0: half the difference over the neighbours that fired before comparator 0 (neighbours deck) |
| register_ns | clk rising to the register's clock | the chain deck |

The offsets before trim are the bank's own plus a fixed draw (seed 4711) at the offset sigma that the trim
bench's 20 mismatch samples show on the extracted bank in CI: 6.7, 7.7 and 8.2 mV at tt, ss_cold and ff_hot.
dibulk_cal then trims the model at power-on, so the model converts with the engine's own codes.
tests/cases/model_params_tt.txt is the model bench's tt output, which the logic bench uses.

The noise figures are estimates: ngspice's devices are silent in transient, so the comparator's noise comes
from a .noise analysis at an operating point that stands for its integration, over a bandwidth set by that
integration's length, and the sampler's from kT/C. Everything else is measured in transient, or at an
operating point for the wells.

## Figures

From the model bench, `signoff sim signoff/dibulk.toml model --corner C`, on commit 22626a9 (the runs of `make
calibration`), the drawn bank's
extraction in every run. "With noise" is the model with its estimated noise; "quiet" is the same record without
noise; "nominal" is the model as the transistor benches run the lane (no mismatch, trim code 0, no noise). The
transistors' figures are the convert bench's staircase and the sequencer bench (`signoff sim` on the circuits
of the same commit; in the sequencer bench every comparator sees one input).

| figure | tt | ss_cold | ff_hot | transistors |
|---|---|---|---|---|
| SNDR with noise (dB) | 36.26 | 24.10 | 36.21 | |
| SNDR quiet (dB) | 36.48 | 24.04 | 36.47 | |
| SNDR nominal (dB) | 36.50 | 24.04 | 36.51 | |
| staircase: missing codes / largest error (LSB) | 0 / 0 | 46 / 3 | 0 / 0 | convert bench: 0 / 0, 44 / 3, 0 / 0 (CI on 57eb1b1) |
| the same, nominal | 0 / 0 | 46 / 3 | 0 / 0 | |
| last fired flag at 3.5 mV (ns after clk_g falls; stages) | 7.036 (6) | 7.299 (4) | 5.923 (6) | 7.066 (6), 7.429 (4), 5.952 (6) |
| the same at 0.3 mV | 7.593 (6) | 7.643 (4) | 6.728 (6) | 7.615 (6), 7.786 (4), 6.868 (6) |
| the same at 100 mV | 6.138 (6) | 7.630 (5) | 5.006 (6) | 6.137 (6), 7.675 (5), 5.013 (6) |
| alpha | 0.8157 | 0.8395 | 0.7850 | |
| comparator noise (mV rms at the comparator, estimate) | 0.609 | 0.419 | 0.769 | |
| kick, q = 1 / q = 0 (mV at the comparator) | -0.248 / 0.257 | -0.387 / 0.397 | -0.393 / 0.380 | |
| mean trim step (mV) | 1.99 | 2.66 | 1.54 | |
| neighbour kick in calibration (mV a decision) | 0.209 | 0.173 | 0.373 | |
| residual after the power-on calibration, 20 draws: largest / mean (mV) | 1.759 / 0.596 | 1.947 / 0.620 | 1.836 / 0.477 | trim bench, one comparator (CI on 4a3954a): 1.05, 1.24, 0.91 |
| wall time of the bench (s, beside other runs, from its files' times) | 61 | 54 | 56 | |

At ss_cold the model loses its last bits as the transistors do: its chain fires four or five of the six stages
within the conversion phase, and its staircase misses 46 codes with 3 LSB of error, against the convert bench's
44 codes and 3 LSB. The last fired flag agrees with the sequencer bench within 0.14 ns, with the same number of
stages, at every corner and input; note that in both every comparator sees the small input, which is harder
than the lane's worst path.

The model's SNDR without noise at tt is compared with the transistors' sine bench in CI (the model_agreement
goal, within 1.5 dB). The noise estimate costs 0.2 dB. With the engine's codes the residual thresholds are under
a trim step, and the quiet and nominal records differ by 0.02 dB at tt.

In a calibration conversion all six thresholds sit within a few tenths of a millivolt of zero, so every
decision is slow. The six start side by side, 0.54 to 0.66 ns after clk falls at tt (chain deck), and each
decision moves the thresholds of those still deciding by 0.21 / 0.17 / 0.37 mV at tt / ss_cold / ff_hot
(neighbours deck; at tt the figure moves between 0.21 and 0.27 mV with the order of the netlist's
devices, signoff/pending, model-kick-spread). The model bench's power-on calibration
of 20 offset draws leaves at most 1.76 / 1.95 / 1.84 mV (cal_residual_mv), and the logic bench on the tt
parameters (tests/cases/model_params_tt.txt, the model bench's run on commit 0d75300, whose circuit runs as
this one does) passes every case; with this commit's tt parameters it misses the four dr5 cases with a
power-down during the search (signoff/pending, model-kick-spread).

## Records

These records are too long for CI and are run on the model by `make linearity` and `make calibration`, which
write the two sections below. At tt and ff_hot the calibrated model's largest DNL and INL stay under a fifth of
an LSB. At ss_cold the chain reaches only four or five stages of a conversion, so the ramp loses the codes of
the last bit. Every residual stays under the 3 mV of the trim row at every corner, ss_cold included, since the
calibration's six decisions run side by side.

<!-- linearity: begin -->
Written by `make linearity` (benches/model/records.tcl) on 2026-12-22, commit 22626a9.
Each corner's parameters come from its model bench run. The model is calibrated at power-on from the offset
draw of seed 4711, then converts a ramp of 16384 samples from 2 LSB below the full scale to
2 LSB above it, with the estimated noise.

| corner | largest DNL (LSB) | largest INL (LSB) | inner codes missing | calibration (conversions) |
|---|---|---|---|---|
| tt | 0.17 | 0.16 | 0 | 590 |
| ss_cold | 2.96 | 2.62 | 45 | 590 |
| ff_hot | 0.16 | 0.17 | 0 | 590 |
<!-- linearity: end -->

<!-- calibration: begin -->
Written by `make calibration` (benches/model/records.tcl) on 2026-12-22, commit 22626a9.
Each corner's parameters come from its model bench run. dibulk_cal calibrates the model at power-on, with the
estimated noise, for 20 offset draws a corner (seeds 5101 to 5120, six comparators each).
The residual is the threshold at the final code.

| corner | offset sigma (mV) | mean residual (mV) | largest residual (mV) | above 3.0 mV | at code +-15 |
|---|---|---|---|---|---|
| tt | 6.7 | 0.596 | 1.759 | 0 | 0 |
| ss_cold | 7.7 | 0.620 | 1.947 | 0 | 0 |
| ff_hot | 8.2 | 0.477 | 1.836 | 0 | 0 |
<!-- calibration: end -->

## Planted fault

tests/faults/cdac_unit_missing.patch leaves one unit out of the CDAC's 16-unit group. The model bench takes
15 units from the netlist. On a copy of the working tree with the patch applied (`make netlists`, then the
model bench at tt and ff_hot) its staircase misses 3 and 4 codes, against at most 0 in the row model_codes (held
at tt and ff_hot, where the transistors' convert row is met), and its SNDR with noise falls to 31.58 and
31.53 dB, below the 34 dB of model_sndr. The fault's entry in signoff/dibulk.toml names model_codes, which
passes without the fault at both of its corners.
