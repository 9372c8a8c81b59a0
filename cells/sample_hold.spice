.subckt sample_hold VDD VSS VI BUF_IN SA SA_B SB SB_B SELA SELA_B SELB SELB_B FOL FOL_B
* An open switch holds its gate a full V_GS below cut-off, so one gate leaks
* a few pA at ff_hot with 0.4 V across it. The droop needs no T-switch, and a
* single gate keeps the channel charge of the 1.8 kOhm path at a quarter.

* CAPACITOR A
xsan VI SA CA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.8 kOhm with the p side from 0.7 to 1.1 V at ss_cold
xsap VI SA_B CA VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ p side carries the middle and top of the range
xsadn CA SA_B CA VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38  $ dummy, 0.8 of the switch because the held side takes more than half the charge
xsadp CA SA CA VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 ad=3.71 as=3.71 pd=26.18 ps=26.18  $ dummy, 0.8 of the switch
xca CA VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, top plate on the held node
xslan CA SELA BUF_IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ select; the buffer input is already near the sample, so a small gate settles
xslap CA SELA_B BUF_IN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CAPACITOR B
xsbn VI SB CB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbp VI SB_B CB VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsbdn CB SB_B CB VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38
xsbdp CB SB CB VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 ad=3.71 as=3.71 pd=26.18 ps=26.18
xcb CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xslbn CB SELB BUF_IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslbp CB SELB_B BUF_IN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER INPUT FOLLOWER
* The buffer input tracks VI in every sample phase until a freeze, so the
* kept capacitor meets a node one sample step away at most.
xfn VI FOL BUF_IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only the buffer input to move, about 0.1 pF
xfp VI FOL_B BUF_IN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
