.subckt gm_stage VDD VSS IB VIN VBL VI IN CAL CAL_B RST_N
* INPUT SWITCH
xsn1 VIN CAL_B VI VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt and wide, about 0.35 kOhm near 0.85 V at ss_cold, so that a hold capacitor that connects settles within its sample phase
xsp1 VIN CAL VI VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ p side twice as wide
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
* The flip output and the replica's output sit under equal cascodes on one gate, so
* both drains hold one level near FD and J follows the flip output at every corner.
xf1 FD FD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xf2 FO FD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 1.5 times the diode, so Gm into the delay line is near 100 uS
xfc IN PCS FO VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ half the width of xf2, so FO carries less capacitance

* REPLICA ON VBL
xgr RD VBL SR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one unit, a quarter of the main stage
xrr SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
xfr1 RD RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ a quarter of the flip diode
xfr2 RO RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ a quarter of the flip output
xfrc JD PCS RO VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CASCODE LEVEL
* Two diodes at the densities of xf1 and the cascodes put FO near FD. At ss_cold
* xcl3 leaves saturation, which lowers PCS for both cascodes alike.
xcl1 PCL PCL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xcl2 PCS PCS PCL VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xcl3 PCS IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA

* J SINK
* J takes its gate from the replica through a low-pass near 1.5 MHz. Slower noise
* is common to two samples one period apart and cancels in I_C. The resistor is
* shorted while RST_N is low, so J has settled when calibration starts. The
* replica's few uA charge the J gates and the capacitor in about 200 ns of reset
* at ss_cold, and JG is within 2 mV of its level 400 ns after the release.
xj0 JD JD JS0 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ J diode; wide, so J stays saturated with IN at 0.39 V at ff_hot
xjr0 JS0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30  $ 24 kOhm
xjf JD JG VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ about 160 kOhm
xjc JG VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF, the J gates add about 0.45 pF
xjs JD RST_B JG VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the filter in reset
xri RST_B RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp RST_B RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xj1 IN JG JS1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four copies sink J = 1.5 I0
xjr1 JS1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
xj2 IN JG JS2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xjr2 JS2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
xj3 IN JG JS3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xjr3 JS3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30
xj4 IN JG JS4 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xjr4 JS4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30

* CELL BIAS
xb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA from the bias block
xb1 PC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbf PC PCF VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ low-pass near 2 MHz on the bias gate, like J, so the bias chain's noise cancels in I_C
xbc PCF VDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF
xbs PC RST_N PCF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the filter in reset
xb3 IN PCF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to xb2, so the cells carry about 5 uA from IBIAS on the baseline

* WIRE LOADS
cw_vi VI VSS 30f  $ wire load, input to the transconductor and the hold
cw_in IN VSS 20f  $ wire load, delay line input
cw_jg JG VSS 5f  $ wire load, J gates
.ends
