* Bias start-up from a supply ramp

.include build/bias.spice
.include build/ota.spice

.param ramp_us=1

* Supply ramp, PD held low
Vdd VDDA 0 pwl(0 0 {ramp_us*1u} {vdd})
Vpd PD 0 0
Xdut PD ib1 ib2 ref1 ref2 VDDA 0 bias

* Loads: both amplifiers, inputs at mid-supply
Rh1 VDDA mid 100k
Rh2 mid 0 100k
Xota1 mid mid o1p o1n ref1 ib1 VDDA 0 ota
Xota2 mid mid o2p o2n ref2 ib2 VDDA 0 ota

.tran 5n {ramp_us*1u + 30u} 0 50n
.control
run
let vr = v(xdut.rtop) - v(xdut.rbot)
let final = vr[length(vr) - 1]
let vend = v(vdda)[length(vr) - 1]
let err = abs(vr - final) / final
let band = 0.01
meas tran ramp_end when v(vdda)=$&vend rise=1
meas tran last_out when err=$&band cross=last
let settle = (last_out - ramp_end) * 1e6
if settle < 0
  let settle = 0
end

* Take the start-up gate at the end, which must have fallen once the core runs
* A gate left high keeps the kick device on, and the core then rests at a small current that
* still settles (doc/failures.md, Bias held by its start-up at slow).
let kick = 100 * v(xdut.su)[length(vr) - 1] / vend
echo "bias resistor voltage $&final V after the ramp"
echo "settle_us = $&settle"
echo "kick_gate_pct = $&kick"
.endc
.end
