Sample and hold settling from 0.7 to 1.1 V, and charge injection
.include ../cells/bias.spice
.include ../cells/sample_hold.spice
.include ../cells/readout_buffer.spice
.include sampling_stage.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref ref 0 1.2
xr ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm bdl bpm bdac bcmp ibuf bias
vgm bgm 0 0.6
vdl bdl 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6

* INPUT
* VI steps from 0.7 to 1.1 V, back to 0.7 V and up to 0.9 V, each step at the
* start of a window, and rests for one more window at each level.
vsrc src 0 pwl(0 0.7 100n 0.7 100.3n 1.1 150n 1.1 150.3n 0.7 200n 0.7 200.3n 0.9)
rsrc src vi 1k
cw_vi vi 0 30f  $ wire load, transconductor input

* PHASES
* Capacitor A tracks for 11 ns from every 25 ns from 100 to 225 ns.
* Capacitor B and the selects stay open, the follower tracks with A.
vpa pa 0 pwl(0 0 100n 0 100.1n {vdd} 111n {vdd} 111.1n 0
+ 125n 0 125.1n {vdd} 136n {vdd} 136.1n 0
+ 150n 0 150.1n {vdd} 161n {vdd} 161.1n 0
+ 175n 0 175.1n {vdd} 186n {vdd} 186.1n 0
+ 200n 0 200.1n {vdd} 211n {vdd} 211.1n 0
+ 225n 0 225.1n {vdd} 236n {vdd} 236.1n 0)
xpa pa vbench 0 0 vbench vbench sa_b sky130_fd_sc_hd__nand2_1
xsa sa_b 0 0 vbench vbench sa sky130_fd_sc_hd__inv_1
xfb pa vbench 0 0 vbench vbench fol_b sky130_fd_sc_hd__nand2_1
xfo fol_b 0 0 vbench vbench fol sky130_fd_sc_hd__inv_1
vsb sb 0 0
vsbb sb_b 0 {vdd}
vsel sel 0 0
vselb sel_b 0 {vdd}

* DEVICE AND LOAD
* Capacitor A floats until the first window, so its start is set to 0.7 V.
* Left to the operating point, junction leakage decides it, and above
* 0.95 V the time constant below has no rising edge to measure.
xdut vdd 0 vi bufin sa sa_b sb sb_b sel sel_b sel sel_b fol fol_b sample_hold
.ic v(xdut.ca)=0.7
xbuf vdd 0 ibuf bufin vout vout readout_buffer
xstage vdd 0 vout vdd 0 sampling_stage

.save v(vi) v(src) v(xdut.ca) v(sa) v(sa_b) v(vdd)
.options method=gear
.tran 0.02n 260n

.control
run

* SETTLING
* The error is read 0.2 ns before SA_B starts to open the p side.
meas tran t_open1 when v(sa_b)=0.2 rise=1
meas tran t_open3 when v(sa_b)=0.2 rise=3
let t_read1 = t_open1 - 0.2n
let t_read3 = t_open3 - 0.2n
meas tran ca_open1 find v(xdut.ca) at=$&t_read1
meas tran ca_open3 find v(xdut.ca) at=$&t_read3
let settle_error_mv = abs(1.1 - ca_open1) * 1000
let settle_down_error_mv = abs(ca_open3 - 0.7) * 1000

* TIME CONSTANT
* The tracking time constant from two points of the rising step, with the
* 1 kOhm source taken out, is reported as the switch resistance for 1 pF.
meas tran t_a when v(xdut.ca)=0.9528 rise=1 td=100n
meas tran t_b when v(xdut.ca)=1.0459 rise=1 td=100n
let ron_kohm = ((t_b - t_a) / 1p - 1000) / 1000

* CHARGE INJECTION
* Held value against the settled source, 10 ns after the switch opens.
meas tran h1100 find v(xdut.ca) at=146n
meas tran h700 find v(xdut.ca) at=196n
meas tran h900 find v(xdut.ca) at=246n
let inject_1100_mv = (h1100 - 1.1) * 1000
let inject_900_mv = (h900 - 0.9) * 1000
let inject_700_mv = (h700 - 0.7) * 1000

print settle_error_mv settle_down_error_mv ron_kohm inject_1100_mv inject_900_mv inject_700_mv
.endc
.end
