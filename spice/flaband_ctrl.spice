* Flaband control logic, Icarus Verilog through d_cosim

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt flaband_ctrl_cosim VDDD VSS CLK RST_N EN TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK
+ CORE_EN TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 READY

* Input bridges
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS)
+ %vd(TRIM1 VSS) %vd(TRIM0 VSS) %vd(CORE_OK VSS)]
+ [clk_d rst_n_d en_d trim3_d trim2_d trim1_d trim0_d core_ok_d] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* Logic, in the port order of flaband_ctrl
adut [clk_d rst_n_d en_d trim3_d trim2_d trim1_d trim0_d core_ok_d]
+ [core_en_d trimq3_d trimq2_d trimq1_d trimq0_d ready_d] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flaband_ctrl.vvp"] delay=10p

* Output bridges
* The 300 ps edges stand in for the slew of a small kit cell at 1.2 V, so the
* buffers below see a realistic input ramp.
aout [core_en_d trimq3_d trimq2_d trimq1_d trimq0_d ready_d]
+ [%vd(core_en_a VSS) %vd(trimq3_a VSS) %vd(trimq2_a VSS) %vd(trimq1_a VSS)
+ %vd(trimq0_a VSS) %vd(ready_a VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=300p t_fall=300p

* Output buffers
xbuf_core_en CORE_EN core_en_a VDDD VSS sg13g2_buf_1
xbuf_trimq3 TRIMQ3 trimq3_a VDDD VSS sg13g2_buf_1
xbuf_trimq2 TRIMQ2 trimq2_a VDDD VSS sg13g2_buf_1
xbuf_trimq1 TRIMQ1 trimq1_a VDDD VSS sg13g2_buf_1
xbuf_trimq0 TRIMQ0 trimq0_a VDDD VSS sg13g2_buf_1
xbuf_ready READY ready_a VDDD VSS sg13g2_buf_1

.ends flaband_ctrl_cosim
