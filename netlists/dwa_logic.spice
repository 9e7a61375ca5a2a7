* DWA logic, cosimulated

.subckt dwa_logic p1 strobe pd dwa_en th0 th1 th2 th3 th4 th5 th6 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ d0 d1 d2 preset presetn VDDA VSSA

* Estimated input load of the hd cells and their wires
C_in_p1 p1 VSSA 5f
C_in_strobe strobe VSSA 5f
C_in_pd pd VSSA 5f
C_in_dwa_en dwa_en VSSA 5f
C_in_th0 th0 VSSA 5f
C_in_th1 th1 VSSA 5f
C_in_th2 th2 VSSA 5f
C_in_th3 th3 VSSA 5f
C_in_th4 th4 VSSA 5f
C_in_th5 th5 VSSA 5f
C_in_th6 th6 VSSA 5f

* Resolve inputs at mid-supply
* One threshold for both levels, so that a half-resolved comparator still reads 0 or 1.
a_in [p1 strobe pd dwa_en th6 th5 th4 th3 th2 th1 th0]
+ [p1_d strobe_d pd_d dwa_en_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d] dwa_in
.model dwa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* Run the logic built by make cosim
* d_cosim maps each vector most significant bit first. $ROOT is replaced by the project root before a run.
* The delay stands for a flip-flop's clock to output.
a_logic [p1_d strobe_d pd_d dwa_en_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d]
+ [sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d d2_d d1_d d0_d wake_d wake_n_d
+ held6_d held5_d held4_d held3_d held2_d held1_d held0_d] dwa_core
.model dwa_core d_cosim simulation="$ROOT/build/dwa_cosim.so" delay=0.3n

* Restate the asynchronous part of the preset in XSPICE gates
* d_cosim gives no outputs at the operating point, all read 0 until its first event,
* so without these gates preset would be low at the PD operating point. The function
* is unchanged, since the logic already raises preset while pd is high.
a_preset [pd_d wake_d] preset_d dwa_or
.model dwa_or d_or rise_delay=0.1n fall_delay=0.1n
a_presetn [pd_d wake_d] presetn_d dwa_nor
.model dwa_nor d_nor rise_delay=0.1n fall_delay=0.1n

* Drive the switch controls through the kit's hd buffers
a_drive [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d preset_d presetn_d]
+ [sel0_q sel1_q sel2_q sel3_q sel4_q sel5_q sel6_q preset_q presetn_q] dwa_edge
.model dwa_edge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
Xsel0 sel0_q VSSA VSSA VDDA VDDA sel0 sky130_fd_sc_hd__buf_1
Xsel1 sel1_q VSSA VSSA VDDA VDDA sel1 sky130_fd_sc_hd__buf_1
Xsel2 sel2_q VSSA VSSA VDDA VDDA sel2 sky130_fd_sc_hd__buf_1
Xsel3 sel3_q VSSA VSSA VDDA VDDA sel3 sky130_fd_sc_hd__buf_1
Xsel4 sel4_q VSSA VSSA VDDA VDDA sel4 sky130_fd_sc_hd__buf_1
Xsel5 sel5_q VSSA VSSA VDDA VDDA sel5 sky130_fd_sc_hd__buf_1
Xsel6 sel6_q VSSA VSSA VDDA VDDA sel6 sky130_fd_sc_hd__buf_1
Xpreset preset_q VSSA VSSA VDDA VDDA preset sky130_fd_sc_hd__buf_2
Xpresetn presetn_q VSSA VSSA VDDA VDDA presetn sky130_fd_sc_hd__buf_2

* Drive the code pins and the held thermometer with an hd buffer's edges
* They reach no analog block, so bridges with the edge of a buf_2 at tt stand in for the drivers.
a_code [d0_d d1_d d2_d held0_d held1_d held2_d held3_d held4_d held5_d held6_d]
+ [d0 d1 d2 held0 held1 held2 held3 held4 held5 held6] dwa_pin
.model dwa_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.17n t_fall=0.08n

.ends
