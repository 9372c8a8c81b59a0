.subckt flag_logic VDD VSS CK CB PS AG BG ROT_B CMP RST_N CLR BLOCK RISE FLAG SA SA_B SB SB_B SELA SELA_B SELB SELB_B FOL FOL_B
* RISE LATCH
xrl CB CMP VSS VSS VDD VDD RISE sky130_fd_sc_hd__dfxtp_1

* ARMING
xirs RST_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
xclr CLR BLOCK RSTB VSS VSS VDD VDD CLRN sky130_fd_sc_hd__nor3_1
xh1 CB RISE CLRN VSS VSS VDD VDD H1 sky130_fd_sc_hd__dfrtp_1
xh2 CB H1 CLRN VSS VSS VDD VDD H2 sky130_fd_sc_hd__dfrtp_1
xh3 CB H2 CLRN VSS VSS VDD VDD H3 sky130_fd_sc_hd__dfrtp_1
xarm H1 H2 H3 VSS VSS VDD VDD ARM sky130_fd_sc_hd__and3_1

* FREEZE
* FZN rises within the period of the first !RISE, before its sample phase, so the
* capacitor with the older sample never tracks again. FLAG comes from the register,
* which is clocked half a period later, away from the edges of the RISE history.
xirb RISE VSS VSS VDD VDD RISEB sky130_fd_sc_hd__inv_1
xfzn ARM RISEB FREEZE VSS VSS VDD VDD FZN sky130_fd_sc_hd__a21o_1
xifz FZN VSS VSS VDD VDD FZNB sky130_fd_sc_hd__inv_1
xfrz CK FZN CLRN VSS VSS VDD VDD FREEZE sky130_fd_sc_hd__dfrtp_1
xflg FREEZE VSS VSS VDD VDD FLAG sky130_fd_sc_hd__buf_2

* CAPACITOR SELECT
xsel ROT_B FZNB VSS VSS VDD VDD SEL sky130_fd_sc_hd__dlxtp_1
xisl SEL VSS VSS VDD VDD SELN sky130_fd_sc_hd__inv_1
xsab FZN SEL VSS VSS VDD VDD SELA_B sky130_fd_sc_hd__nand2_1
xsa SELA_B VSS VSS VDD VDD SELA sky130_fd_sc_hd__inv_1
xsbb FZN SELN VSS VSS VDD VDD SELB_B sky130_fd_sc_hd__nand2_1
xsb SELB_B VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1

* GATED CAPACITOR PHASES
xcab AG FZNB VSS VSS VDD VDD SA_B sky130_fd_sc_hd__nand2_2
xca SA_B VSS VSS VDD VDD SA sky130_fd_sc_hd__inv_2
xcbb BG FZNB VSS VSS VDD VDD SB_B sky130_fd_sc_hd__nand2_2
xcb SB_B VSS VSS VDD VDD SB sky130_fd_sc_hd__inv_2
xfob PS FZNB VSS VSS VDD VDD FOL_B sky130_fd_sc_hd__nand2_1
xfo FOL_B VSS VSS VDD VDD FOL sky130_fd_sc_hd__inv_1
.ends
