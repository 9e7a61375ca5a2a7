* DAC unit capacitance, bottom plate to top plate

.include build/dac_caps.spice

* Copy the array once for each DAC unit, with that unit's bottom plate driven and every other port held
* The top plate's source carries the unit's charge, its wiring included.
Xp0 top_p0 0 drive_p0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p0 drive_p0 0 dc 0 ac 1
Vtop_p0 top_p0 0 dc 0
Xp1 top_p1 0 0 drive_p1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p1 drive_p1 0 dc 0 ac 1
Vtop_p1 top_p1 0 dc 0
Xp2 top_p2 0 0 0 drive_p2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p2 drive_p2 0 dc 0 ac 1
Vtop_p2 top_p2 0 dc 0
Xp3 top_p3 0 0 0 0 drive_p3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p3 drive_p3 0 dc 0 ac 1
Vtop_p3 top_p3 0 dc 0
Xp4 top_p4 0 0 0 0 0 drive_p4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p4 drive_p4 0 dc 0 ac 1
Vtop_p4 top_p4 0 dc 0
Xp5 top_p5 0 0 0 0 0 0 drive_p5 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p5 drive_p5 0 dc 0 ac 1
Vtop_p5 top_p5 0 dc 0
Xp6 top_p6 0 0 0 0 0 0 0 drive_p6 0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_p6 drive_p6 0 dc 0 ac 1
Vtop_p6 top_p6 0 dc 0
Xn0 0 top_n0 0 0 0 0 0 0 0 drive_n0 0 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_n0 drive_n0 0 dc 0 ac 1
Vtop_n0 top_n0 0 dc 0
Xn1 0 top_n1 0 0 0 0 0 0 0 0 drive_n1 0 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_n1 drive_n1 0 dc 0 ac 1
Vtop_n1 top_n1 0 dc 0
Xn2 0 top_n2 0 0 0 0 0 0 0 0 0 drive_n2 0 0 0 0 0 0 0 0 0 dac_caps
Vdrive_n2 drive_n2 0 dc 0 ac 1
Vtop_n2 top_n2 0 dc 0
Xn3 0 top_n3 0 0 0 0 0 0 0 0 0 0 drive_n3 0 0 0 0 0 0 0 0 dac_caps
Vdrive_n3 drive_n3 0 dc 0 ac 1
Vtop_n3 top_n3 0 dc 0
Xn4 0 top_n4 0 0 0 0 0 0 0 0 0 0 0 drive_n4 0 0 0 0 0 0 0 dac_caps
Vdrive_n4 drive_n4 0 dc 0 ac 1
Vtop_n4 top_n4 0 dc 0
Xn5 0 top_n5 0 0 0 0 0 0 0 0 0 0 0 0 drive_n5 0 0 0 0 0 0 dac_caps
Vdrive_n5 drive_n5 0 dc 0 ac 1
Vtop_n5 top_n5 0 dc 0
Xn6 0 top_n6 0 0 0 0 0 0 0 0 0 0 0 0 0 drive_n6 0 0 0 0 0 dac_caps
Vdrive_n6 drive_n6 0 dc 0 ac 1
Vtop_n6 top_n6 0 dc 0

.control
set num_threads=1
ac lin 1 1e6 1e6

* Take each unit's capacitance from its top-plate current
let units = vector(14)
let units[0] = abs(imag(i(vtop_p0)))/(2*pi*1e6)
let units[1] = abs(imag(i(vtop_p1)))/(2*pi*1e6)
let units[2] = abs(imag(i(vtop_p2)))/(2*pi*1e6)
let units[3] = abs(imag(i(vtop_p3)))/(2*pi*1e6)
let units[4] = abs(imag(i(vtop_p4)))/(2*pi*1e6)
let units[5] = abs(imag(i(vtop_p5)))/(2*pi*1e6)
let units[6] = abs(imag(i(vtop_p6)))/(2*pi*1e6)
let units[7] = abs(imag(i(vtop_n0)))/(2*pi*1e6)
let units[8] = abs(imag(i(vtop_n1)))/(2*pi*1e6)
let units[9] = abs(imag(i(vtop_n2)))/(2*pi*1e6)
let units[10] = abs(imag(i(vtop_n3)))/(2*pi*1e6)
let units[11] = abs(imag(i(vtop_n4)))/(2*pi*1e6)
let units[12] = abs(imag(i(vtop_n5)))/(2*pi*1e6)
let units[13] = abs(imag(i(vtop_n6)))/(2*pi*1e6)

* Compare every unit with the mean of the fourteen
let unit_mean_ff = 1e15*mean(units)
let unit_min_ff = 1e15*vecmin(units)
let unit_max_ff = 1e15*vecmax(units)
let unit_error_pct = 100*vecmax(abs(units - mean(units)))/mean(units)
print unit_mean_ff unit_min_ff unit_max_ff unit_error_pct
.endc
.end
