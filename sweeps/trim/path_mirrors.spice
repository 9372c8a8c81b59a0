.subckt path_mirrors VDD VSS IB PIN X PX PX_B PD PD_B
* PX, PX_B, PD and PD_B stay as ports of the drawn block and are not used here.
* NEWEST SAMPLE MIRROR
xm1a P1 PIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ input; lvt for headroom, small so that the mirror pole is near 1 ns; w=12 drawn as two units, common centroid with xm2
xm1b P1 PIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1 PIN PCAS P1 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74  $ low-voltage cascode at a quarter of the mirror's density, so its V_SG grows with half the mirror's overdrive
xm2a P2 PIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ output, equal to xm1
xm2b P2 PIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc2 X PCAS P2 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74  $ holds xm2 at the drain voltage of xm1; four fingers keep the drain small on X

* The output stays on X in the comparator's reset as well. There the input dummy
* sinks its own sample through the previous-sample common gate, and the newest
* sample sourced here balances it, so X keeps its reset level at the peak.

* BIAS
* The cascode gate sits a fixed step below the mirror gate, so xm1 keeps a
* drain-source voltage that grows with its overdrive and stays saturated from the
* ff_hot baseline to the ss_cold peak. The step's current is fed into PIN by its
* own source, so the mirror carries the cell current alone.
xb0a IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA from the bias block into two units
xb0b IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs PIN PCAS VSS sky130_fd_pr__res_high_po w=0.35 l=90  $ about 72 kOhm, a step of 0.18 V
xb1 PCAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, 2.5 uA through the step
xb8 PIN PBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to its diode, 2.5 uA into PIN for the step
xb5 PBN PBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb6 PBN IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, 2.5 uA
.ends
