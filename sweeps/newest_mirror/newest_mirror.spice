.subckt newest_mirror VDD VSS IB PIN X
* MIRROR
xin1 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ input units; eight w=6 l=4 lvt units a side for the 0.4% gain sigma at L=4, and the narrower of the two sizes for a 2 pF gate
xin2 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin3 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin4 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin5 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin6 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin7 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin8 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout1 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ output units, equal to the input units
xout2 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout3 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout4 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout5 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout6 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout7 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout8 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CASCODES
xcin PIN VC A VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74  $ frees PIN from the level of A; l=1 keeps DIBL from parting A and B
xcout X VC B VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74  $ equal to xcin; wide so that its V_DSAT stays near 0.15 V at ss_cold 55 uA
xvc VC VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow diode at 5 uA, about 0.3 V above the cascodes' V_SG
xvcs VC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT LEVEL
* VREF follows VDD down by one lvt V_SG, which places PIN inside the window that the
* input cascode and the common gate below leave at every corner.
xref VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.61 V at ss_cold, 1.26 V at ff_hot
xrefs VREF IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DRIVER
xpa D PIN T VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair at 5 uA a side; PIN on the diode side, so Y moves with PIN
xpb Y VREF T VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xla D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load, lets Y fall to 0.08 V at ss_cold
xlb Y D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts1 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA tail
xts2 T PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfol VSS Y PG PG sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=12 ad=34.8 as=40.6 pd=123.5 ps=144.1  $ follower at 40 uA in weak inversion, 0.7 mS into PG; own well on PG keeps its V_SG under 0.5 V at ss_cold
xfs1 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ eight 5 uA units feed the follower
xfs2 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs3 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs4 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs5 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs6 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs7 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs8 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS
xib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA from the bias block
xpbd PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbs PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
