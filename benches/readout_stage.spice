.subckt readout_stage VDD VBENCH VSS FLAG VOUT CLR
* The sampling stage closes from 20 to 200 ns after FLAG, and CLR follows at 300 ns.
aflag [FLAG] [dflag] flag_in
.model flag_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
adl20 dflag d20 late20
adl200 dflag d200 late200
adl300 dflag d300 late300
adl350 dflag d350 late350
.model late20 d_buffer rise_delay=20n fall_delay=20n
.model late200 d_buffer rise_delay=200n fall_delay=200n
.model late300 d_buffer rise_delay=300n fall_delay=300n
.model late350 d_buffer rise_delay=350n fall_delay=350n
aclose [d20 ~d200] dclose both
aclear [d300 ~d350] dclear both
.model both d_and rise_delay=50p fall_delay=50p
aout [dclose dclear] [closeraw clrraw] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xclose closeraw VSS VSS VBENCH VBENCH close sky130_fd_sc_hd__buf_2
xcloseb closeraw VSS VSS VBENCH VBENCH close_b sky130_fd_sc_hd__inv_2
xclr clrraw VSS VSS VBENCH VBENCH CLR sky130_fd_sc_hd__buf_2
xstage VDD VSS VOUT close close_b sampling_stage
.ends
