# Body effect of the comparator's input device, and what the trim sees of it

All figures here come from schematic simulations (the kit's models, no extraction, nominal mismatch).

## dVth/dVwell of one input device

Bench `benches/dvth.sp` (`signoff sim signoff/dibulk.toml dvth --corner tt,ss_cold,ff_hot`): one half of M1
or M2 of dibulk_comparator; constant-current threshold at 100 nA x W/L, source at avdd, drain at vdd/2, well
stepped from avdd down to avdd - 0.30 V in 20 mV steps.

The chosen device, pfet_01v8_lvt W = 2 um, L = 0.5 um (at 0.4 uA):

| corner | abs(Vth) at well = avdd | abs(Vth) at well = avdd - 0.28 V | slope near avdd (0 to 20 mV) | slope near avdd - 0.28 V (0.26 to 0.30 V) | mean slope over 0.28 V |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.352 V | 0.279 V | 0.238 | 0.283 | 0.258 |
| ss_cold (1.71 V, -40 C) | 0.587 V | 0.511 V | 0.244 | 0.303 | 0.270 |
| ff_hot (1.89 V, 85 C) | 0.141 V | 0.071 V | 0.233 | 0.269 | 0.250 |

The first cut's device, L = 0.35 um (at 0.571 uA), from the same bench before the change of length:

| corner | abs(Vth) at well = avdd | abs(Vth) at well = avdd - 0.28 V | slope near avdd (0 to 20 mV) | slope near avdd - 0.28 V (0.26 to 0.30 V) | mean slope over 0.28 V |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.249 V | 0.187 V | 0.206 | 0.239 | 0.221 |
| ss_cold (1.71 V, -40 C) | 0.496 V | 0.430 V | 0.213 | 0.259 | 0.234 |
| ff_hot (1.89 V, 85 C) | 0.026 V | -0.033 V | 0.201 | 0.222 | 0.212 |

The slope at this weak-inversion threshold is 0.20 to 0.26, below the 0.3 that the plan assumed.

## What matters: the comparator threshold against its well

Measured on dibulk_comparator itself by bisection of its threshold theta (12 decisions over the input, each
the first decision after 3 ns of reset from the operating point), inputs through 50 ohm into 300 fF, wl driven
from a source at avdd - drop, wr at avdd (a scratch bench, run once at each corner; the trim bench below
repeats the tt and corner figures through the real string and selector).

| corner | theta at drop 0 | drop 0.14 V | drop 0.28 V | mean dtheta/dVwell over 0.28 V |
|---|---|---|---|---|
| tt | -0.16 mV | 6.67 mV | 12.70 mV | 0.046 |
| ss_cold | -0.07 mV | 13.35 mV | 26.53 mV | 0.095 |
| ff_hot | 0.43 mV | 1.92 mV | 4.03 mV | 0.013 |

The threshold moves four to sixteen times less than the device's constant-current threshold does. The input
pair decides at a large overdrive (gates at 0.6 V, sources near avdd): there the ratio gmb/gm of the
device, taken from operating points at source avdd - 0.1 V, gate 0.6 V, drain avdd - 0.3 V, is 0.085 (tt),
0.126 (ss_cold) and 0.056 (ff_hot), and the decision itself weighs it down further. The sensitivity also
falls as the well drops at tt (2.0 mV per 40 mV near avdd, 1.6 mV per 40 mV near avdd - 0.28 V), rises
slightly at ff_hot, and spreads by a factor of seven across the corners.

## The redesigned comparator

The figures above are of the first cut. The comparator was then redesigned for trim gain (doc/failures.md
lists the attempts): input pair 2/0.5 um in two halves a side, latch PMOS pfet_01v8_lvt 6/0.35, latch NMOS
nfet_01v8_lvt 2/0.15, tail unchanged. On the same scratch bench its threshold moves 29.7 mV at tt, 39.8 mV at
ss_cold and 22.3 mV at ff_hot over the window (0.148 of avdd), dtheta/dVwell 0.11 V/V at tt. The trim bench
(`signoff sim signoff/dibulk.toml trim --corner tt --samples 0`, 20 ps largest step) gives theta(+15) =
+29.66 mV, theta(-15) = -29.91 mV, a range of 29.69 mV and a residual of 0.02 mV at tt for the nominal sample.
That comparator's range fell short at ff_hot (21.3 to 22.2 mV over 20 samples) and at tt (29.1 mV).

## The limited-tail comparator

The comparator now limits its tail while the pair integrates: MTA, a pfet_01v8_lvt 1.5/0.5 with its gate on
clk, carries about 50 uA at every corner (an lvt device at Vsg = avdd: 30, 34 and 37 uA for 1/0.5 at ss_cold,
tt and ff_hot), and MTB (3/0.15) restores full current once the tail comes within one lvt threshold of avdd
(dibulk_comparator's schematic explains the switching). The pair's sources then sit at about 1.35 to 1.45 V
at tt while it integrates, where the device's gmb/gm is 0.15 to 0.16 (operating points of one 2/0.5 half, gate
0.6 V, drain 0.6 V below the source, well on avdd: 0.12 at source 1.8 V, 0.15 at 1.4 V, 0.17 at 1.1 V; at
ff_hot 0.094, 0.127, 0.154; at ss_cold 0.160, 0.183, 0.185). Reverse bias of the well against the lowered
source takes part of that back: the device's gmb/gm in weak inversion stays at 0.15 to 0.19, below the 0.23 to
0.27 of the table above (source on avdd).

Threshold against the drop of wl (wr on avdd), ideal well source, scratch bench of the comparator (schematic,
nominal devices, each point a bisection of 13 decisions over +-100 mV, clk from a driver like the sequencer's):

| drop (V) | 0 | 0.035 | 0.07 | 0.105 | 0.14 | 0.175 | 0.21 | 0.245 | 0.28 |
|---|---|---|---|---|---|---|---|---|---|
| theta at tt (mV) | -0.16 | 4.50 | 9.19 | 13.93 | 18.69 | 23.52 | 28.38 | 33.29 | 38.22 |
| theta at ff_hot (mV) | -0.26 | 3.75 | 7.78 | 11.83 | 15.88 | 19.98 | 24.08 | 28.24 | 32.39 |

The curve now bends slightly upward (tt: theta = 132.4 mV/V x drop + 16.8 mV/V2 x drop^2). The comparator
bench (`signoff sim signoff/dibulk.toml comparator --corner tt,ss_cold,ff_hot`, wl through 9 kohm with 0.5 pF
to avdd, dropped by 0.28 V) gives dtheta/dVwell = 0.137 (tt), 0.169 (ss_cold) and 0.116 (ff_hot), against
0.112, 0.158 and 0.085 for the switch-tail comparator on the same bench.

## Consequence for the trim string (limited-tail comparator)

dibulk_trim_string is regraded on the tt curve above so that every code moves theta by the same step at tt
(2.43 mV at 1.8 V): the segments now shrink toward tap 15 (732 ohm for segment 1 down to 688 ohm for segment
15, 2.85 um wide), the string's total and its bottom resistor are unchanged, so tap 15 still sits at 0.148 of
avdd below avdd. The trim bench (`signoff sim signoff/dibulk.toml trim --corner tt,ss_cold,ff_hot
--samples 5`, schematic, five mismatch samples a corner) gives:

| corner | range (mV), least to most | residual (mV), most | theta0 (mV), least to most | CPU a sample |
|---|---|---|---|---|
| tt | 35.60 to 36.43 | 1.01 | -8.77 to 7.40 | 280 to 330 s |
| ss_cold | 42.87 to 43.70 (4 of 5) | 1.10 | -6.76 to 4.71 | 250 to 290 s |
| ff_hot | 30.96 to 31.74 | 1.06 | -12.04 to 6.08 | 170 to 230 s |

The limit (30 mV) holds at every corner and the 33 mV target at tt and ss_cold, not at ff_hot (31 mV). One
ss_cold sample ended the run: a decision near its threshold was still unresolved when the bench reads q, 2 ns
after the clock falls (this comparator needs about 1.2 ns at 3.5 mV at ss_cold, and q follows 0.4 ns later).
A sample costs about 2.5 times the CPU it did with the switch-tail comparator. Offset before trim, from a scratch
bisection bench of the comparator alone (not kept in the project; ideal well sources, clk from a driver like
the sequencer's, 20 fixed seeds, 101 to 120): mean 0.3, 0.4 and 0.1 mV, sigma 8.5, 9.7 and 7.9 mV
at tt, ss_cold and ff_hot (budget 7 mV).

## Consequence for the trim string (first cut)

The string was first graded on the first cut's tt curve (theta = 51.6 mV/V x drop - 20.2 mV/V2 x drop^2), so
that every code moved theta by the same step at tt; tap 15 sits at 0.148 of avdd below avdd (0.266 V at 1.8 V,
0.272 V at 1.89 V at ff_hot, 0.260 V at 1.71 V at ss_cold, from the string's operating point at each corner).
With the whole window used, the trim bench (`signoff sim signoff/dibulk.toml trim --samples 0`) gives a range
of 12.4 mV at tt, 24.5 mV at ss_cold and 3.8 mV at ff_hot: the specification's 30 mV is not reached at any
corner within a window of 0.28 V. The range is set by the comparator's operating point, not by the string.
