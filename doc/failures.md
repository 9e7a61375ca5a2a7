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
- **Gain set by mismatch.** The first stage's cross-coupled loads equalled its diode loads, so
  their conductances cancelled and a millivolt of mismatch could turn the load negative. The
  cross-coupled loads are now 0.8 of the diode loads. That alone left 59.4 dB at tt on the ota_ac
  bench, so the input pair went to W/L = 24/2 and the output sinks to L = 4. Over ten mismatch
  samples at tt the extracted OTA gives 64.8 to 68.2 dB (`signoff sim signoff/sonde_tally.toml
  ota_ac --corner tt`).
- **Finger width moves the threshold.** The kit's models are binned on the width of one finger, so
  a 2 um replica of an 8 um sink sat 15 mV away from it at the same current density, and splitting
  the OTA into fingers cost 1.7 dB of gain. The schematic now gives every OTA device the fingers
  that the layout draws, and each replica in the bias block is made of the same fingers.
- **Common mode below VCM.** The bias block's bare sink diodes set the CMFB reference, and the
  outputs settled up to 28 mV below VCM. The reference is now a replica of the output branch: a
  tail finger driven from the OTA's own ibias node, the nine load fingers at the OTA's density,
  five of the twenty second-stage fingers and one sink finger as the diode. With the tail finger
  2.05 um long the ota_ac operating point put the output common mode within 1.3 mV of VCM at every
  corner, but the wake bench at sleep_us = 0 still settled 5 to 6 mV below it, because switching
  the CMFB adds an offset that the operating point does not see. Doubling the refresh capacitors
  did not change that offset, so they stay at 100 fF. The tail finger is now 2.2 um long, which
  sets the static common mode about 4 to 9 mV high. The wake bench then gives cm1_final_v of
  0.9012 V at tt and 0.8948 V at slow, and cm2_final_v of 0.8989 V and 0.8945 V
  (`signoff sim signoff/sonde_tally.toml wake --corner C --at sleep_us=0`). At slow the common mode
  is still 5.2 and 5.5 mV low, outside the 5 mV aimed at, and the fast corner was not run with the
  2.2 um finger. The same slow run settles cm2 in 9.94 us against the 10 us of wake_cm2, so the
  larger sink gates of the OTA leave that row without margin.

- **Bias held by its start-up at slow.** At slow the start-up's release device M18, a 1/1
  standard-threshold nfet with its gate on ng, stayed off once the core ran, because ng rests at
  0.59 V there. The start-up gate su then stayed at 96% of the supply, and the kick device M19 held
  pg to ng, so the core rested with 8.7 mV across its resistor against 80 mV (startup bench at
  slow, before and after the fix). That state settles, so
  the start-up and wake rows, which judge only the settling, passed. Every run that released the
  bias from power-down or a supply ramp at slow ran on it, while the model's block runs start from
  the operating point, where the core had its full current. It was found from the conversion at
  slow: int1's summing node was still 80 mV off at the end of p2 after a large step, and the output
  moved at 0.27 V/us against 5.8 V/us in the model's integrator run, with ib1 at 0.574 V against
  0.698 V. These figures come from a 10 + 24-cycle copy of the slow conversion deck at dcin +0.7
  with int1's nodes saved, and from the model's integrator deck of the .ci/run of 5e9b326 released
  from power-down, both run with ngspice. M18 is now an lvt device of 2/1, which pulls su to 0.16% of the supply at slow, and a
  1/1 lvt or a 4/1 standard device did as well in a copy of the integrator deck released from
  power-down. The start-up and wake benches print the start-up gate at the end of the run, and a
  row holds it below 10% of the supply (`bias_startup_release`, `wake_bias_release`). The planted
  fault `fault_startup` puts the 1/1 standard device back, which gives 96.3% in the start-up bench
  at slow. With the fix the wake bench at slow settles cm1 and cm2 at 0 us with sleep_us 0 and
  1000, against 5.06 and 9.94 us, with final common modes of 0.9016 and 0.9008 V
  (`signoff sim signoff/sonde_tally.toml wake --corner slow`). Earlier entries that give slow
  figures from the wake or conversion decks (Common mode below VCM, Kick at the end of the wake
  preset, Mean code low at slow) were taken with the core held this way.

- **Loop gain with the probe current's sign swapped.** The loop bench breaks each loop with a 0 V
  source whose plus side is at the OTA's gate and drives its test current into the summing-node
  side. With that orientation the current ratio of the combined voltage and current injections is
  -(1 + ig)/ig, where ig is the probe source's current, but the bench computed -(1 - ig)/ig in all
  eight loops. The error is small only where the gate side draws little current, so int1's
  differential margin came out near its true value and the other three read 20 to 25 degrees
  high. The datasheet of the .ci/run of 4c3dc9a gave 63.39, 122.9, 96.15 and 127.1 degrees for
  int1_pm, int1_cm_pm, int2_pm and int2_cm_pm. With only the sign corrected the same bench gave
  59.20 (int1 in p1 at fast), 98.35, 75.52 and 101.78 degrees, so int1_pm missed at fast. That bench
  also tied the far plates of the sum capacitors that y1 and y2 drive to VCM, where in the macro
  they sit on the floating sum node with the other sum capacitors and the comparators' inputs, and
  it left out the DAC switches, the preset switches and int2's bottom-plate switches. The bench now
  holds a copy of the core's loop filter, sum and quantizer in each phase, drives one loop at a
  time, and gives its combination as three define lines. The first test of those lines failed
  with the correct sign too, because define also replaces its argument names inside the vectors
  that it is given, and the known loop had a node named like an argument. The arguments now carry
  names that no node has. `tests/test_loop_gain.py` runs those
  lines on a one-pole loop with a known return ratio and 1 nF on the probe's gate side, where the
  old sign is off by a factor of 8,378 and the new one by 2e-12. With the macro's loads the worst
  margins are 61.56 degrees for int1_pm (p1 at fast), 98.82 for int1_cm_pm (p1 at fast), 76.28 for
  int2_pm (p1 at tt) and 102.03 for int2_cm_pm (p1 at fast), so the OTA's compensation stays as it
  is. The figures come from `signoff sim signoff/sonde_tally.toml loop --corner C` at tt, slow and
  fast on the deck of ec3ba2e, the same as in the .ci/run of 3e5c179, with the old bench patched
  for the sign-only figures. At the five crossings that
  `crossings/crossings.toml` adds, the worst are 61.08 degrees for int1_pm (fast_hot_low_supply),
  98.93 for int1_cm_pm, 74.54 for int2_pm and 101.93 for int2_cm_pm (`signoff sim
  crossings/crossings.toml loop --corner` with those five). The margins that earlier entries give
  (Kick at the end of the wake preset, MIM capacitor too large for the generator) were taken with
  the swapped sign and the sum capacitors on VCM.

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
- **Thermometer path too long for the decision margin.** The logic counts the thermometer's ones,
  forms the window and adds the pointer from the unregistered thermometer, on the same fall of p1d
  that registers it, and the quantizer only guarantees the thermometer 1 ns before that fall. In
  the stock flow with the kit's full adders, `make flow` gave a setup slack of -5.74 ns at the slow
  corner (ss, 1.6 V, 100 C, with the fast one at ff, 1.95 V, -40 C). Mapping the count to plain
  gates gave -2.89 ns at the same corners. Timed on that routed netlist, the slow views gave -2.89 ns
  at 100 C and -3.73 ns at -40 C, so the flow now takes the cold one, and even the typical view gave
  -0.89 ns. The flow now delays p1d inside the logic, by four delay gates ahead of its tree
  (`flow/post_cts.tcl`), since the comparators hold the thermometer until p1 falls again. The
  registers sample the thermometer later, and the selects still settle 7.7 ns after the fall at
  the port at the slow corner. `make flow` then gives 0.50 ns of setup slack at slow and 0.28 ns of
  hold slack at fast.
- **Icarus crash on queues in a task.** Icarus 13 ended with a segmentation fault, before its first
  line, on a task that filled queues of reals and strings. The logic bench keeps its events in
  fixed arrays. The bench's wrapper fails on any exit code of vvp other than 0.
- **Clock bench steps finer than its edges need.** The clock bench held the step to 0.05 ns over
  its 10 us, 1.5 minutes a run. At 0.1 ns every gap moved by at most 0.007 ns at tt, slow and fast
  and a run takes 1.0 minute (`signoff sim signoff/sonde_tally.toml clock --corner
  tt,slow,fast`). A 1 ns longest step moved the gaps by up to 1 ns, because they are read at 10% of
  the supply on the slow tails of the edges, so the bench keeps a fixed 0.1 ns step.

## Quantizer

- **Quantizer gain of 1.43 at slow.** The comparators' clock fell after p2 had ended, and the
  StrongARM reset kicked the floating ffsum top plates by about 0.44 V, so the next decisions
  started from a shifted common mode. lat now falls as p2 rises, and the sum is reset on p2d. In
  the first landing's CI run the gain was 0.95 at tt, 0.90 at slow and 0.97 at fast.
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

- **Comparators hanging at mid-rail in the simulator.** In the quantizer bench at tt
  (`signoff sim signoff/sonde_tally.toml quantizer --corner tt`, 2/1 pairs), four
  StrongARMs sat at 0.88 V for 2.5 ns after lat rose, their outputs swapping sign at every step,
  until the fall of p1d kicked them. Eight more decided and then changed. The step through the
  regeneration was 0.2 to 0.4 ns, and gear damps a growing mode whose time constant (about 50 ps)
  is far below the step. The deck `tests/cases/comparator_regeneration.sp` holds one comparator
  100 uV above a tie with a smooth lat edge: with steps of 0.4 ns it hangs at mid-rail, with 0.1 ns
  it decides the wrong way, and with 5 ps it decides right 0.55 ns after lat. It is the simulator,
  not a circuit race. The quantizer bench now holds the step near 7 ps from the rise of lat to the fall
  of p1d, through the truncation error of an 80 ps sine on its own node, and the hanging and the
  changes at the decision are gone (`signoff sim signoff/sonde_tally.toml quantizer --corner tt`).
  The conversion bench keeps its longer step, so a decision within about a millivolt of a threshold
  may still go either way there, and `late_decisions` counts those that the strobe settles.
- **SR latches flipping in hold in the simulator.** With the regeneration resolved, the quantizer
  bench still counted latched changes: 2 at fast, and 4 at slow in a run before the last ladder
  trim (`signoff sim signoff/sonde_tally.toml quantizer --corner C`). In each, an SR latch that had held its decision for about 0.5 us swapped within one step
  of 1 to 1.4 ns at the clock edge that starts the next p1, while lat, PD and both StrongARM
  outputs stood still and the latch had no input that could set it. The deck that decided it was
  the quantizer bench with its `.tran` line changed to `.tran 0.1n 50u 0 0.1n`, run at slow on
  the same design. It covers the flip of three latches at 49.93 us, kept every latch through
  that edge and showed no change at all. It is the simulator, not a circuit race. The quantizer bench now takes 2 ns as its
  longest step, and it counts no change at tt, slow or fast. The thresholds moved by up to 0.05 of
  a step with that change, about 2 mV at the sum.
- **Quantizer bench slow.** A run took 9.3 to 11.5 minutes, 31.3 of the 218.1 minutes of runs in
  the .ci/run of ac313dc. Of its 1,059 time points a cycle, the 2 ns longest step set about 490,
  and the 7 ps hold through the whole window from the rise of lat to the fall of p1d set about
  330. The hold now ends once every StrongARM has regenerated to within 20% of the rails, and the
  longest step is 20 ns, as in the conversion bench. That leaves 340 points a cycle. At tt every
  threshold and the gain came out as before to four decimals, the worst threshold error is
  0.2236 step at slow and the worst margin 1.75 ns at fast, and no latched output changed at any
  corner (`signoff sim signoff/sonde_tally.toml quantizer --corner tt,slow,fast`, 4.7 to 5.1
  minutes a run with six runs at once).
- **SR latches flipping in hold with the shorter hold.** With the hold ending at the decision but
  the 2 ns longest step kept, the same three runs counted two latched changes at tt. Comparators
  1 and 2 swapped at 198.37 us, within one 0.81 ns step after two of 2 ns, at the clock edge that
  starts the next p1, which is the signature of the entry above. The same deck with the step
  held near 0.1 ns from 198.0 to 198.55 us, by a second sine on its own node, kept both latches
  and counted no change in the whole run. It is the simulator, not a circuit race, and the bench
  takes 20 ns steps, under which no latch flipped at any corner.
- **Thresholds moving with the corner.** With the regeneration resolved, the quantizer gain was
  1.00 at tt and 1.09 at fast, and at slow the outer thresholds lay beyond the bench's ramp
  (`signoff sim` of the quantizer bench at each corner). At the
  rise of lat the seven comparators' input gates (2/1 each) took charge from the sum, whose
  differential fell by up to a quarter while the stiff taps held, and that share depends on the
  corner and on how late the comparator decides. The input pairs are now 1/0.5, a quarter of the gate
  area at the same W/L, and the ladder's ends were shortened for the smaller compression (A = 3.6).

- **Comparator offsets of a third of a step.** The 1/0.5 input pairs of the four-input StrongARMs
  spread the thresholds by 0.32 step over 30 samples at tt in the offset bench (design review V3).
  Thirty comparators in one deck with a slow input ramp gave a sigma of 15.2 mV against a 40 mV
  step, of which the input devices set most and the 1/0.15 latch devices about 7 mV. Larger
  StrongARM inputs (12/1, 4.9 mV) took so much charge from the sum at the rise of lat that the sum
  fell to 0.44 of its reset value. Each comparator now has a preamplifier, a four-input stage of
  12/1 lvt devices in weak inversion on a shared tail with 300 kOhm loads, ahead of a two-input
  StrongARM. Its gate load is constant through the decision and the StrongARM's kick stays off the
  sum. The same 30-comparator deck gave 4.6 mV at tt, slow and fast.
- **Sum attenuated by the preamplifiers.** With 100 fF units the sum reached 0.111 of the input at
  the comparators in the quantizer bench (`signoff sim signoff/sonde_tally.toml quantizer --corner
  tt`), against 0.169 from an AC run at the operating point. A
  transient deck through the sum's reset gave 0.111 as well, so the design is sized on that figure.
  The units are now 400 fF (W = L = 13.85), and the ladder's taps were trimmed to the sum.
- **Sum left off VCM at slow.** With the units tripled, the sum was still 10 mV from VCM at the end
  of p2 at slow and the y1 bottom plates 12 mV, since the reset switches had kept their 0.5 um
  widths. The thresholds then moved with y1, up to 0.66 step. The resets are now 2 and 4 um wide,
  and the sum settles to 10 uV within 100 ns of p2 at slow.
- **Threshold error at fast with 300 fF units.** With the units tripled to 300 fF and the ladder
  trimmed at tt, the offset bench's error without mismatch was -0.023, 0.103 and -0.212 step at tt,
  slow and fast (`signoff sim signoff/sonde_tally.toml offset --corner tt,slow,fast`), over the
  0.15 of its row at fast. The preamplifiers' gate load was about 30% of the sum, and it moves
  against the MIM units over the corners, so the sum's share moved by -4% at fast and +4% at slow.
  The units are now 400 fF, which cuts that share to about 24%, and the ladder is trimmed to the
  middle of the slow and fast corners. The same bench then gave 0.008, 0.107 and -0.118 step.
- **SR latches flipping in hold at the start of p1.** With the preamplifier, the quantizer bench
  counted 4 latched changes at tt and 2 at fast. In each, a latch that had held its decision for
  500 ns swapped within one step of 0.8 to 1.1 ns, after a step of 2.3 to 3 ns, about 15 ns after
  the clock's rise, while lat and both StrongARM outputs stood still. The same tt deck with steps
  held near 6 ps from 75.215 to 75.415 us kept both latches of the flip at 75.315 us. It is the
  simulator, not a circuit race. The bench now holds its step near 0.2 ns from the rise of the
  clock to the rise of p1.

- **Planted comparator fault not caught.** The first fault_comparator halved the preamplifier's
  device on inp, and in the check .ci/run of 86711fc the offset bench's row still passed (0.040,
  0.138 and 0.087 step at tt, slow and fast). At comparator 0's threshold, the lowest, the sum lies
  120 mV below VCM on inp, so that device is off and the inn and refn devices carry the tail. The
  fault now halves the device on inn, and the same bench gave 0.87, 0.71 and 1.09 step.
- **Mean code low at slow with the larger sum.** In the check .ci/run of 86711fc the transistor
  conversion at slow gave a mean level of +-0.6953 at dcin +-0.7 in every 64-cycle block, while the
  model on the blocks measured at slow gave 0.7009 and 0.7020, and the tt conversion matched the
  model. model_agreement was 0.6696 and 0.558 %FS at slow, against 0.5. A copy with the old strobe
  delay cells gave the same 0.6953. A copy with the sum's old 100 fF units gave 0.6987, so the
  larger units set most of it. The cause was the bias block, held by its start-up at slow (Amplifiers
  and bias). With the OTA at about a ninth of its current, int1 left up to 80 mV at its summing node
  at the end of p2 in the cycles with a large step, and the larger sum took more of the OTA in p1.
  With the start-up released, a conversion at slow and dcin +0.7 gave a mean level of 0.702009, as
  the model did, so model_error_pct_fs was 0 (`signoff sim signoff/sonde_tally.toml convert
  --corner slow --at dcin=0.7`).

## Whole modulator

- **Stale ones count in the cosimulated logic.** The selects sometimes held fewer or more ones than
  the thermometer, and at fast with dcin of -0.7 the loop locked with D at 2 while every
  comparator read 0. d_cosim drops the rest of a burst of input changes when an output forces a
  shorter time step, and the logic was combinational from the comparators to the selects, so
  every burst made outputs. The logic now registers the thermometer on the fall of p1d and
  changes its selects and D only on that edge, so a burst of comparator edges makes no output
  event. The convert bench counts the cycles whose integrated code, D and registered
  thermometer disagree.
- **Benches simulated twice.** The wake and active decks had .meas lines and a control section
  that called run. In batch mode ngspice ran the control section and then the analysis again
  for the .meas lines, which doubled their run time. The wake deck now measures in its control
  section, and the active deck has no control section.
- **Latched comparators flipping in the simulator.** Fully latched StrongARMs swapped state about
  25 ns after the decision, with their inputs still. The clock generator's gap delay fires then,
  ngspice rejects a long step across it, and the retry starts from an iterate where the latch has
  already crossed to its other stable state. In runs of the conversion deck at tt, 40 cycles at
  dcin of 0.7 gave 40 such flips with steps of 10 ns and 31 with 5 ns, and 100 cycles at zero
  input gave 25 with 3 ns and none with 2 ns or 1.5 ns. The benches that convert then took gear
  with a longest step of 1.5 ns. Since lat ends before the gap-delay edge (see Quantizer), the
  conversion bench takes 20 ns and counts 0 code mismatches at every corner.
- **Conversion run time.** A conversion of 10 + 256 cycles took 25 to 29 minutes of one core with
  1.5 ns steps, against the 12 of the plan. Four attempts are recorded. First, KLU, `xtrtol = 7`
  and a 5 ns longest step: 10.3 minutes at tt in a `signoff sim` run beside five other
  simulations. Second, a 20 ns longest step: 8.7 to 9.2 minutes at tt in like conditions, and 553 to
  748 s of ngspice in the .ci/run of 67a714b, eight runs at once on the 8 cores. Third, the
  extracted OTA with its fingers merged, once the drawn cells joined the rows: 642 to 822 s in the
  .ci/run of c60212d, and 587 to 720 s in that of 55fd644, which differs in documents only. A run at 20 ns has about 280 time points a cycle, where the 20 ns limit
  alone would need 49, so most of the points are taken around the clock edges. With no margin
  between the two runs the row stays open (`run_time`). In the .ci/run of ac313dc a conversion
  took 563 to 701 s, but the model bench and its fault (15.3 minutes) and the sleep bench on the
  gate-level logic (19.7 minutes, against 5.5 before) took the sum to 218.1 minutes, over the 200.
  Fourth, the quantizer and clock benches were cut (see Quantizer and Clock generator), and the
  lock's sampled SFDR rows dropped three nominal model runs. The .ci/run of 757c71a still summed
  231.6 minutes on this machine, because each run was slower there: a conversion took 647 to
  793 s of ngspice, one run 13.2 minutes in all, against 563 to 701 s for the same decks in the
  .ci/run of ac313dc. A profile of 30 cycles at tt put 71% of the analysis in loading the
  devices, 551 MOSFETs at about 1.5 us each an iteration, with 290 time points a cycle and a
  quarter of the steps rejected. Longest steps of 50 and 100 ns took 66 and 63 s, and `itl4` of
  20 and 40 took 68 and 63 s with the very same steps, so neither was a gain. Bypass
  (`.option bypass=1`), which reuses a device's last evaluation while its terminal voltages and current stay within reltol of it, cut the 30 cycles from 66 to 53 s and a
  100 us power-down stretch of the wake deck from 16.7 to 12.6 s. The conversion, wake and sleep
  benches now take it. In the .ci/run of 3a7ef02 a conversion took 515 to 677 s and the runs
  189.4 minutes. Against the .ci/run of 757c71a the twelve mean codes moved by -3 to +2 counts,
  signed both ways (the tie resolution of the entry below), the wake figures by at most 0.006 us
  except cm1 at tt, which moved from inside the band to 1.15 us, and the sleep figure by +3.5% at
  tt, +0.4% at slow and +3.3% at fast. Bypass lets each device's current lag by up to abstol, and
  the sleep figure is a sum of leakages, so the sleep bench takes abstol = 0.01 pA, which left
  +0.9% at tt and +1.1% at fast (`signoff sim signoff/sonde_tally.toml sleep --corner tt,fast`).
  In the .ci/run of b58bfb2, with that abstol, a conversion took 441 to 549 s and the runs 164.1
  minutes, within the 200. Decks that differ only in the sleep bench's abstol summed 189.4
  minutes in the .ci/run of 3a7ef02, and the same decks 191.8 minutes, with conversions of 506 to
  707 s, in the .ci/run of 4b703e8, so the sum moves by about a sixth with the machine's load and
  has little margin.
- **Run time over the budget after the quantizer change.** The .ci/run of 5e9b326 summed 279.9
  core-minutes of runs against 200, its longest conversion took 15.6 minutes against 12 (577 to
  854 s of ngspice), and CI took 2954 s against 40 minutes. Kept first were one threshold search in
  the model bench and the search's bypass. Then the sleep bench started from the power-down
  operating point (28.0 to 3.6 minutes, Power-down), the DAC fault was judged on a row at the
  typical corner (one model run in place of twelve, 19.6 to 1.9 minutes), and the wake run ended
  20 us after release in place of 30 (20.3 to 10.5 minutes, with the slow runs on the released
  bias). The .ci/run of 4c3dc9a then summed 176.9 core-minutes, its longest conversion took 10.0
  minutes (480 to 530 s of ngspice), and CI took 1796 s. The tt and fast conversion decks differ
  from those of 5e9b326 only in the start-up device, which did not move their bias, so their drop
  from 577 to 773 s of ngspice did not come from the deck. Fewer long runs shared the machine with
  them, and the entry on conversion run time above shows how the sum moves with the load.
- **Run time over the budget on unchanged decks.** In the .ci/run of 3e5c179 a conversion took
  883 to 1095 s of ngspice, against 480 to 530 s for the same deck in the .ci/run of 4c3dc9a. The
  runs summed 334.1 core-minutes against 200, the longest took 20.6 minutes against 12, and CI
  took 3226 s against 40 minutes. Every bench but the loop bench runs the decks of 4c3dc9a, and
  each took 1.4 to 2.1 times as long (wake 10.5 to 20.8 minutes, offset 6.0 to 9.7, quantizer 17.5
  to 26.2), so the loss did not come from the decks. The loop bench, which now holds the whole core
  in each phase, took 5.9 core-minutes, against a few seconds a run before. The row stays open
  (`run_time`).
- **Simulator settings moving one decision.** At tt and dcin of +-0.7 the old settings (gear,
  1.5 ns, trtol 1) gave 0.089 %FS and the new ones (KLU, `xtrtol = 7`, 20 ns) 0.201 %FS, one count
  apart in 256 cycles, on the design before the comparator change (`signoff sim ... convert
  --corner tt` in both). The sums before the latch agreed within 0.01 mV for the first twelve
  cycles, and at cycle 12 one comparator decided the other way on that same sum, which lay on
  its threshold. From there the two code sequences differ and add up one count apart. It is the
  simulator resolving a tie, as the short deck `tests/cases/comparator_regeneration.sp` shows for
  one comparator 100 uV from its threshold, and it stays open as `settings_comparison`. The
  conversion bench now holds the step through the regeneration (see "Leading code against the
  model" below), and the two settings have not been compared again since. A second comparison on the present
  design, with the comparator change and the extracted OTA and DAC array, gave 0.0893 %FS at
  both dcin of -0.7 and +0.7 under the old settings (`signoff sim ... convert --corner tt --at
  dcin=-0.7,0.7` with the old settings in a copy, 1910 and 1887 s of ngspice), against 0.3125 and
  0.2009 %FS under the new ones in the `.ci/run` of 55fd644. They are two counts and one count
  apart. One count of the mean over 256 cycles is 0.11 %FS, above the 0.1 %FS aim, so the aim
  asks for identical code sequences, and any tie that the two step controls resolve differently
  misses it. Bypass, added to the new settings in this issue's run-time work, moved the tt codes
  at dcin of -0.7 and +0.7 by one count and none (the .ci/runs of 757c71a and 3a7ef02).
  In a copy of the tt conversion deck cut to 30 cycles, the first code after release was 7 as
  landed and 6 with bypass at dcin +0.7, where the preset holds both integrators at zero and the
  ideal code is 6. That first decision is the leading code of design review V1, explained in the
  next entry.
- **Leading code against the model.** In the tt conversion at dcin +0.7 the transistor record
  held one code 6 more than the model's before its first 5, so the two records looked one cycle
  apart (design review R8 and V1). The records do start at the same strobe. The first p2d pulse
  after release follows the first strobe, both hold the integrators for the same four cycles, and
  the sum at each strobe followed the model's w within 0.02 of full scale over the first eight
  cycles. The decisions differed. At cycle 7 the sum stood at w = 0.518, 0.13 step below
  threshold 5 as the model bench finds it, and comparator 5 still decided 1. In a 14-cycle copy
  of the deck comparator 6 decided 1 on the first strobe, 0.5 step below its threshold, and 0 on
  the next strobe with the same sum and taps. The deck stepped 80 to 400 ps through the
  StrongARMs' regeneration, whose time constant is about 50 ps, and gear damps the regeneration
  at such steps, as the threshold search had already found. The same 14 cycles with 0.1 ns steps
  and no bypass decided the first ten codes as the model on the measured blocks does, and the
  eleventh, where the sum lay 0.014 step below threshold 5, the other way. No decision far from
  its threshold went wrong, so the wrong decisions were the simulator's and not a race in the
  circuit. The conversion deck now holds its step near 50 ps from the rise of lat until every
  comparator has resolved, through a 600 ps sine on a capacitor that loads no node. A 40-cycle
  copy with it gives the 14 codes of the 0.1 ns deck as its first 14, and took 92.9 s of
  processor time against 90.1 s without the step control, where the threshold search's 300 ps
  sine took 108.4 s.
  The study decks were copies of the tt deck of the .ci/run of 4b703e8 with the stop time, the
  saved nodes and the step settings changed, run with ngspice directly. In the 256-cycle tt run at dcin +0.7 (`signoff sim
  signoff/sonde_tally.toml convert --corner tt --at dcin=0.7` on commit 2bb4bd7) the records now
  first differ at cycle 35, against cycle 7 before, and 149 of the 256 measured codes agree, with
  the best lag 0. The transistors' own error moved from 0.2009 to 0.0893 %FS, and the peaks of y1
  and y2 fell from 0.64 and 0.48 to 0.31 and 0.18 of full scale. The run took 606 s of ngspice and
  20 s of block runs beside five other simulations on the 8 cores. At fast and dcin +0.7 (`signoff
  sim signoff/sonde_tally.toml convert --corner fast --at dcin=0.7` on commit 5792fda) the first
  19 codes agree, the mean codes are 0.1116 %FS apart against 0.4464 %FS with the ideal blocks in
  the .ci/run of 4b703e8, and 120 of the 256 codes agree at lag 0 and 139 at lag -1. The records
  slip by one cycle where a run of 6s is one code longer or shorter, which is no lag from release.
  At tt and dcin -0.7 (on commit e70d283) the first difference is at cycle 10, 139 of the 256
  codes agree at lag 0, the best lag, and the mean codes are equal.
- **Model agreement on ideal blocks.** The convert bench compared the transistors with a model
  whose blocks were ideal but for the full scale, so the model that makes the SNDR rows was never
  compared with a transistor run (design review V1). The bench now runs the model bench's block
  measurements and threshold search at its own corner and sample, 17 to 32 s of ngspice here,
  and runs the model on them with the input and references as measured at its pins. The model
  runs without noise, since the transistor run has no transient noise. Both records start at the
  first strobe after release. On the transistor record of the tt run at dcin +0.7 in the .ci/run
  of 4b703e8, read again by the new bench with the blocks measured here, the model first differed
  at cycle 7 and 68 of the 256 codes agreed. In mismatch sample 1 at tt and zero input
  (`signoff sim signoff/sonde_tally.toml convert --corner tt --samples 2 --at dcin=0.0` on
  commit b777b1f, sample 1 only, the nominal run and sample 2 stopped to keep to two simulations)
  the records part at cycle 0. Comparator 3 decided 1 on a sum 0.2 step below the threshold that
  the threshold search gives for that sample, and 81 of the 256 codes agree, with the mean codes
  0.1116 %FS apart. The search runs on bench phases, not on the clock generator (design review
  V7), which the threshold work takes up. Without mismatch at tt and zero input (`signoff sim
  signoff/sonde_tally.toml convert --corner tt --at dcin=0.0` on commit 85514f5) the records part
  at cycle 4, the first after the first integration, where the sum stands at w = 0.28 of full scale
  and the search puts threshold 4 at 0.269, 0.045 step lower. The transistors gave 4 and the model
  5, and from there the transistors repeat 3 3 4 4 and the model 5 2 4 3. A search that ends
  within 1/16 step cannot decide such a case (design review V7). 90 of the 256 codes agree, and
  the mean codes are 0.1116 %FS apart.
- **Records parting at the preset's release at slow.** With the step held through the decisions,
  the slow conversion at dcin +0.7 still parts from the model at cycle 3, the first cycle after
  the wake preset's release, where the transistors gave 5 and the model 6. The preset falls at
  the rise of p1 in that cycle, as in the model, but in the transistors the release kicks both
  integrators while the sum samples them. In a copy of that deck cut to 8 us with the inner nodes
  saved, y1 jumps to +0.025 of full scale and drifts to -0.015 by the strobe, y2 to +0.029, and
  the output common modes drop by 34 mV (int1) and 85 mV (int2), so the sum's common mode falls
  by 36 mV under the comparators. The model holds both integrators still until the end of p2.
  This is the kick at the preset's release of design review V5, a circuit effect, which the wake
  work takes up. It is not removed here. In the 256-cycle run (`signoff sim
  signoff/sonde_tally.toml convert --corner slow --at dcin=0.7` on commit b777b1f) 98 of the 256
  codes agree, the mean codes are 0.2232 %FS apart, and the best lag is -2 cycles with 105 equal
  codes, a count that a record which has parted reaches by chance. The peaks of y1 and y2 fell from
  0.47 and 0.29 to 0.24 and 0.23 of full scale. The run took 496 s of ngspice and 17 s of block
  runs, against 497 s of ngspice for the same conversion in the .ci/run of 4b703e8. At slow and
  dcin -0.7 (on commit e70d283) the records part at cycle 3 as well, 101 of the 256 codes agree,
  and the mean codes are equal.
- **Unresolved count on a 2-D array.** The convert bench passed the seven comparator records as
  one 2-D array to the unresolved count, which rejects it. It now passes them joined.
- **Release time not printed.** The wake deck echoed a .param from its control section, where
  ngspice does not know it. A .meas of the parameter prints it now.
- **Held samples before the release.** In power-down the phases are parked in p2, so the first
  held common-mode sample comes after the release. The settling measure now accepts a sampled
  record that begins after its start, and time points repeated at breakpoints.

## Capacitor array

- **MIM spacing at the channel pads.** In the first array the via pad of the last channel track
  lay 0.7 um from the next column's bottom plate. The kit asks for 1.2 um from a MIM bottom plate
  to other metal3 (capm.2b_a in the KLayout deck) and 1.34 um from the MIM itself (capm.11 in
  Magic). The channel is now wider, so every pad clears both rules.
- **Cross coupling in the channel.** With the tracks side by side, the extracted array coupled
  each top plate to the opposite integrator output by about 40 fF and the two top plates to each
  other by 56 fF. VSSA tracks and buses now lie between the top plates, the summing nodes and the
  outputs. Extraction by `signoff extract signoff/dac_caps.toml` leaves under 2.5 fF between any
  two of them, and about 126 fF from each top plate to VSSA.

- **Layout drawn over a stale view.** A layout script opens NAME.mag if one is left in
  build/layout and paints on top of it. Drawn again after the patch of the DAC fault, the array
  shorted a top plate to a bottom-plate track and to VSSA, so a fault run would have crashed
  rather than caught its fault, and the crossed-unit fault could have been caught through those
  shorts rather than its crossed plates. `make layout` now removes NAME.mag before it draws.

## Power-down

- **Select inverters leaking in the DAC switches.** In power-down every select is low and p2d is
  high, so each DAC switch's two select inverters hold an output low with a minimum-length pfet off
  across the supply. At fast (ff, 1.9 V, 85 C) each of these fourteen pfets (W/L = 0.84/0.15)
  passed 32 nA, 448 nA of the 0.63 uA that the sleep bench measured. They are now W/L = 2/0.5, and
  `signoff sim signoff/sonde_tally.toml sleep --corner fast` gives 0.18 uA.
- **Sleep bench slow with the gate-level logic.** With the routed DWA logic on the kit's hd cells
  (270 cells, 2,899 transistors) in place of the cosimulated logic, a tt run of the sleep bench
  took 25.7 minutes of one core under gear with a 2 ns longest step, against 1.6 before. The bench
  now takes KLU and a 20 ns longest step, which moved the tt figure from 0.22032 to 0.21995 uA,
  and a run takes 5.5 minutes at tt and 5.8 at fast (`signoff sim signoff/sonde_tally.toml sleep
  --corner tt` and `--corner fast`, two runs at once).
- **Kick at the end of the wake preset (review V5).** During the preset both OTA outputs are held at
  VCM, so each first-stage node carries the 1.8 pF Miller capacitor, and half the tail current
  must pull it from about 1.14 V, where the power-down operating point leaves it, down to its
  working 0.74 V. At slow, with ib2 at the core current, OTA2's node fell at 0.1 V/us and was still
  0.16 V high when the preset ended 3.2 us after release. Its output pfets were then too weak, so
  cm2 fell 56 mV below its final value at the next cycle sample (4.08 us), overshot, and re-entered
  its band only at 9.94 us. OTA1, at twice that current, was 55 mV high and cm1 fell 16 mV. The
  replica reference of OTA2 was also still rising (0.43 of 0.50 V), since the replica's 0.14 uA
  charges the sink gates and CMFB capacitors through the preset switches. These figures come from
  a copy of the slow wake deck (sleep_us = 0) as signoff wrote it, with more nodes saved, run with
  ngspice. Three attempts followed, each first on the same copy with the bias subcircuit edited.
  1. A replica three times larger (15 of the 20 second-stage fingers and three sink fingers)
     settled the reference by 2 us, but cm2 then fell 85 mV, since the sinks were at full strength
     while the sources were not. Not kept.
  2. ib2 at twice the core current, as ib1, left cm1 falling 17 mV and cm2 22 mV, and both settling
     at 5.06 us in a run that ended 10 us after release. Not kept.
  3. ib1 and ib2 at four times the core current (M6 and M7 W = 16 um) brought both first-stage
     nodes to their working point before the preset ended, and neither common mode left its 1% band
     at slow. The active bench then gave 275.4 uA at tt against 118.5 uA, so the change was
     reverted. It also doubled the output common-mode error at the ota_ac operating point (10.3 mV
     at tt and 8.2 mV at slow, against 5.1 and 4.1 mV) and left the wake's final common modes 6.7 mV
     above VCM at tt and 9.3 mV at fast. The loop margins rose (int1 79.8 against 68.6 degrees at
     tt).

  The kick therefore stays in the design, and the V5 aim of 6 us is unmet at slow, with cm2 at
  9.94 us. The wake figures below are sampled once a cycle at the end of p2, so a step shows at the
  first sample after it. The step is the largest distance of a sample after release from the final
  value (`signoff sim signoff/sonde_tally.toml wake --corner C --at sleep_us=S`, on the schematic).

  | Corner | sleep_us | cm1 settle | cm2 settle | Largest cm2 step | cm1 and cm2 settle with attempt 3 | Largest cm2 step with attempt 3 |
  |---|---|---|---|---|---|---|
  | slow | 0 | 5.06 us | 9.94 us | -56.3 mV at 4.08 us | 0 and 0 us | -4.5 mV at 4.08 us |
  | slow | 1000 | 0 us | 8.97 us | +17.1 mV at 6.04 us | 0 and 0 us | -4.1 mV at 4.08 us |
  | tt | 0 | 1.15 us | 0 us | -5.4 mV at 0.18 us | 1.15 and 1.15 us | -10.3 mV at 0.18 us |
  | tt | 1000 | 1.15 us | 0 us | -5.5 mV at 0.18 us | 0 and 1.15 us | -10.1 mV at 0.18 us |
  | fast | 0 | 1.15 us | 0 us | -7.1 mV at 0.18 us | 1.15 and 1.15 us | -17.8 mV at 0.18 us |
  | fast | 1000 | 1.15 us | 0 us | -7.6 mV at 0.18 us | 1.15 and 1.15 us | -17.9 mV at 0.18 us |

  A fix that leaves the active current alone must either hold the first stage near its working
  point in power-down or give it more current during the preset only. A small current held in each
  OTA's ibias in power-down would do both this and the next entry's work, at some sleep current.
  A longer preset in the logic, or a boost of the bias that the preset switches, are the other
  ways. None of them was tried.
- **Preset boost of OTA2's bias (review V5, fourth attempt).** A mirror in the core, switched on
  by the preset and fed from a copy of OTA1's bias diode, added three times OTA2's bias current
  for the four preset cycles only, so that the active current stayed as it was. At slow with
  sleep_us = 0 it brought cm2 in at 8.97 us against 9.94 us, and cm1 stayed at 5.06 us. Both
  common modes still fell about 40 mV when the preset ended (cm1 to 0.859 V and cm2 to 0.856 V)
  and came back over about 6 us, since the boost's own step off joined the release's kick and the
  common-mode loop then recovers by one refresh a cycle. Not kept. The kick stays, and the V5 aim is
  listed as open.
- **Sleep current still falling (review V6).** In power-down each OTA's tail is off, and its
  first-stage nodes are held only by their diode-connected loads. They rise towards VDDA through
  the loads' subthreshold current, which falls as C nVt / t with about 2.5 pF on each node, and the
  output pfets, 20 fingers against the loads' 9, mirror that current into the outputs and through
  the tie switches into VCM. The OTAs' ibias nodes and the bias block's replica nodes float in the
  same way. A copy of the slow wake deck held in power-down for 100 us, with the logic
  cosimulated, drew 0.160, 0.078, 0.052, 0.031 and 0.017 uA from VDDA over the 10 us windows from
  6, 16, 26, 46 and 86 us, and VCM took nearly all of it back. Switches that hold each ibias node at
  VSSA and each replica diode at VDDA in power-down (four long-channel devices in the bias block,
  tried on the same copy together with attempt 3 of the entry above) left 0.0265 uA in the window
  from 46 us against 0.0307 uA, so they were not kept. The first-stage nodes carry the
  rest, and they are inside the drawn OTA. Holding them at VDDA in power-down takes a power-down
  input on the OTA and a change to its layout, and the first stage would then start about 1 V from
  its working point at wake, which the four-cycle preset does not cover at slow (entry above). That
  change is open, and with it the 5% agreement of the two windows.
  The sleep bench now takes two successive 10 us windows from 40 us after power-down, prints both
  sums and their ratio, and the row takes the later one. A current that falls as 1/t gives a ratio
  of 1.22 over these windows, against 1.71 for two 20 us windows from 20 us.

  The V6 aim of at most 0.3 uA is met at every corner, once the strobe delay of the next entry is
  in, and the 5% agreement is unmet. The figures below are the sum over the pins
  (`signoff sim signoff/sonde_tally.toml sleep --corner C`, on the schematic).

  | Corner | 40 to 50 us | 50 to 60 us, the row | Ratio | Time points | Analysis time |
  |---|---|---|---|---|---|
  | slow | 0.0679 uA | 0.0563 uA | 1.207 | 8,042 | 423 s |
  | tt | 0.0656 uA | 0.0547 uA | 1.198 | 8,259 | 432 s |
  | fast | 0.1115 uA | 0.1011 uA | 1.103 | 8,413 | 466 s |

  Before these changes the bench gave 0.580 uA at slow over 6 to 26 us, in 5,311 time points and
  354 s, and 0.222 uA at tt, in 5,441 time points and 367 s. The run now covers 60 us of
  power-down in place of 26. A longest step of 100 ns in place of 20 was tried to hold the run
  time, and it was not kept: at tt it gave 0.0616 and 0.0512 uA (6.5% low) in 5,881 time points
  and 419 s, 3% less time for 29% fewer points. At slow it gave 0.0652 and 0.0535 uA, and at fast
  0.1057 and 0.0958 uA. Other workers shared the machine during these runs, so the analysis times
  are rough.
- **Sleep windows on a relaxing state (review V6, fix).** The sleep bench now starts from the
  power-down operating point with the clock running, where every node that floats in power-down has
  come to rest, and takes two windows of ten clock cycles from the tenth cycle. Two 10 us windows
  first gave a ratio of 1.161 at slow, because each held a part cycle, and the clock pin's current
  averaged 0.96 nA in one and 0.13 nA in the other. A window of whole cycles from the same phase
  cancels it. A first run also read a gate-level netlist left in the working tree's build folder
  from before the strobe delay change below, and gave 0.352 uA. With the netlist that `make flow`
  writes now, the bench gives the figures below (`signoff sim signoff/sonde_tally.toml sleep`, on
  the schematic, about 70 s of analysis a run against 423 to 466 s).

  | Corner | Earlier window | Later window, the row | Ratio |
  |---|---|---|---|
  | slow | 0.003162 uA | 0.003167 uA | 0.998 |
  | tt | 0.004128 uA | 0.004127 uA | 1.000 |
  | fast | 0.049688 uA | 0.049689 uA | 1.000 |

  A row holds the ratio between 0.95 and 1.05 (`sleep_window_ratio`). The wake bench with
  sleep_us 1000 still enters power-down from active cycles.
- **Strobe delay cells leaking at slow.** Of the 0.580 uA that the sleep bench gave at slow before
  the change above, 0.352 uA was static: an operating point of the sleep deck with PD held high gave
  that current from VDDA, and 87 nA of it flowed in each of the four dlygate4sd3_1 cells that the
  flow inserts to delay the strobe, through the cell's 0.42/0.5 um hvt pfet, in either input state.
  The same cell passes 10 pA at tt, and the other delay cells of the hd library (clkdlybuf4s25,
  clkdlybuf4s50, dlygate4sd1, dlygate4sd2, dlymetal6s2s) pass 7 to 14 pA at slow, from an operating
  point of each cell alone. The flow now inserts clkdlybuf4s50_1. Five clkdlybuf4s25_1 were tried
  first and left a slow setup slack of -1.29 ns, and five clkdlybuf4s50_1 left 0.055 ns. Six give
  0.596 ns at slow and 1.463 ns at fast against 0.503 and 1.288 ns before, and the hold slacks stay
  at 0.927 and 0.282 ns (`make flow` and its corner report). The flow bench passes, with no gate
  failures (`signoff sim signoff/sonde_tally.toml flow`).

## Layout

- **MIM capacitor too large for the generator.** The kit's MIM generator draws at most 30 um on a
  side, so the 32 um Miller capacitors became single 30 um squares (1.8 pF). The loop bench still
  gives int1 a worst margin of 70.5 degrees, in p1 at fast.
- **Resistor width not drawable.** The high-resistance poly generator draws only the kit's fixed
  widths, so the nulling resistors are res_high_po_1p41, 14 um long, in the schematic as well.
- **Ideal wire loads in the schematic.** LVS refuses ideal capacitors, so the estimated wire loads
  left the OTA schematic once it was drawn. Extraction now gives them.
- **Landings too close at minimum length.** A dummy ties both strips to its supply track, and at a
  channel length of 0.15 um the two via landings came 0.12 um apart. A dummy's landings are now one
  piece.
- **Small metal3 pads.** The via stacks from the resistors up to the capacitors' top plates broke
  the metal3 minimum area. Each stack has a 0.6 um metal3 pad.
- **Extracted OTA too slow for the conversion runs.** Magic writes every finger and dummy of the
  OTA as a device of its own, 93 in all, and a tt conversion at dcin of +0.7 with the extracted
  OTA and DAC array took 14.1 minutes of one core, against the 12 of the budget. `make extracted`
  merges the parallel fingers into one device with a multiplier and drops the dummies whose
  terminals are all one net. The same conversion then took 10.2 minutes and gave the same mean
  code (`signoff sim signoff/sonde_tally.toml convert --corner tt --at dcin=0.7`, on the design
  before the comparator change).
- **Merged devices with one finger's mismatch.** The merge first wrote `m=N` alone. The kit
  divides each device's mismatch by sqrt(l*w*mult) and reads no m there, so every merged device
  kept the mismatch of one finger, and every mismatch figure with the extracted OTA was about
  sqrt(N) too pessimistic (design review V4). The merge now writes `mult=N m=N`. With it,
  ota_gain_mismatch at tt over its ten samples gives 65.43 to 67.62 dB, against 65.12 to 70.33 dB
  with `m=N` alone in the .ci/run of 4b703e8 (`signoff sim signoff/sonde_tally.toml ota_ac
  --corner tt --samples 10`). Conversion sample 1 at tt and zero input gives 0.1116 %FS, against
  0.3348 %FS in that .ci/run, but the conversion deck also changed its step control in between,
  so the two changes are not told apart there. Samples 2 and 3 were not run.

The picture `doc/ota_layout.png` is drawn from the GDS by `scripts/layout_png.py`.

## Model

- **Thresholds on separate nodes.** The model bench first measured each comparator on a node of
  its own, loaded with a seventh of the sum's capacitance. Against a run on the real shared sum it
  was wrong by up to 0.4 step at slow, and with the wrong sign (`signoff sim
  signoff/sonde_tally.toml model --corner slow` on both decks), because a comparator's charge
  draw depends on its own threshold, so the seven do not share the sum's load evenly. The bench
  now searches each threshold on the real feed-forward sum and quantizer, as the core connects them.
- **Kick carried into the next decision.** With a 70 ns search cycle the sum and the comparators
  still held the previous decision's kick, and the outer thresholds moved 0.75 step at slow. At
  300 ns and at 500 ns the thresholds agree in the same slow runs, and the bench takes 300 ns.
- **Threshold search on a 1/8-step grid.** The design review (V7) found thresholds 5 and 6 of
  slow sample 2 moved by the same 0.2150 FS to within 1e-5. That was the search, not the circuit.
  The old search took 5 decisions from a first step of one step, so its levels lay on a grid of
  1/8 step about the ideal value, and each threshold came out at an odd multiple of 1/16 step
  (`model_blocks.search_levels` over every decision pattern, `tests/test_search.py`). A move
  against the same search without mismatch was therefore a whole number of 1/8 steps. Six of
  them are 0.75 step, 0.2143 FS at the sources' full scale, and two thresholds that both moved
  six print the same figure. At the 0.7981 V that the slow run without mismatch has at the pins,
  six units print as 0.2148 FS, and the review's 0.2150 FS would need 0.7973 V there. The old
  search was not rerun at slow sample 2, so its full scale at the pins was not read. The model
  bench now searches each threshold on the real clock generator in 8 decisions from a first step
  of two steps, which spans +-3.97 steps and puts each threshold within 1/64 step
  (`sonde_tally/search.py`). Its offsets against the search without mismatch are whole numbers
  of 1/32 step at the sources' full scale, so two thresholds can still print equal offsets, as
  thresholds 0 and 6 of tt sample 1 do at -0.3446 step (`signoff sim signoff/sonde_tally.toml
  model --corner tt --samples 4` on b8b85c2). At slow sample 2 the new search gives thresholds
  5 and 6 offsets of +0.2193 and -0.2506 step and the model an SFDR of 93.09 dB (`--corner slow
  --samples 4` on 96fce84). Its deck holds the clock generator and other sources than the old
  one, so that sample's draw of the comparators need not be the old draw, and the two runs do
  not compare sample by sample.
- **KLU slow on the search deck.** The first search deck on the clock generator had not finished
  its first 2.5 us at tt after 118 s of one core, where the 1.2 us before the release took 1.6 s.
  From the first p1 after the release, a time point took 18 to 28 Newton iterations, against 5
  with u held by a source that read only the centre's node. A behavioural source for u that read
  any other node, even one multiplied by zero, brought the slowdown, and the default sparse
  solver removed it (the first 2.3 us in 4.3 s, against 68 s with KLU). The search deck leaves
  KLU off. Without KLU the 11 cycles of one comparator's search
  took 15 s with the 300 ps step-control sine and 29 s with the quantizer bench's 80 ps, and
  both gave comparator 6 the same threshold at tt (-0.102 step).
- **A near tie read as undecided.** `quantizer.comparator_cycles` takes the StrongARM output that
  first falls through mid-rail as the decision. At slow, comparator 6's last search decision had
  both outputs fall together to about 0.8 V before they split, the losing side crossed first, and the
  first reader refused the search as unresolved, although the StrongARM had resolved 2 ns before
  the strobe. The search now reads each decision from the latch at the strobe and refuses it
  only where the StrongARM outputs then lie within half the supply of each other, or disagree
  with the latch. The quantizer bench's post script still uses that function for its
  `undecided` count, which this work did not change.
- **SR latch flipping in hold in the search.** In the 30 mismatch samples of the offset bench at
  tt, the latch of comparator 0 in sample 17 flipped at 9883.6 ns, 17.6 ns after the clock's
  rise that starts the next p1, with lat low and both StrongARM outputs at the supply, in a
  single step of 1.07 ns. The pump had taken the decision about 290 ns before. The same deck with the step
  held at 0.18 ns or less from 9870 to 9900 ns kept the latch and gave the same threshold, so it
  is the simulator, not a circuit race, as in the quantizer bench (see Quantizer). The search
  refuses a latched change only before the pump has taken the decision, and the model and
  offset benches print the later ones as `latched_changes`.
- **Each capacitor from an array of its own.** The model bench put each DAC unit and each Ci in a
  copy of the array of its own, so with mismatch each copy drew anew and a sample's DAC was no
  one array (design review V2). The bench now drives the ports of one dac_caps and one int2_caps
  instance in turn, one AC run a port in one ngspice session, and reads the current into the
  other plate. Without mismatch at tt the parameter file is the same to the last digit as with the
  copies (`signoff sim signoff/sonde_tally.toml model --corner tt`, run before and after). With
  mismatch the seven units of a sample now differ within the one array, and a port driven twice
  in the same session reads the same current, so the draw holds across the AC runs. The model's
  figures at tt samples 1 and 2, with this change and the merged devices' `mult` together
  (`signoff sim signoff/sonde_tally.toml model --corner tt --samples 2` on commit dfefa3b), are
  an SNDR of 83.98 and 79.87 dB and an SFDR of 94.44 and 85.86 dB, against 84.54 and 80.10 dB
  and 94.30 and 86.82 dB in the .ci/run of 4b703e8. The threshold errors still set them (design
  review V3).
