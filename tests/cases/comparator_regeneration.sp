* comparator regeneration against the time step
* The inputs sit 100 uV above a tie, so q must go high. Run by tests/test_comparator_regeneration.py,
* which gives the kit and the comparator's netlist.
.param vdd=1.8
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/comparator.spice"

* Inputs and thresholds near VCM
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vip inp 0 0.90005
Vin inn 0 0.89995
Vrp refp 0 0.9
Vrn refn 0 0.9

* Smooth latch edge, as the clock generator gives, with no breakpoint
Blat lat 0 v = '1.8/(1+exp(-(time-10n)/0.15n)) - 1.8/(1+exp(-(time-16.4n)/0.15n))'
X1 inp inn refp refn lat pd q vdda 0 comparator
Cq q 0 5f

.option klu method=gear
.control
set num_threads=1
foreach step 0.4n 0.1n 0.005n
  tran 0.1n 20n 0 $step
  meas tran q_at_16n find v(q) at=16n
  meas tran outl_at_16n find v(x1.outl) at=16n
  meas tran outr_at_16n find v(x1.outr) at=16n
  echo regeneration_step $step
end
.endc
.end
