.subckt readout_buffer VDD VSS IB INP INN OUT
* BIAS
xb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA unit, l=4 for output resistance in the sink copy
xb1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ tail, two units
xb2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ output sink, five units
xb3 PC IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ quarter unit for the cascode bias
xpc PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong inversion, 0.2 to 0.3 V above xp4 so that xp3 stays saturated at 1.1 V out, 1.62 V

* INPUT PAIR
xn1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ weak inversion keeps the tail near 0.16 V at 0.7 V input, ss_cold
xn2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* LOAD MIRROR
xp1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt and wide, so the pair drain keeps 0.35 V at 1.1 V input, 1.62 V
xp2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SECOND STAGE
xp3 X D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58  $ five times xp1 at five times its current, so D2 rests at the D1 voltage
xp4 OUT PC X VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ cascode, short so that node X stays fast

* COMPENSATION
xrz D2 Z VSS sky130_fd_pr__res_high_po w=0.69 l=6  $ about 3.3 kOhm, zero in the left half plane near the output pole
xcc Z OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF, unity gain near 13 MHz with the 2 pF stage

* WIRE LOADS
cw_d2 D2 VSS 10f  $ wire load, first-stage output to xp3 and the compensation
cw_out OUT VSS 10f  $ wire load, output devices to the pin
.ends
