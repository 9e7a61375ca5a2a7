# DWA logic constraints

set period 976.5625

# Clocks
# p1 rises at 0 and p1d 3 ns later, and p1d falls after p1, once the comparators have latched.
# No data path runs between the two clocks' registers, so their relative edges bear on no check.
create_clock -name strobe -period $period -waveform {3 473} [get_ports strobe]
create_clock -name p1 -period $period -waveform {0 470} [get_ports p1]
set_input_transition 1.0 [get_ports {strobe p1}]

# Thermometer and DWA_EN
# They settle at least 1 ns before p1d falls (the quantizer's decision margin), launched by the
# fall before. The comparators' latches then hold them until p1 falls again, so 10 ns after the
# fall is a safe least delay.
set data_inputs [get_ports {therm[*] dwa_en}]
set_input_delay -max [expr {$period - 1.0}] -clock strobe -clock_fall $data_inputs
set_input_delay -min 10.0 -clock strobe -clock_fall $data_inputs
set_input_transition 0.5 $data_inputs

# Selects, code and held thermometer, settled within 10 ns of the fall of p1d
set strobe_outputs [get_ports {sel[*] d[*] held[*]}]
set_output_delay -max [expr {$period - 10.0}] -clock strobe -clock_fall $strobe_outputs
set_output_delay -min 0.0 -clock strobe -clock_fall $strobe_outputs

# Wake preset, settled within 10 ns of the rise of p1
set preset_outputs [get_ports {preset preset_n}]
set_output_delay -max [expr {$period - 10.0}] -clock p1 $preset_outputs
set_output_delay -min 0.0 -clock p1 $preset_outputs

# Power-down
# PD releases while clkgen holds p1 and p1d low, half a period or more before the first fall of
# p1d. A release at the first rise of p1 only lengthens the wake preset by a cycle. Keep a 10 ns
# bound on the reset tree and the preset, without a hold check.
set_input_delay 0.0 -clock p1 [get_ports pd]
set_input_transition 0.5 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports pd]

# Loads
# A select drives one DAC switch's gates (about 10 fF) and its wire, a preset the integrators'
# reset and tie switches.
set_load 0.03 [get_ports {sel[*]}]
set_load 0.1 [get_ports {preset preset_n}]
set_load 0.02 [get_ports {d[*] held[*]}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
