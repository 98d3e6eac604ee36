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
The string's grading below still follows the first cut's curve; regrading it on the new comparator's curve
is open, with the range at ff_hot.

## Consequence for the trim string (first cut)

dibulk_trim_string is graded on the tt curve above (theta = 51.6 mV/V x drop - 20.2 mV/V2 x drop^2), so that
every code moves theta by the same step at tt; tap 15 sits at 0.148 of avdd below avdd (0.266 V at 1.8 V,
0.272 V at 1.89 V at ff_hot, 0.260 V at 1.71 V at ss_cold, from the string's operating point at each corner).
With the whole window used, the trim bench (`signoff sim signoff/dibulk.toml trim --samples 0`) gives a range
of 12.4 mV at tt, 24.5 mV at ss_cold and 3.8 mV at ff_hot: the specification's 30 mV is not reached at any
corner within a window of 0.28 V. The range is set by the comparator's operating point, not by the string.

## The window narrowed for the tail's overshoot

Clocked by a driver like the sequencer's (ramp bench, benches/clkc_driver.inc), the comparator's tail rises
above avdd at each clock edge by more than the first measurement showed, and the decisions' kick pulls a
well at full-scale code a few mV lower: the ramp bench (schematic, `signoff sim signoff/dibulk.toml ramp`)
read a forward bias of 0.297 V at tt, 0.3005 V at ss_cold and 0.3029 V at ff_hot with tap 15 at 0.148 of
avdd. The four bottom resistors of the string were lengthened from 14.34 to 14.91 um, which keeps the
segments' grading and puts every tap 3.1 % nearer avdd: tap 15 at 0.1432 of avdd (0.258 V at 1.8 V, string
operating point at tt, 24.2 uA). The same ramp bench then reads 0.2926 V at ss_cold and 0.2946 V at ff_hot
(limit 0.3 V). The trim range shrinks in proportion, by about 3 %.
