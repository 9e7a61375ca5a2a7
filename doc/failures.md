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
- **Reset never applied in Icarus.** The logic testbench started with pd high and no edge, so the
  asynchronous reset never fired. It now starts with pd low.
