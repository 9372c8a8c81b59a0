.subckt phase_gen VDD VSS CLK RST_N CK CB PS ROT ROT_B AG AG_B BG BG_B AIN BIN AX AX_B BX BX_B AP AP_B BP BP_B DUM PX PX_B PD PD_B RST RST_B
* CLOCK AND DELAYED CLOCK
xbc CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__buf_2
xic CK VSS VSS VDD VDD CB sky130_fd_sc_hd__inv_1
xd1 CK VSS VSS VDD VDD C1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 C1 VSS VSS VDD VDD C2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 C2 VSS VSS VDD VDD C3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 C3 VSS VSS VDD VDD CL sky130_fd_sc_hd__dlygate4sd3_1

* PHASES
* TRK rises one delay gate after PS and falls two after it, so that the dummy
* leaves the previous-sample common gate only once the new previous cell is on it.
xps CK CL VSS VSS VDD VDD PS sky130_fd_sc_hd__nor2_1
xdt PS VSS VSS VDD VDD T0 sky130_fd_sc_hd__dlygate4sd3_1
xdt2 T0 VSS VSS VDD VDD T1 sky130_fd_sc_hd__dlygate4sd3_1
xtrk T0 T1 VSS VSS VDD VDD TRK sky130_fd_sc_hd__or2_1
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
* BNEW is ROT one clock late, from an equal flop. The cells are steered from the two
* Q outputs, so in both rotations the incoming cell switches on a rising Q and the
* outgoing one on a falling Q. Q and Q_N of one flop differ by up to 0.2 ns.
xrot CK ROT_B RST_N VSS VSS VDD VDD ROT ROT_B sky130_fd_sc_hd__dfrbp_1
xrotb CK ROT RST_N VSS VSS VDD VDD BNEW BNEW_B sky130_fd_sc_hd__dfrbp_1
xah ROT VSS VSS VDD VDD AH sky130_fd_sc_hd__dlygate4sd3_1
xbh BNEW VSS VSS VDD VDD BH sky130_fd_sc_hd__dlygate4sd3_1
xas AH VSS VSS VDD VDD ASEL sky130_fd_sc_hd__dlygate4sd3_1
xbs BH VSS VSS VDD VDD BSEL sky130_fd_sc_hd__dlygate4sd3_1

* NEWEST SAMPLE
* The outgoing newest cell leaves PIN's common gate one delay gate after the incoming
* one joins. By then it is on the previous-sample common gate, so its drain never floats.
xap ROT AH VSS VSS VDD VDD AP sky130_fd_sc_hd__or2_1
xapb ROT AH VSS VSS VDD VDD AP_B sky130_fd_sc_hd__nor2_1
xbp BNEW BH VSS VSS VDD VDD BP sky130_fd_sc_hd__or2_1
xbpb BNEW BH VSS VSS VDD VDD BP_B sky130_fd_sc_hd__nor2_1

* CELL SWITCHES
* The tracking selects take the rotation two delay gates late, after TRK has fallen,
* so the cell that has just become newest never returns to the tracking common gate.
xag PS TRK BNEW VSS VSS VDD VDD AG sky130_fd_sc_hd__and3_1
xagb AG VSS VSS VDD VDD AG_B sky130_fd_sc_hd__inv_1
xbg PS TRK ROT VSS VSS VDD VDD BG sky130_fd_sc_hd__and3_1
xbgb BG VSS VSS VDD VDD BG_B sky130_fd_sc_hd__inv_1
xain TRK BSEL VSS VSS VDD VDD AIN sky130_fd_sc_hd__and2_1
xbin TRK ASEL VSS VSS VDD VDD BIN sky130_fd_sc_hd__and2_1
* In reset neither cell tracks, so the dummy holds IN until the rotator runs.
xdum T0 T1 RST_N VSS VSS VDD VDD DUM sky130_fd_sc_hd__nand3_1
xax XW BNEW VSS VSS VDD VDD AX_B sky130_fd_sc_hd__nand2_1
xaxb AX_B VSS VSS VDD VDD AX sky130_fd_sc_hd__inv_1
xbx2 XW ROT VSS VSS VDD VDD BX_B sky130_fd_sc_hd__nand2_1
xbxb2 BX_B VSS VSS VDD VDD BX sky130_fd_sc_hd__inv_1
.ends
