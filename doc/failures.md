# Design failures

Each failure met while designing the lane: what failed, its cause, its fix. All from schematic simulations
with the kit's models at the corner named; "open" marks a failure whose fix is not yet in the design.

## Comparator (dibulk_comparator)

- **Decision flipped under the sign-off simulator settings.** With +3.5 mV at the input the first bench said
  outp under ngspice's default behaviour and outn under signoff's (hsa compatibility). Cause: the bench left the
  SR latch uncleared (clr low from the start), so q and qb sat metastable at about 0.86 V and loaded outp and
  outn unequally. Fix: the bench clears the latch before the decision; both polarities then decide in 0.47 ns
  at tt.
- **Trim range far short: 12.4 mV at tt, 24.5 mV at ss_cold, 3.8 mV at ff_hot against at least 30 mV (open,
  being redesigned).** The threshold moved only 0.046 mV per mV of well at tt, while the input device's own
  dVth/dVwell is 0.21 to 0.26 (doc/trim_dvth.md). Cause: the 4 um minimum-length tail pulls the pair's sources
  to avdd at once, the pair decides at a large overdrive, and the integration gain (about gm/ID times the
  latch's trigger voltage) is low, so the latch and other well-independent parts set the threshold. The same
  low gain gives mismatch offsets of +-30 to 40 mV at tt (budget: sigma 7 mV) and a 3.9 mV systematic offset
  at ff_hot. Fix under way: a current-limited tail and a pair at lower overdrive, larger latch devices.
- **Tail 17 to 32 mV above avdd on the supply ramp.** Cause: the clock's edge couples through the tail
  device's overlap capacitance. Open; it costs margin on the forward-bias row (0.29 V of 0.3 V).

## Trim DAC (dibulk_trim_string, dibulk_trim_select) and its benches

- **Wake-up settling of the wells over the 100 ns budget** (136 ns at tt, 150 ns at ss_cold with all six
  wells on tap 15). Cause: the tap's Thevenin resistance (about 9 kohm) times six 0.5 pF wells, plus five
  series pass devices. Fix not yet taken (string current near its 30 uA limit, smaller wells, wider pass
  devices); the locked limit (200 ns) is met at tt.
- **Each decision kicks a well by about 10 mV** through the input pair's junctions, more than half a step.
  Cause: the tail swings about 1 V against the source-well junction of the pair. The wakeup bench first took
  this kick for slow settling (398 ns at tt); the measurement now judges the wells at the sampling instants,
  as the comparators see them (153 ns at tt).
- **The trim bench read q after the next clear.** Cause: it read the latch after clr had risen again. Fix:
  read 6.5 ns after the falling edge; the window check raises an error instead of returning a value.
- **The bisection window of +-60 mV was too small** for a mismatched offset plus the range; now +-100 mV.

## Sampler and DAC (dibulk_sampler, dibulk_cdac)

- **The 16-unit DAC step took 0.67 ns at ss_cold** (budget 0.3 ns). Cause: the first transmission gate
  (4 um NMOS, 8 um PMOS) near 0.9 V left the lvt PMOS (L 0.35 um) about 0.2 V of overdrive, a slow 2 kohm
  tail. Fix: PMOS 24 um, NMOS 6 um with a 2/4 um local inverter: 0.255 ns.
- **SFDR 40.6 dBc at ss_cold (third harmonic).** Cause: the first top-plate switch, a regular 2 um NMOS with
  1.1 V of gate drive, let the top plate swing +-35 mV off vcm while the plates tracked; that drop is odd in
  the current. Fix: an 8 um lvt switch: 90 dBc.
- **An NMOS saw 2.2 V gate-source at ff_hot.** Cause: at track start the bootstrap capacitor's floating bottom
  plate fell to -0.31 V while the capacitor charged the gate node. Fix: a separate slow-release inverter with a
  2 um-long current limiter for the bottom-plate pull-down, that pull-down 6 um, the capacitor's input switch
  4 um; the bottom plate now stays above -0.04 V.

## Sequencer (dibulk_sequencer)

- **valid fired before a decision.** Cause: for small inputs both StrongARM outputs rise together to a
  0.76 to 0.8 V plateau before one wins. Fix: valid is sensed by skewed inverters (threshold about 1.0 V).
- **The chain was far too slow** (1.0 ns to start stage 5, 0.9 ns from fired to the next start). Cause: the
  L = 1 um delay inverter and the keepers loaded the fired node. Fix: keepers L 0.3 to 0.5 um, delay L 0.35
  to 0.45 um, a stronger path: 0.87 ns a stage at tt.
- **up/dn stayed high 0.65 ns into track, overlapping phi_in.** Cause: a seven-gate release path. Fix: a
  clk_g leg in the driver enable releases them within three gates.
- **cm glitched to 0.6 V at track start with up/dn still high.** Cause: fired was cleared straight from clk_g,
  ahead of cm's own leg. Fix: fired is cleared by clk_g OR phi_in.
- **Interlocked NOR drivers gave 200 to 300 ps edges.** Cause: series PMOS into 20 fF. Fix: an enable,
  then NAND and inverter.
- **cm overlapped phi_in rising.** Cause: a 0.42 um NMOS in the all-cm gate. Fix: 1.5 um, bigger cm gates and
  a later phi_in rise.
- **At ss_cold the chain needs about 1.22 ns a stage; stage 0 never starts and bits 1 and 0 are lost (open).**
  Cause: the comparator takes 0.5 to 0.7 ns to decide at 0.1 V there, sensing and latch add 0.2 ns, and the
  DAC delay 0.4 ns. To be closed with the corners.
- **The DAC settles during the next comparator's integration** (up/dn reach 50 % only 34 ps before the next
  comparator starts, at tt). Open: the delay inverter's L trades this against conversion time.

## Lane (dibulk_lane) and its benches

- **The lane's operating point failed when the run started in track.** Cause: with the input switches on, the
  bootstrap loop has no unique DC solution. Fix: the convert and sine benches start the clock low (conversion,
  the bootstrap capacitor precharging) and open with one track phase before the first sample.
- **A convert run would have taken about 25 minutes of CPU** at a 20 ps largest step (1.15 s of CPU a
  simulated ns, from a 13-sample scratch run at tt). Cause: the step bound, not the circuit's edges, set the
  time points. Fix: 50 ps (1/400 of the input period, 1/60 of the track phase): 0.79 s a simulated ns, and a
  14-sample scratch run at tt gave the ideal code for every sample.
