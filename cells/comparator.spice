.subckt comparator VDD VSS IB X RST RST_B OUT

* BIAS
xnba IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for the 10 uA from the bias block, w=4 drawn as two units of the size of xnm
xnbb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second unit
xnm PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half copy, 5 uA into the PMOS diode
xpd PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS diode, 5 uA

* FIRST STAGE
xp1a A1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 15 uA, the largest share because X is the slowest node, w=6 drawn as three units of the size of xp2
xp1b A1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1c A1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 A1 X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L sets X near 0.84 V at 15 uA, short L keeps the gate load on X small

* Both halves of the transmission gate have half-size dummies on each side.
* The NMOS dummy on X is wider than half, which centres the trip current
* near zero. The PMOS half is needed at ss_cold, where the NMOS alone
* leaves X settling for most of the reset after a full swing of A1.
xs1n X RST A1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice minimum, so a half-size dummy exists
xs1p X RST_B A1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same width as the NMOS half, minimum lvt length
xs1nx X RST_B X VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ X side, trimmed width
xs1px X RST X VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ X side, half size
xs1na A1 RST_B A1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ A1 side, half size
xs1pa A1 RST A1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ A1 side, half size

* SECOND STAGE
xcc A1 G2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ about 8 fF, twice the gate load of M2
xp2 A2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA
xm2 A2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the A2 reset level that M3 compares against
xs2 G2 RST A2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NMOS alone is enough at this low level
xs2d G2 RST_B G2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half-size dummy

* THIRD STAGE
* M3 runs at twice the current density of M2, so its trip point lies above
* the A2 reset level and an undecided comparator reads low.
xp3 A3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA
xm3 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the width of M2 at the same current

* OUTPUT GATE
xgp1 NP RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ opens the pull-up in reset, so a mid-level A3 draws no current
xgp2 OUT A3 NP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice minimum for the stacked pull-up
xgn1 OUT A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xgn2 OUT RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds OUT low in reset
.ends
