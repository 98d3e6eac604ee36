# dibulk: a 6-bit 100 MS/s loop-unrolled SAR ADC lane for SKY130, trimmed through the wells

dibulk is one lane of a time-interleaved receiver ADC: a 6-bit, 100 MS/s loop-unrolled SAR converter on
SKY130's 1.8 V devices, delivered as a hard macro with power-down and a defined wake-up. Its input range is
1.2 V peak-to-peak differential around 0.6 V (one LSB is 18.75 mV). Six PMOS-input StrongARM comparators,
one per bit, decide in turn on the top plates of two binary MIM DACs with Vcm-based switching; each
comparator's offset is cancelled by tuning the n-wells of its input pair, each device in its own well, from a
res_high_po string through a sign-and-magnitude selector, so the correction adds nothing to the latch nodes.
The technique follows the bulk-tuned comparators of "A 16x time-interleaved ADC in 22 nm FDSOI with a 4x
front-end sampler, time-skew and bandwidth-mismatch calibration, and 3-stage pipelined-SAR lanes whose
comparator offsets are calibrated through the bulk node", section II.B.3, here on wells of a bulk process.

```
                +-------------+ bpp5..0 +-----------+ top_p
 vinp --50R---->| sampler (P) |-------->| CDAC (P)  |--------+          wl5..0 wr5..0
                +-------------+         +-----------+        |     +----------------------+
                  phi_top, phi_in        up/dn/cm ^          +---->| comparator bank      | outp/outn,
                +-------------+ bpn5..0 +-----------+ top_n  |     | 6 StrongARM + SR     | q/qb 5..0
 vinn --50R---->| sampler (N) |-------->| CDAC (N)  |--------+     | latch, lvt pair in   |-----------+
                +-------------+         +-----------+              | own n-wells          |           |
 vrefp vrefn vcm (10R, 2 pF MIM each on chip)  ^                   +----------------------+           v
                                               |                     ^ clkc5..0   ^ wl/wr    +----------------+
 clk --50R--> +--------------+ clk_g           +---------------------|------------|----------| sequencer:     |
 pd --------> | bias and     |------------------------------------------------------------->| phases, async  |--> d5..0
              | power-down   | en_str --> +------------------------------+                  | chain, DAC     |
              +--------------+            | trim DAC: graded res_high_po |<-- trim0..5      | drivers, output|
                                          | string + 6 sign/magnitude    |    (sign, 4-bit  | register       |
                                          | selectors onto the wells     |     magnitude)   +----------------+
                                          +------------------------------+
```

## Results

RESULTS_TABLE

Only a run of `signoff run` that ends in **SIGNOFF PASS** is signed off. `signoff` is a tool this project
needs: it is installed on the build machine (`signoff help`), and the project writes no part of it. Until every
row is met and every part is built, its verdict is SIGNOFF OPEN, with each open item in `signoff/pending`.

## Commands

- The lane's main job, the 128-cycle staircase at the typical corner (transistors, about 20 CPU minutes):
  `make convert`
- The tests, as CI runs them (netlists from the xschem sources, the Tcl tests, then `signoff run` on every
  configuration in signoff/): `make check`

`.ci/run` installs what it uses and runs `make check`, which ends with a line `N passed, N failed`.

INTERFACE_AND_CPU
