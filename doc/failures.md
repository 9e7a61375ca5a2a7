# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that the
design now carries.

## Amplifiers and bias

- **DC servo lost to gmin.** The ota_ac and loop benches held `cmfb` through 1 TOhm for the
  operating point, and ngspice's gmin on the switch junctions pulled `cmfb` to 0.37 V and the
  outputs to a rail. The servo resistors are now 1 GOhm.
- **Summing-node noise did not roll off.** The noise taken at the OTA's summing node kept the
  output stage's noise through the switch on-resistance. The noise bench now takes the OTA noise
  on the Cs top plates, where it is sampled, and leaves the switches' noise to the kT/C term.
- **Second stage drew nine times its current.** The second-stage PMOS had another length than the
  first-stage load that it mirrors through the first stage's common mode. Both now have the same
  length.
- **Noise integration bound.** The last point of the noise sweep came out as 999999999.99 Hz, and
  the integration refused a bound beyond the sweep. The integration now runs over the sweep as
  simulated.
- **numpy.trapz missing.** The installed numpy no longer has `trapz`. The noise arithmetic uses
  its own power-law integration between points.

## Clock generator and logic

- **Gaps far too long in the first clock cut.** The first clkgen gave gaps of 113 ns and 54 ns,
  and p1d fell 13 ns late through a weak PMOS. The gap delay now sits on an NMOS edge (L = 8 um
  into MIM), which also varies less over the corners.
- **Preset low at the power-down operating point.** d_cosim drives none of its outputs at the
  operating point, so preset read 0 while PD was high. The asynchronous part, preset = PD or the
  logic's preset, is restated in XSPICE gates, which settle at the operating point.
- **Silent load failure.** When its library can't be loaded, d_cosim only prints a message and
  its outputs stay 0. The command benches treat that message as an error, and the cosimulation
  smoke test fails on it.
- **Sum reset racing the comparators' clock.** At the fast corner lat fell only 0.19 ns before p2d
  started the sum reset, because both edges came from p2 through matched delays. The edges are now
  ordered by logic. p1d is held by a latch that only lat's delayed rise clears, p2d is p2 gated by
  lat's delayed fall, and lat itself ends shortly after p1d falls. The clock bench holds each gap at
  every corner.
- **Reset never applied in Icarus.** The logic testbench started with pd high and no edge, so the
  asynchronous reset never fired. It now starts with pd low.

## Quantizer

- **Quantizer gain of 1.43 at slow.** The comparators' clock fell after p2 had ended, and the
  StrongARM reset kicked the floating ffsum top plates by about 0.44 V, so the next decisions
  started from a shifted common mode. lat now falls as p2 rises, and the sum is reset on p2d. In
  the CI run recorded in the README the gain is 0.95 at tt, 0.90 at slow and 0.97 at fast.
- **Thresholds twice too wide.** At the rise of lat the sum node's common mode dropped about
  0.25 V while the stiff taps did not, so the two input pairs decided at different overdrive. The
  ffsum unit went from 50 fF to 100 fF, small common-mode capacitors were added on the taps, and
  the ladder was designed for the attenuation at the decision (A = 6.9).
- **SR latch offset.** A state-dependent load on the StrongARM outputs gave 3 to 10 mV of offset.
  The SR latch's input devices moved to the rail end of their stacks, which leaves about 1 mV.
- **Latch upset at fast.** The output reset PMOS turned on while the tail was still on and flipped
  the SR latch as lat fell. The output reset PMOS is now weak (0.42/1).
- **Decisions made twice a cycle.** With lat taken as p1 low and p2d low, the comparators fired
  again in the gap after p2d, on a sum node released from its reset, and the pointer took that
  count. lat now also needs CLK low, and ends as p2 rises. The sum is reset on p2d, 3 ns later,
  so that no comparator is still latched while its inputs move to VCM.

- **Latched comparators reversing in the simulator.** In the conversion deck at slow, dcin -0.7,
  six StrongARMs held at their rails swapped within one 0.3 ns step 36 ns after deciding (pulse 74),
  with lat, p2, p2d, p1d and the sum all still, right after a 1.5 ns step across the clock
  generator's gap-delay edge. The same deck with steps held to 0.1 ns from 74.90 to 75.05 us
  (breakpoints) kept every decision at pulse 74, and the reversal moved to pulse 51, outside the
  window. It is therefore the simulator, not a circuit race. The quantizer bench showed the same
  reversal at the same edge with trapezoidal and gear integration. Its cause is a latched StrongARM
  sitting through that edge, so lat now ends about 2 ns after p1d falls and the SR latch alone holds
  the decision through the gap.
- **Random decisions under trapezoidal integration.** With trapezoidal integration the StrongARM
  outputs rang from step to step and decisions scattered over 30 mV of sum. The quantizer bench uses
  gear.

## Whole modulator

- **Stale ones count in the cosimulated logic.** The selects sometimes held fewer or more ones than
  the thermometer. d_cosim drops the rest of a burst of input changes when it must cut a time
  step shorter than its output delay, and the seven comparators change within 0.1 ns. The logic's
  delay is now the bench's longest time step plus 2 ns, and every bench sets that step.
- **Latched comparators flipping in the simulator.** Fully latched StrongARMs swapped state about
  25 ns after the decision, with their inputs still. The clock generator's gap delay fires then,
  ngspice rejects a long step across it, and the retry starts from an iterate where the latch has
  already crossed to its other stable state. In runs of the conversion deck at tt, 40 cycles at
  dcin of 0.7 gave 40 such flips with steps of 10 ns and 31 with 5 ns, and 100 cycles at zero
  input gave 25 with 3 ns and none with 2 ns or 1.5 ns. The benches that convert now use gear with a longest step of 1.5 ns,
  and the wake, sleep and active benches 2 ns.
- **Unresolved count on a 2-D array.** The convert bench passed the seven comparator records as
  one 2-D array to the unresolved count, which rejects it. It now passes them joined.
- **Release time not printed.** The wake deck echoed a .param from its control section, where
  ngspice does not know it. A .meas of the parameter prints it now.
- **Held samples before the release.** In power-down the phases are parked in p2, so the first
  held common-mode sample comes after the release. The settling measure now accepts a sampled
  record that begins after its start, and time points repeated at breakpoints.
