# Strobe delay and timing repair after the clock tree

# Delay p1d inside the logic, ahead of its tree
# The thermometer settles only 1 ns before p1d falls (the quantizer's decision margin), and the
# ones count, window and pointer take about 4 ns more at the slow corner. The comparators hold the
# thermometer until p1 falls again, so the registers may sample it a few ns after the fall at the
# port, and the selects still settle within 10 ns of it.
# Take clkdlybuf4s50 rather than dlygate4sd3, whose 0.42/0.5 um hvt pfet passes 87 nA off at ss and
# -20 C in the kit's models, in either input state, against 10 pA at tt (review V6).
set block [ord::get_db_block]
for {set stage 0} {$stage < $::env(STROBE_DELAY_STAGES)} {incr stage} {
  insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -net strobe \
    -buffer_name strobe_delay$stage -net_name strobe_delayed$stage
}

# Repair timing with the delayed tree, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
