.subckt path_mirrors VDD VSS IB PIN X PX PX_B PD PD_B
* PX, PX_B, PD and PD_B stay as ports of the drawn block and are not used here.

* NEWEST SAMPLE MIRROR
* The gate PG is driven by the follower, so PIN is not a diode. In DC the input
* side carries the cell current exactly, since nothing else at PIN takes current.
xin1 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ input units; l=3 for a gain sigma near 0.3%, and six units so that PG stays above the follower's V_SG at the ss_cold peak
xin2 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin3 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin4 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin5 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin6 A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout1 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ output units, equal to the input units, in common centroid with them
xout2 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout3 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout4 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout5 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout6 B PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcin PIN VC A VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74  $ short and wide, so the units keep more of the ss_cold headroom
xcout X VC B VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74  $ equal to xcin

* GATE DRIVER
* PIN reaches the follower's gate Y through xcc, which is flat near the loop's
* crossover. The amplifier below only sets the DC level of Y, so PIN stays the
* single integrator of the loop.
xfol VSS Y PG PG sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=24 ad=69.6 as=75.4 pd=246.96 ps=267.54  $ 70 uA in weak inversion, about 1.2 mS into PG; own well on PG for the lowest V_SG at ss_cold
xfs1 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fourteen 5 uA units feed the follower
xfs2 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs3 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs4 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs5 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs6 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs7 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs8 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs9 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs10 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs11 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs12 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs13 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs14 PG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc Y PIN sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ about 0.45 pF, several times the follower's input capacitance

* LEVEL OF Y
* A symmetric OTA holds PIN at PT, 0.12 V below PG, with about 7 nA of output
* current. Through xcc, PIN already moves with PG to within the divider's 10%, so
* this path only trims that rest and the corner, and adds almost no current at PIN.
xsp1 D1 PIN TS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt pair, so the input range reaches PT at the ff_hot baseline
xsp2 D2 PT TS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst TS PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 0.26 uA tail
xsn1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso1 Y D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ a twentieth of the pair current, for a 0.2 uS transconductance
xsm D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd D3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso2 Y D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPENSATION
* The zero of xrz and xcx leads the follower's pole at PG.
xcx PZ VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF
xrz PIN PZ VSS sky130_fd_pr__res_high_po w=0.35 l=3.5  $ about 3.5 kOhm

* CASCODE GATE
* VC sits a fixed step below PG, so the units' drain-source voltage grows with
* their overdrive from the ff_hot baseline to the ss_cold peak. The follower
* carries the step's current, so none of it reaches PIN.
xrd1 PG PT VSS sky130_fd_pr__res_high_po w=0.35 l=23  $ PIN's level, 0.12 V below PG, between the common gate's limit at the ss_cold peak and xcin's at the ff_hot baseline
xrd2 PT VC VSS sky130_fd_pr__res_high_po w=0.35 l=24  $ with xrd1 about 45 kOhm, a step near 0.24 V to VC
xvcs VC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA from the bias block
xpbs PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbd PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
