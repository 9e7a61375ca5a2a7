Design review
=============

The plan of sonde-tally was reviewed before any circuit existed, and a second set of cases was
raised against the plan and the specification later. Each finding below was worked by hand
from the requirements and the plan, and the design carries its fix. The last column names the
bench or run that shows the fix. Where that bench is not built yet, the item is on the pending
list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Ladder taps of about 24 kOhm with only gate load recover from StrongARM kickback in about
       1 ns. The outer thresholds shrink, and the quantizer gain can pass 4/3, where the loop
       goes unstable, first at slow with dcin of +-0.7.
     - Each tap is decoupled by at least 1 pF of MIM. The comparators latch on the fall of p1
       while the ffsum bottom plates are still driven, and lat falls as p2 rises, before the sum
       is reset on p2d, so the StrongARM's reset kick meets a node that is then reset. In the
       .ci/run of 55fd644 the quantizer gain is 0.93 at slow, 1.04 at tt and 1.07 at fast.
     - ``quantizer`` bench, project row ``quantizer_gain`` (0.8 to 1.2 at every corner);
       ``convert`` at slow, dcin of +-0.7
   * - R2
     - serious
     - Charge held on the CMFB capacitors through power-down leaks away at ff and 85 C, and a
       floating node has no operating point. A cold common-mode loop with a refresh-to-sense
       ratio of 1/4 needs about 20 us to reach 1%.
     - Nothing floats in power-down. The clock phases are parked in p2, so every capacitor plate
       is driven, the OTA outputs are tied to VCM and Ci is shorted, and for four cycles after
       release each CMFB capacitor is held between VCM and a replica of its control voltage. The
       refresh capacitor equals the sense capacitor.
     - ``wake`` at sleep_us of 0 and 1000, rows ``wake_bias``, ``wake_cm1``, ``wake_cm2``
   * - R3
     - serious
     - With lat low in power-down each SR latch sits in hold with nothing to resolve it, and a
       metastable NAND pair draws tens of uA. At release the pointer adds a stale k.
     - PD clears every SR latch (k = 0, D = 0). The DWA pointer resets asynchronously on PD.
       The sleep bench converts for ten cycles before PD.
     - ``sleep`` (row ``sleep_current``); ``convert`` count of unresolved decisions;
       ``logic`` (row ``logic_reset``)
   * - R4
     - serious
     - A p2 phase margin budgeted at the row's own 60 deg drops below it at the fast corner,
       where the MIM capacitors shrink and the MOS parasitics do not. In p1 the feedback factor
       is about 0.8 and the margin was never checked.
     - The OTA is designed for 70 deg in p2 and 60 deg in p1 on the schematic. The loop bench
       measures both phases and prints the worse.
     - ``loop`` (rows ``int1_pm``, ``int1_cm_pm``, ``int2_pm``, ``int2_cm_pm``)
   * - R5
     - serious
     - Twelve whole-modulator runs of 13 to 16 minutes need two rounds on 8 cores, over the
       30-minute aim of CI.
     - Exactly twelve whole-modulator conversion runs, ten cycles of pre-roll, at most 550
       MOSFETs (488 were used in the plan, and the conversion deck has 551 with the hd buffers
       of the selects). Faults aim only at short benches. The conversion, wake and sleep
       benches let ngspice bypass devices that have not moved, and a conversion took 506 to
       707 s and CI 1838 s in the .ci/run of 4b703e8 (see L7).
     - Wall time of the tt ``convert`` run and of the whole CI run, in the README
   * - R6
     - minor
     - The DWA logic runs on VDDA but is cosimulated, so its leakage is missing from the sleep
       row.
     - The sleep budget is split into analog (0.5 uA) and logic (0.3 uA). The sleep bench
       simulates the routed logic of ``make flow`` on the kit's hd cells in place of the
       cosimulated logic.
     - ``sleep`` (row ``sleep_current``), with the gate-level logic
   * - R7
     - minor
     - The ideal SQNR is 93 dB, not 97 dB, and threshold errors overload the quantizer on the
       peaks of a -3 dBFS tone.
     - Integrator swings and the comparator input range are budgeted at twice the no-overload
       bounds. The model carries the thresholds that the model bench measures on the real sum
       and quantizer at each corner and sample.
     - ``model`` (rows ``sndr``, ``sfdr``, ``sndr_dwa_off``)
   * - R8
     - minor
     - The 256-cycle window and the ladder's drop on the 100 Ohm reference pins take up to
       0.37% of the 0.5% model agreement.
     - The model starts from the same reset on the same cycle, runs on the blocks measured at
       the conversion's own corner and sample, and takes the references and the input as measured
       at the pins. Both records start at the first strobe after PD release. In the .ci/run of
       ac313dc the transistor run held one code more before the model's first. The cause was the
       conversion deck's steps of 80 to 400 ps through the comparators' regeneration, at which
       comparators decided wrongly up to half a step from their thresholds. A short deck with
       0.1 ns steps decided no code far from its threshold the other way, so it was the simulator
       and not a race in the circuit. The deck now holds its step near 50 ps through each decision (Design failures,
       Whole modulator, "Leading code against the model").
     - ``convert`` (row ``model_agreement``, with ``model_same_codes``,
       ``model_first_difference`` and ``model_lag_cycles`` printed)
   * - R9
     - minor
     - At zero input the first decision after PD is an exact tie, and an unresolved level could
       reach the cosimulated logic as unknown.
     - The bridge thresholds map every level to 0 or 1. ``convert`` counts decisions not
       resolved to a rail by p2d.
     - ``convert`` (unresolved count printed)
   * - R10
     - minor
     - int2 at half the tail current settles only to 0.5 to 2.5% in p2.
     - Accepted. It acts as a2 slightly below 1, and the model takes int2's settling from its
       own run. The model bench measures each integrator's time constant and slew rate in p2
       on the real clock generator and loads.
     - ``model`` (row ``sndr``)
   * - C1
     - serious
     - The noise budget integrates the OTA noise from 10 Hz to 8 kHz only. int1 is sampled at
       1.024 MHz, so its wideband thermal noise folds into the band about eleven times in power.
       An OTA with 12 uV thermal and 22 uV flicker in band reads 30 uV with kT/C, but 49 uV
       once folded, above the 40 uV limit.
     - The noise bench integrates the OTA's thermal noise over its whole closed-loop bandwidth
       and scales it by 2 x 8 kHz / fs, then adds in-band flicker and kT/C.
     - ``noise`` (row ``noise``)
   * - C2
     - serious
     - The sleep row measured only the VDDA current, while the ladder runs from VREFP to VREFN.
       A ladder switch left on in power-down draws 8 uA from VREFP unseen, and so would a static
       path from VCM or the inputs.
     - The sleep bench sums the currents of VDDA, VREFP, VREFN, VCM and both inputs and holds
       the sum to the 1 uA limit.
     - ``sleep`` (row ``sleep_current``)
   * - C3
     - serious
     - The loop bench swapped its current injection's sign, so three margins read 20 to 25 deg
       high.
     - The sign is corrected, each phase carries the macro's loads, and a known loop tests the
       combination.
     - ``loop`` (.ci/run of 3e5c179), ``tests/test_loop_gain.py``
   * - C4
     - minor
     - At ff, 1.9 V, -20 C the p2d-fall to p1-rise gap is below its documented 10 ns least.
     - None in the circuit. The phases do not overlap, and the documents say so.
     - ``signoff sim crossings/crossings.toml clock --corner fast_cold``

Review of the first landing
---------------------------

The first landing at the typical corner was reviewed by running short decks at slow and fast.
Each finding below names the fix that the design now carries and the run or row that covers it.
Rows not yet met stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - At fast with dcin of -0.7 the cosimulated logic kept D at 2 while every comparator read 0,
       because d_cosim dropped input edges that made combinational outputs.
     - ``rtl/dwa.sv`` registers the thermometer, the selects and D on the fall of p1d, and
       nothing combinational runs from the comparators to the DAC. The selects reach the DAC
       through the kit's hd buffers.
     - ``convert`` prints ``code_mismatches`` (project row ``code_mismatches``, 0 at every
       corner); ``tests/test_dwa_cosim.py`` against the reference model
   * - L2
     - serious
     - At ff, lat fell 0.19 ns before the sum reset began.
     - clkgen orders the edges by logic. p1d is cleared by the delayed rise of lat, and p2d is
       p2 gated by the delayed fall of lat.
     - ``clock`` bench, project rows ``clock_lat_gap``, ``clock_p1_p2_gap``,
       ``clock_p2d_p1_gap``, ``clock_strobe_gap``
   * - L3
     - serious
     - At slow the sum swung 64 mV during the decision, and six latched comparators reversed
       36 ns after deciding.
     - A deck with 0.1 ns steps around the reversal kept every decision, so the reversal is the
       simulator at the gap-delay edge (``doc/failures.md``). lat now ends before that edge. On
       the new clock the bench still showed comparators hanging at mid-rail, which the short deck
       ``tests/cases/comparator_regeneration.sp`` shows to be gear damping the latch's 50 ps
       regeneration at steps of 0.1 to 0.4 ns. The quantizer bench holds the step near 7 ps until
       every comparator has decided, and to 20 ns elsewhere. SR latches that flipped in hold in
       the simulator under other step patterns kept their state in runs with 0.1 ns steps. The
       input pairs are 1/0.5, a quarter of the old gate load, and the ladder is set for the
       smaller kick.
     - ``quantizer`` bench, project rows ``quantizer_threshold_error``,
       ``quantizer_latched_changes``, ``quantizer_decision_margin``; ``convert`` prints
       ``late_decisions``
   * - L4
     - serious
     - The quantizer bench ran on ideal pulses with y1 and y2 at VCM.
     - The bench runs on clkgen with the core's phase loads and swings y1 and y2 over twice their
       bounds. The kick of the input gates compresses the sum by a share that depends on the
       corner. With the 2/1 pairs the gain was 1.00 at tt and 1.09 at fast, and at slow the outer
       thresholds lay beyond the ramp (``signoff sim`` of the quantizer bench at each corner).
       With 1/0.5 pairs it is 0.93 to 1.07 from slow to fast (.ci/run of 55fd644).
     - the same quantizer rows; the worst threshold error is 0.224 step at slow against the row's
       0.25 (.ci/run of 55fd644)
   * - L5
     - serious
     - convert sampled D at the rise of p2d, before the logic's outputs followed.
     - convert records the selects in the middle of each p2d pulse and checks them at both ends.
     - ``code_mismatches``
   * - L6
     - serious
     - Cross-coupled loads equal to the diode loads let mismatch set the OTA's gain.
     - The cross-coupled loads are 0.8 of the diode loads, with a longer input pair and output
       sinks to keep the gain.
     - project row ``ota_gain_mismatch`` (10 samples at tt); ``ota_gain``
   * - L7
     - serious
     - A conversion run took 25 to 29 minutes and CI 64 minutes.
     - KLU, ``xtrtol = 7``, a 20 ns longest step in the convert bench and 100 ns in the wake
       bench, and the wake and active decks no longer run twice. A tt conversion took 8.7
       minutes of one core in a ``signoff sim`` run with at most eight simulations on the eight
       cores, against 2650 to 3170 s in the earlier record with 8 runs at once. The old settings
       (gear, 1.5 ns, trtol 1) and the new ones give 0.089, 0.000, 0.089 and 0.201, 0.000,
       0.201 %FS at tt, one count apart in 256 cycles at dcin of +-0.7, from a decision whose sum
       agreed within 0.01 mV in both runs.
     - README run times, from the CI logs. With bypass in the conversion, wake and sleep benches
       and the shorter quantizer hold, a conversion took 506 to 707 s and CI 1838 s, with 191.8
       minutes of runs, in the .ci/run of 4b703e8, and 441 to 549 s, 1604 s and 164.1 minutes
       in that of b58bfb2 (``settings_comparison`` in ``signoff/pending``)
   * - L8
     - minor
     - Sleep current 0.63 uA for the analog part alone.
     - The select-inverter PMOS of every DAC switch is lengthened. The bench prints each pin.
     - ``sleep`` (row ``sleep_current``)
   * - L9
     - minor
     - kT/C took the nominal MIM density and left out the parasitic factor.
     - The noise bench measures Cs and the top-plate parasitic on the netlist of the corner, the
       extracted DAC array's, and applies (1 + Cp/Cs) squared.
     - ``noise``: 25.6 uVrms at fast, with a parasitic factor of 1.36 (.ci/run of 55fd644)
   * - L10
     - minor
     - VDDA came from an ideal source and the logic's outputs had 1 ns ideal edges.
     - The benches feed VDDA through 10 Ohm with 1 nF, and the selects and presets reach the
       analog through hd buffers.
     - every transistor bench
   * - L11
     - serious
     - ``make convert`` ended in an error because model_agreement is not measured yet.
     - ``make convert`` reads the rows from the run and accepts an unmeasured row only while it
       stands on the pending list.
     - ``make convert``; ``tests/test_convert_rows.py`` reads sample logs, and the command was
       not yet run end to end on a fresh clone
   * - L12
     - minor
     - int1's output common mode settled 28 mV below VCM.
     - The bias block replicates the OTA's output branch at equal current density.
     - ``wake`` prints ``cm1_final_v`` and ``cm2_final_v``. With the extracted OTA they lie
       within 5 mV of VCM at every corner, the worst 4.97 mV low (cm2 at slow) in the .ci/runs of
       c60212d and 55fd644, where wake_cm2 at slow took 9.94 us of its 10 us

Cases found while building the model and the logic
--------------------------------------------------

The model bench, the logic bench and the logic's flow raised the cases below. Each names the fix
that the design carries, or the reason for none, and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The logic counts the thermometer's ones and adds the pointer from the unregistered
       thermometer on the same fall of p1d that registers it, and the quantizer only holds the
       thermometer 1 ns before that fall. The stock flow gave -5.74 ns of setup slack at slow.
     - The flow delays p1d inside the logic by four delay gates ahead of its tree, since the
       comparators' SR latches hold the thermometer until the next rise of lat. The selects settle
       7.7 ns after the strobe's fall at the port at slow, within the 12 ns before p2d.
     - ``flow`` (rows ``flow_setup`` and ``flow_hold``)
   * - M2
     - minor
     - A layout script paints on a NAME.mag left in its folder, so a planted layout fault drawn
       again shorted a top plate to VSSA.
     - ``make layout`` removes NAME.mag before it draws.
     - the faults of ``signoff/dac_caps.toml`` and ``signoff/sonde_tally.toml``
   * - M3
     - minor
     - The comparators' input pairs of W/L = 1/0.5 (review L3) give mismatch offsets of up to
       0.75 step at the sum in the model bench's slow samples. The lowest SNDR over the twelve
       mismatch samples is 77.7 dB (slow, sample 2, .ci/run of ac313dc), 1.7 dB above the row.
     - None yet. The offsets are shaped by the loop like quantization error, and the row is
       met over its samples. Larger input pairs bring back the kick that L3 removed.
     - ``model`` (row ``sndr`` over four samples at each corner)
   * - M4
     - minor
     - With the routed logic on hd cells the sleep current at slow is 0.579 uA, against 0.22 uA
       before, and it is not settled. In the sleep deck run to 66 us after PD at slow, the VDDA
       current averaged 0.467, 0.393 and 0.376 uA over three successive 20 us windows, and it
       swings between 0.01 and 0.74 uA with the running clock.
     - None yet, and the cause is not found. The row is met over the 20 us window that the
       architecture sets, 6 us after PD, and the figure printed is the higher early value.
     - ``sleep`` (row ``sleep_current``)

Review of the model and logic landing
-------------------------------------

The review of the model and logic landing (findings V1 to V8 of the design review) asked for
quantizer thresholds that hold, a model compared with the transistors on its measured blocks, and
margin on the wake and sleep rows. Each finding below names what the design and its benches now
carry and the run or row that covers it. The figures come from the final ``.ci/run`` that the
README names, unless an entry names another run. Aims not yet met stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - ``model_agreement`` compared the transistors with a model whose blocks were ideal, and the
       two records were one cycle apart (R8).
     - convert measures the model's blocks (``sonde_tally/blocks.py``) and searches the seven
       thresholds (``sonde_tally/search.py``) at its own corner and sample, runs the model on them
       without noise, and lines the records up at the first strobe after release. It prints the
       lag and the codes that agree. The leading code came from the conversion deck's 80 to 400 ps
       steps through the StrongARMs' regeneration, at which comparators decided wrongly; the deck
       now holds its step near 50 ps through each decision (R8). The miss at slow came from the
       bias block, whose start-up held the core at about a ninth of its current after power-down
       release; its release device is now an lvt 2/1.
     - ``convert`` (row ``model_agreement``, with ``model_lag_cycles`` and ``model_same_codes``),
       ``startup`` and ``wake`` (rows ``bias_startup_release``, ``wake_bias_release``, fault
       ``fault_startup``)
   * - V2
     - serious
     - ``sndr_dwa_off`` and ``sfdr`` were judged without mismatch, and each DAC unit of a sample
       was drawn on its own copy of the array.
     - The lock judges both rows over four samples at each corner. The model bench measures a
       sample's seven units and Ci on one instance of the array, one AC run a port.
     - ``model`` (rows ``sndr``, ``sndr_dwa_off``, ``sfdr``)
   * - V3
     - serious
     - Threshold errors of up to 1.0 step set the SNDR (77.7 dB at slow sample 2).
     - Each comparator has a preamplifier of 12/1 lvt devices in weak inversion ahead of a
       two-input StrongARM, the sum's units are 400 fF, its reset switches are widened with them,
       and the ladder is trimmed to the sum.
     - ``offset`` (rows ``comparator_offset``, ``comparator_offset_spread``,
       ``comparator_offset_worst``, fault ``fault_comparator``), ``quantizer``, ``model``
   * - V4
     - serious
     - The merged extracted OTA wrote ``m=N`` without ``mult=N``, so a merged device kept one
       finger's mismatch.
     - ``scripts/merge_extracted.py`` writes ``mult=N m=N``, and the README and configuration
       say so.
     - ``ota_gain_mismatch``, ``convert_mismatch``, the model samples
   * - V5
     - minor
     - cm2 re-entered its band at 9.94 us of 10 at slow after a 62 mV drop at the preset's end.
     - At slow the bias start-up stayed on after power-down release and held the core at about a
       ninth of its current, so OTA2's first stage was still above its working point when the
       preset ended. The start-up's release device is now an lvt 2/1, and cm1 and cm2 stay within
       their 1% bands from release at slow. Four earlier attempts on the held bias are recorded in
       ``doc/failures.md`` (Power-down).
     - ``wake`` (rows ``wake_cm1``, ``wake_cm2``, ``wake_cm1_aim``, ``wake_cm2_aim``,
       ``wake_bias_release``)
   * - V6
     - minor
     - The sleep figure was taken while the current still fell.
     - Four strobe delay cells that leaked 87 nA each at slow were replaced by clkdlybuf4s50
       cells. After an active run the OTAs' first-stage nodes relax through their loads, and the
       current falls as 1/t for milliseconds, so the bench starts from the power-down operating
       point, where those nodes have come to rest, with the clock running. It takes two windows of
       ten clock cycles and prints their ratio.
     - ``sleep`` (rows ``sleep_current``, ``sleep_window_ratio``)
   * - V7
     - minor
     - The threshold search ended within 1/16 step on ideal phases, and two thresholds moved by
       the same 0.2150 FS at slow sample 2.
     - The search runs on the real clock generator with 8 decisions from a first step of 2 steps
       and ends within 1/64 step. The equal moves were the old search's 1/8-step grid: six grid
       steps are 0.2143 FS.
     - ``model``, ``offset``
   * - V8
     - minor
     - The datasheet gave only each row's worst figure and no SNDR against level.
     - The datasheet has a typical column, each sample's SNDR with DWA on and off and SFDR, and
       the model's SNDR from -90 to 0 dBFS at tt with its peak, dynamic range and overload level,
       from the model bench's sweep in CI.
     - ``scripts/datasheet.py`` (rows ``sndr_peak``, ``dynamic_range``)
