.subckt phase_gen VDD VSS CLK RST_N CK CB PS ROT ROT_B AG AG_B BG BG_B AIN BIN AX AX_B BX BX_B AP AP_B BP BP_B DUM PX PX_B PD PD_B RST RST_B
* CLOCK AND DELAYED CLOCK
xbc CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__buf_2
xic CK VSS VSS VDD VDD CB sky130_fd_sc_hd__inv_1
xd1 CK VSS VSS VDD VDD C1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 C1 VSS VSS VDD VDD C2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 C2 VSS VSS VDD VDD C3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 C3 VSS VSS VDD VDD CL sky130_fd_sc_hd__dlygate4sd3_1

* PHASES
xps CK CL VSS VSS VDD VDD PS sky130_fd_sc_hd__nor2_1
xdt PS VSS VSS VDD VDD TRK sky130_fd_sc_hd__dlygate4sd3_1
xxw C1 CL VSS VSS VDD VDD XW sky130_fd_sc_hd__or2_1
xbx XW VSS VSS VDD VDD PX sky130_fd_sc_hd__buf_1
xbxb XW VSS VSS VDD VDD PX_B sky130_fd_sc_hd__inv_1
xbd PS VSS VSS VDD VDD PD sky130_fd_sc_hd__buf_1
xbdb PS VSS VSS VDD VDD PD_B sky130_fd_sc_hd__inv_1
xd5 CL VSS VSS VDD VDD C5 sky130_fd_sc_hd__dlygate4sd3_1
xd6 C5 VSS VSS VDD VDD C6 sky130_fd_sc_hd__dlygate4sd3_1
xd7 C6 VSS VSS VDD VDD C7 sky130_fd_sc_hd__dlygate4sd3_1
xd8 C7 VSS VSS VDD VDD CR sky130_fd_sc_hd__dlygate4sd3_1
xir CR VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1
xbr CR VSS VSS VDD VDD RST_B sky130_fd_sc_hd__buf_1

* ROTATOR
xrot CK ROT_B RST_N VSS VSS VDD VDD ROT ROT_B sky130_fd_sc_hd__dfrbp_1
xap ROT VSS VSS VDD VDD AP sky130_fd_sc_hd__buf_1
xapb ROT_B VSS VSS VDD VDD AP_B sky130_fd_sc_hd__buf_1
xbp ROT_B VSS VSS VDD VDD BP sky130_fd_sc_hd__buf_1
xbpb ROT VSS VSS VDD VDD BP_B sky130_fd_sc_hd__buf_1

* CELL SWITCHES
xag PS TRK ROT_B VSS VSS VDD VDD AG sky130_fd_sc_hd__and3_1
xagb AG VSS VSS VDD VDD AG_B sky130_fd_sc_hd__inv_1
xbg PS TRK ROT VSS VSS VDD VDD BG sky130_fd_sc_hd__and3_1
xbgb BG VSS VSS VDD VDD BG_B sky130_fd_sc_hd__inv_1
xain TRK ROT_B VSS VSS VDD VDD AIN sky130_fd_sc_hd__and2_1
xbin TRK ROT VSS VSS VDD VDD BIN sky130_fd_sc_hd__and2_1
xdum AIN BIN VSS VSS VDD VDD DUM sky130_fd_sc_hd__nor2_1
xax XW ROT_B VSS VSS VDD VDD AX_B sky130_fd_sc_hd__nand2_1
xaxb AX_B VSS VSS VDD VDD AX sky130_fd_sc_hd__inv_1
xbx2 XW ROT VSS VSS VDD VDD BX_B sky130_fd_sc_hd__nand2_1
xbxb2 BX_B VSS VSS VDD VDD BX sky130_fd_sc_hd__inv_1
.ends
