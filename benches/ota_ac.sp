* OTA open loop with the first integrator's integration-phase load

.include build/ota.spice
.include build/cmfb.spice
.include build/bias.spice
.include build/tg.spice
.include build/dac_caps.spice

* Supplies, references, phases held in p2
Vdd VDDA 0 {vdd}
Vcm VCM 0 {vcm}
Vrp VREFP 0 {vrefp}
Vrn VREFN 0 {vrefn}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xbias lo ib1 ib2 ref1 ref2 VDDA 0 bias

* Amplifier with its common-mode loop
Xota inp inn outp outn kg ib1 VDDA 0 ota
Xcmfb outp outn kg VCM ref1 lo hi hi lo lo hi VDDA 0 cmfb

* Load of p2: Ci to the summing node, which carries Cs to the references
Xcaps csp csn VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN
+ sjp sjn outn outp 0 dac_caps
Xsp csp sjp hi lo VDDA 0 tg
Xsn csn sjn hi lo VDDA 0 tg

* Drive the inputs; a slow servo from the outputs sets the operating point
Vip inp ap dc 0 ac 0.5
Vin inn an dc 0 ac -0.5
Rfp ap outn 1e9
Cfp ap 0 1
Rfn an outp 1e9
Cfn an 0 1

* Hold the summing node at the output level for the operating point only
Rsp sjp outn 1e9
Rsn sjn outp 1e9

* Stand in for the refresh capacitors' settled charge at DC
Bk ks 0 V = v(ref1) + (v(outp)+v(outn))/2 - v(VCM)
Rk ks kg 1e9

.control
op
let output_cm = (v(outp) + v(outn))/2
let cm_error = (output_cm - v(VCM))*1e3
echo "output common mode $&output_cm V, cmfb $&v(kg) V, vcmref $&v(ref1) V, ibias node $&v(ib1) V"
echo "output_cm_error_mv = $&cm_error"
ac dec 20 1 1e9
let gain = db(v(outp,outn)/v(inp,inn))
let phase = 180 + 180/pi*cph(v(outp,outn)/v(inp,inn))
meas ac dc_gain_db find gain at=10
meas ac gbw_hz when gain=0 fall=1
meas ac ugf_phase_margin_deg find phase when gain=0 fall=1
.endc
.end
