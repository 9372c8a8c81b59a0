.subckt gm_stage VDD VSS IB VIN VBL VI IN CAL CAL_B
* INPUT SWITCH
xsn1 VIN CAL_B VI VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt and wide; at w=4 the gate had 3.2 kOhm near 0.85 V at ss_cold, and VI settled late after each hold capacitor connected
xsp1 VIN CAL VI VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ p side twice as wide
xsn2 VBL CAL VI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ baseline during calibration
xsp2 VBL CAL_B VI VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRANSCONDUCTOR
xg1 FD VI S1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one of four units, 1/gm well below the degeneration
xr1 S1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ 32 kOhm a unit, Gm near 100 uS for four
xg2 FD VI S2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr2 S2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
xg3 FD VI S3 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr3 S3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
xg4 FD VI S4 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr4 S4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40

* FLIP MIRROR
xf1 FD FD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide so that the diode takes under 0.87 V at 70 uA, ss_cold
xf2 IN FD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ sources I0 + Gm*v into the delay line

* REPLICA ON VBL
xgr RD VBL SR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one unit, a quarter of the main stage
xrr SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
xfr1 RD RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ a quarter of the flip diode
xfr2 JD RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xj0 JD JD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ J diode
xj1 IN JD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four copies sink J = I0
xj2 IN JD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj3 IN JD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj4 IN JD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CELL BIAS
xb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA from the bias block
xb1 PC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 IN PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the few uA that the cells carry on the baseline

* WIRE LOADS
cw_vi VI VSS 30f  $ wire load, input to the transconductor and the hold
cw_in IN VSS 20f  $ wire load, delay line input
.ends
