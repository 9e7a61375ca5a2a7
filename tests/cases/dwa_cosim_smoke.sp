* DWA logic cosimulation smoke test

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlists/dwa_logic.spice

* Supplies and controls
Vvdd vdd 0 {vdd}
Vp1 p1 0 pulse(0 {vdd} 100n 2n 2n 448n 1000n)
* Strobe like p1d, falling 10 ns after p1
Vstrobe strobe 0 pulse(0 {vdd} 103n 2n 2n 455n 1000n)
Vpd pd 0 pwl(0u 1.8 0.3u 1.8 0.301u 0 8.7u 0 8.701u 1.8 9.25u 1.8 9.251u 0)
Ven dwa_en 0 pwl(0u 1.8 12.6u 1.8 12.601u 0 14.6u 0 14.601u 1.8)

* Thermometer codes, changed 100 ns after each p1 fall
* th2 sits at 0.95 V in cycle 5 and th4 at 0.85 V in cycle 6, 50 mV from the bridge threshold.
Vth0 th0 0 pwl(0u 0 0.6u 0 0.601u 1.8 4.6u 1.8 4.601u 0 5.6u 0 5.601u 1.8)
Vth1 th1 0 pwl(0u 0 0.6u 0 0.601u 1.8 4.6u 1.8 4.601u 0 5.6u 0 5.601u 1.8 9.6u 1.8 9.601u 0 10.6u 0 10.601u 1.8)
Vth2 th2 0 pwl(0u 0 0.6u 0 0.601u 1.8 3.6u 1.8 3.601u 0 5.6u 0 5.601u 0.95 6.6u 0.95 6.601u 1.8 8.6u 1.8 8.601u 0 10.6u 0 10.601u 1.8 15.6u 1.8 15.601u 0)
Vth3 th3 0 pwl(0u 0 1.6u 0 1.601u 1.8 3.6u 1.8 3.601u 0 6.6u 0 6.601u 1.8 9.6u 1.8 9.601u 0 10.6u 0 10.601u 1.8 12.6u 1.8 12.601u 0 13.6u 0 13.601u 1.8 15.6u 1.8 15.601u 0)
Vth4 th4 0 pwl(0u 0 1.6u 0 1.601u 1.8 3.6u 1.8 3.601u 0 6.6u 0 6.601u 0.85 7.6u 0.85 7.601u 1.8 8.6u 1.8 8.601u 0 11.6u 0 11.601u 1.8 12.6u 1.8 12.601u 0 14.6u 0 14.601u 1.8 15.6u 1.8 15.601u 0)
Vth5 th5 0 pwl(0u 0 2.6u 0 2.601u 1.8 3.6u 1.8 3.601u 0 7.6u 0 7.601u 1.8 8.6u 1.8 8.601u 0 10.6u 0 10.601u 1.8 11.6u 1.8 11.601u 0 14.6u 0 14.601u 1.8 15.6u 1.8 15.601u 0)
Vth6 th6 0 pwl(0u 0 2.6u 0 2.601u 1.8 3.6u 1.8 3.601u 0)

Xdwa p1 strobe pd dwa_en th0 th1 th2 th3 th4 th5 th6 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ d0 d1 d2 preset presetn vdd 0 dwa_logic

* Switch gate loads
C_sel0 sel0 0 20f
C_sel1 sel1 0 20f
C_sel2 sel2 0 20f
C_sel3 sel3 0 20f
C_sel4 sel4 0 20f
C_sel5 sel5 0 20f
C_sel6 sel6 0 20f
C_d0 d0 0 20f
C_d1 d1 0 20f
C_d2 d2 0 20f
C_preset preset 0 20f
C_presetn presetn 0 20f

.control
set num_threads=1
tran 10n 17u
linearize v(vdd) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(d0) v(d1) v(d2) v(preset) v(presetn)

* Pack the outputs into one word
let half = v(vdd) / 2
let word = (v(sel0) gt half) + 2 * (v(sel1) gt half) + 4 * (v(sel2) gt half) + 8 * (v(sel3) gt half)
let word = word + 16 * (v(sel4) gt half) + 32 * (v(sel5) gt half) + 64 * (v(sel6) gt half)
let word = word + 128 * (v(d0) gt half) + 256 * (v(d1) gt half) + 512 * (v(d2) gt half)
let word = word + 1024 * (v(preset) gt half) + 2048 * (v(presetn) gt half)

* Count outputs away from both rails
let undefined = 0
let undefined = undefined + (v(sel0) gt 0.1 * v(vdd)) * (v(sel0) lt 0.9 * v(vdd))
let undefined = undefined + (v(sel1) gt 0.1 * v(vdd)) * (v(sel1) lt 0.9 * v(vdd))
let undefined = undefined + (v(sel2) gt 0.1 * v(vdd)) * (v(sel2) lt 0.9 * v(vdd))
let undefined = undefined + (v(sel3) gt 0.1 * v(vdd)) * (v(sel3) lt 0.9 * v(vdd))
let undefined = undefined + (v(sel4) gt 0.1 * v(vdd)) * (v(sel4) lt 0.9 * v(vdd))
let undefined = undefined + (v(sel5) gt 0.1 * v(vdd)) * (v(sel5) lt 0.9 * v(vdd))
let undefined = undefined + (v(sel6) gt 0.1 * v(vdd)) * (v(sel6) lt 0.9 * v(vdd))
let undefined = undefined + (v(d0) gt 0.1 * v(vdd)) * (v(d0) lt 0.9 * v(vdd))
let undefined = undefined + (v(d1) gt 0.1 * v(vdd)) * (v(d1) lt 0.9 * v(vdd))
let undefined = undefined + (v(d2) gt 0.1 * v(vdd)) * (v(d2) lt 0.9 * v(vdd))
let undefined = undefined + (v(preset) gt 0.1 * v(vdd)) * (v(preset) lt 0.9 * v(vdd))
let undefined = undefined + (v(presetn) gt 0.1 * v(vdd)) * (v(presetn) lt 0.9 * v(vdd))

* Print the words before and after each strobe fall, and the count of undefined outputs
* The test compares them with the reference model driven by the same sources.
let i = 0
let undefined_sum = 0
while i lt 17
  let before = 55 + 100 * i
  let after = 59 + 100 * i
  let word_before = word[before]
  let word_after = word[after]
  let undefined_sum = undefined_sum + undefined[before] + undefined[after]
  echo dwa_smoke_word $&i $&word_before $&word_after
  let i = i + 1
end
echo dwa_smoke_undefined = $&undefined_sum
.endc

.end
