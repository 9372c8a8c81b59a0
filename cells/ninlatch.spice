.subckt ninlatch VDD VSS VIN VBL IBIAS CLK RST_N CLR FLAG VOUT CAL_DONE CAL_SAT
* BIAS
xbias VDD VSS IBIAS IB_GM IB_DL IB_PM IB_DAC IB_CMP IB_BUF bias

* CURRENT-MODE CORE
xgm VDD VSS IB_GM VIN VBL VI IN CAL CAL_B RST_N gm_stage
xdl VDD VSS IB_DL IN X PIN AG AG_B BG BG_B AIN BIN AX AX_B BX BX_B AP AP_B BP BP_B DUM delay_line
xpm VDD VSS IB_PM PIN X PX PX_B PD PD_B path_mirrors
xdac VDD VSS IB_DAC X C0 C1 C2 C3 C4 level_dac
xcmp VDD VSS IB_CMP X RST RST_B CMP comparator

* TIMING AND FLAG
xpg VDD VSS CLK RST_N CK CB PS ROT ROT_B AG AG_B BG BG_B AIN BIN AX AX_B BX BX_B AP AP_B BP BP_B DUM PX PX_B PD PD_B RST RST_B phase_gen
xfl VDD VSS CK CB PS AG BG ROT_B CMP RST_N CLR BLOCK RISE FLAG SA SA_B SB SB_B SELA SELA_B SELB SELB_B FOL FOL_B flag_logic

* HOLD AND READOUT
xsh VDD VSS VI BUF_IN SA SA_B SB SB_B SELA SELA_B SELB SELB_B FOL FOL_B sample_hold
xbuf VDD VSS IB_BUF BUF_IN VOUT VOUT readout_buffer

* CALIBRATION ENGINE
* cal_fsm runs in Icarus through d_cosim; the bridges carry the kit cells' levels and delays.
xicg CK CLK_EN VSS VSS VDD VDD GCK sky130_fd_sc_hd__dlclkp_1
acin [GCK RST_N RISE] [DGCK DRST DRISE] cal_in
acal [DGCK DRST DRISE] [DC4 DC3 DC2 DC1 DC0 DCAL DDONE DSAT DBLOCK DEN] cal_engine
acout [DC4 DC3 DC2 DC1 DC0 DCAL DDONE DSAT DBLOCK DEN] [K4 K3 K2 K1 K0 KCAL KDONE KSAT KBLOCK KEN] cal_out
* One threshold at half the supply, because a band between two thresholds passes X on
* each edge and Verilog takes 0 to X as a rising clock edge.
.model cal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm"]
.model cal_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xk4 K4 VSS VSS VDD VDD C4 sky130_fd_sc_hd__buf_1
xk3 K3 VSS VSS VDD VDD C3 sky130_fd_sc_hd__buf_1
xk2 K2 VSS VSS VDD VDD C2 sky130_fd_sc_hd__buf_1
xk1 K1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__buf_1
xk0 K0 VSS VSS VDD VDD C0 sky130_fd_sc_hd__buf_1
xkc KCAL VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xkcb KCAL VSS VSS VDD VDD CAL_B sky130_fd_sc_hd__inv_2
xkd KDONE VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
xks KSAT VSS VSS VDD VDD CAL_SAT sky130_fd_sc_hd__buf_1
xkb KBLOCK VSS VSS VDD VDD BLOCK sky130_fd_sc_hd__buf_1
xke KEN VSS VSS VDD VDD CLK_EN sky130_fd_sc_hd__buf_1
.ends
