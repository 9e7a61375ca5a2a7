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
       is reset on p2d, so the StrongARM's reset kick meets a node that is then reset. The
       quantizer gain is 0.90 to 0.97 from slow to fast.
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
       ``logic_reset`` once the logic bench exists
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
       MOSFETs (488 are used). Faults aim only at short benches. Not met yet: with the time step
       held to 1.5 ns, so that latched comparators do not flip in the simulator, a conversion
       run takes 25 to 29 minutes and the CI run 64 minutes.
     - Wall time of the tt ``convert`` run and of the whole CI run, in the README
   * - R6
     - minor
     - The DWA logic runs on VDDA but is cosimulated, so its leakage is missing from the sleep
       row.
     - The sleep budget is split into analog (0.5 uA) and logic (0.3 uA). The gate-level logic
       joins the sleep bench once it is synthesised.
     - ``sleep``, with the gate-level logic (pending)
   * - R7
     - minor
     - The ideal SQNR is 93 dB, not 97 dB, and threshold errors overload the quantizer on the
       peaks of a -3 dBFS tone.
     - Integrator swings and the comparator input range are budgeted at twice the no-overload
       bounds. The model carries the measured thresholds.
     - ``sndr`` on the model (pending)
   * - R8
     - minor
     - The 256-cycle window and the ladder's drop on the 100 Ohm reference pins take up to
       0.37% of the 0.5% model agreement.
     - The model starts from the same reset on the same cycle and takes the references as
       measured at the pins.
     - ``model_agreement`` (pending)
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
       own run.
     - ``sndr`` on the model (pending)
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
