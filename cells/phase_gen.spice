.subckt phase_gen VDD VSS CLK RST_N CK CB PS ROT ROT_B AG AG_B BG BG_B AIN BIN AX AX_B BX BX_B AP AP_B BP BP_B DUM PX PX_B PD PD_B RST RST_B
* CLOCK AND DELAYED CLOCK
xbc CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__buf_2
xd1 CK VSS VSS VDD VDD C1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 C1 VSS VSS VDD VDD C2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 C2 VSS VSS VDD VDD C3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 C3 VSS VSS VDD VDD CL sky130_fd_sc_hd__dlygate4sd3_1

* LATCH CLOCK
* RISE is latched one delay gate after the falling edge, and X stays connected one
* gate longer, so the compare phase keeps its length with the later release below.
xic C1 VSS VSS VDD VDD CB sky130_fd_sc_hd__inv_1

* PHASES
* TRK follows PS by one buffer, so a tracking cell leaves IN just after its gate
* switch opens and well before the newest-sample flops change.
xps CK CL VSS VSS VDD VDD PS sky130_fd_sc_hd__nor2_1
xdt PS VSS VSS VDD VDD TRK sky130_fd_sc_hd__buf_1
xxw C1 C2 VSS VSS VDD VDD XW sky130_fd_sc_hd__or2_1
xbx XW VSS VSS VDD VDD PX sky130_fd_sc_hd__buf_1
xbxb XW VSS VSS VDD VDD PX_B sky130_fd_sc_hd__inv_1
xbd XW VSS VSS VDD VDD PD_B sky130_fd_sc_hd__buf_1
xbdb XW VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1

* COMPARATOR RESET
* Twelve gates after the rising edge, about 5 ns after the rotation at every corner,
* so that the newest-sample mirror has recovered from the charge step on PIN.
xd5 CL VSS VSS VDD VDD C5 sky130_fd_sc_hd__dlygate4sd3_1
xd6 C5 VSS VSS VDD VDD C6 sky130_fd_sc_hd__dlygate4sd3_1
xd7 C6 VSS VSS VDD VDD C7 sky130_fd_sc_hd__dlygate4sd3_1
xd8 C7 VSS VSS VDD VDD C8 sky130_fd_sc_hd__dlygate4sd3_1
xd9 C8 VSS VSS VDD VDD C9 sky130_fd_sc_hd__dlygate4sd3_1
xd10 C9 VSS VSS VDD VDD C10 sky130_fd_sc_hd__dlygate4sd3_1
xd11 C10 VSS VSS VDD VDD C11 sky130_fd_sc_hd__dlygate4sd3_1
xd12 C11 VSS VSS VDD VDD CR sky130_fd_sc_hd__dlygate4sd3_1
xir CR VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1
xbr CR VSS VSS VDD VDD RST_B sky130_fd_sc_hd__buf_1

* ROTATOR
* ROT names the cell that tracks in the coming sample phase and is previous in the
* compare phase before it. It toggles two gates after the falling edge, while neither
* TRK nor XW is high, so the selects below never change inside their windows. NA and
* NB take it at the rising edge as the newest sample, from two equal flops, so the
* incoming cell always switches on a rising Q and the outgoing one on a falling Q.
xc2b C2 VSS VSS VDD VDD C2B sky130_fd_sc_hd__inv_1
xrot C2B ROT_B RST_N VSS VSS VDD VDD ROT ROT_B sky130_fd_sc_hd__dfrbp_1
xna CK ROT RST_N VSS VSS VDD VDD NA sky130_fd_sc_hd__dfrtp_1
xnb CK ROT_B RST_N VSS VSS VDD VDD NB sky130_fd_sc_hd__dfrtp_1

* NEWEST SAMPLE
* A cell joins PIN only once it has left IN.
xaib AIN VSS VSS VDD VDD AIN_B sky130_fd_sc_hd__inv_1
xbib BIN VSS VSS VDD VDD BIN_B sky130_fd_sc_hd__inv_1
xapb NA AIN_B VSS VSS VDD VDD AP_B sky130_fd_sc_hd__nand2_1
xap AP_B VSS VSS VDD VDD AP sky130_fd_sc_hd__inv_1
xbpb NB BIN_B VSS VSS VDD VDD BP_B sky130_fd_sc_hd__nand2_1
xbp BP_B VSS VSS VDD VDD BP sky130_fd_sc_hd__inv_1

* CELL SWITCHES
* A cell joins X only once it has left PIN.
xag PS TRK ROT VSS VSS VDD VDD AG sky130_fd_sc_hd__and3_1
xagb AG VSS VSS VDD VDD AG_B sky130_fd_sc_hd__inv_1
xbg PS TRK ROT_B VSS VSS VDD VDD BG sky130_fd_sc_hd__and3_1
xbgb BG VSS VSS VDD VDD BG_B sky130_fd_sc_hd__inv_1
xain TRK ROT VSS VSS VDD VDD AIN sky130_fd_sc_hd__and2_1
xbin TRK ROT_B VSS VSS VDD VDD BIN sky130_fd_sc_hd__and2_1
xdum AIN BIN VSS VSS VDD VDD DUM sky130_fd_sc_hd__nor2_1
xax XW ROT_B AP_B VSS VSS VDD VDD AX_B sky130_fd_sc_hd__nand3_1
xaxb AX_B VSS VSS VDD VDD AX sky130_fd_sc_hd__inv_1
xbx2 XW ROT BP_B VSS VSS VDD VDD BX_B sky130_fd_sc_hd__nand3_1
xbxb2 BX_B VSS VSS VDD VDD BX sky130_fd_sc_hd__inv_1
.ends
