.subckt level_dac VDD VSS IB X C0 C1 C2 C3 C4
* REFERENCE
xr0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 5 uA, so a 0.5 um unit carries 50 nA

* SINKS
xu0 D0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 1 LSB
xu1 D1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 LSB
xu2 D2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 LSB
xu3 D3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 LSB
xu4 D4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 LSB
xs0 X C0 D0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switches, they move only during calibration
xs1 X C1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 X C2 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 X C3 D3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 X C4 D4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PEDESTAL
xq0 PP IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 LSB into the PMOS diode; with the core's +6 LSB on the baseline the trim code centres near 16 to 20
xq1 PP PP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2 X PP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sources the pedestal into X
.ends
