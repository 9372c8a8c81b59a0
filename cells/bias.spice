.subckt bias VDD VSS IBIAS IB_GM IB_DL IB_PM IB_DAC IB_CMP IB_BUF
* REFERENCE
xn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L=2 for mirror accuracy, 10 uA at V_GS near 0.75 V
xn1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies IBIAS into the PMOS diode
xp0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS diode, 10 uA

* OUTPUTS
xp1 IB_CMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA
xp2 IB_BUF PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA
xp3 IB_GM PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA
xp4 IB_DL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA
xp5 IB_PM PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA
xp6 IB_DAC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA

* WIRE LOADS
cw_pb PB VSS 20f  $ wire load, PMOS bias line to six outputs
.ends
