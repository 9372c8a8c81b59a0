.subckt sampling_stage VDD VSS IN CLOSE CLOSE_B
xsn IN CLOSE HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp IN CLOSE_B HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends
