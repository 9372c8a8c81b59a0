Whole channel: calibration, then 200 clocks of baseline with 1 MHz ripple
.include ../cells/ninlatch.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice
.include sampling_stage.spice
.include readout_stage.spice

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1

* CLOCK AND RESET
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd})

* INPUT
* 5 mV peak to peak at 1 MHz on the 0.7 V baseline, through 1 kOhm.
vsrc src 0 sin(0.7 2.5m 1meg)
rsrc src vin 1k
vbl vbl 0 0.7

* CHANNEL
xdut vdd 0 vin vbl ibias clk rst_n clr flag vout cal_done cal_sat ninlatch

* READOUT
* A false flag is read out and cleared like a real one.
xro vdd vbench 0 flag vout clr readout_stage

.save v(flag) v(cal_done) v(vdd) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
* Device currents of the transconductor, which stays a schematic, for the cell
* current on the baseline.
.save @m.xdut.xgm.xf2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xgm.xb3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xgm.xj1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xj2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xgm.xj3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xj4.msky130_fd_pr__nfet_01v8[id]
* Gear with a tight charge tolerance. A 0.2 ns step cap keeps the core offset
* within 1 nA of a run at 0.05 ns (schematic, tt). KLU gives the same figures as
* the default Sparse solver for about a fifth less CPU.
.options klu method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 8000n 0 0.2n

.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default.
set xtrtol=7
run

* FLAG EDGES
* Every rising FLAG edge from reset release counts, calibration included.
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let f = v(flag) gt vh
let m = length(f) - 1
let e = f[1,m] gt f[0,m-1]
let te = time[1,m]
let stray = e * (te gt 200n)
let false_flags = mean(stray) * length(stray)

* TRIM
let d = v(cal_done) gt vh
let de = d[1,m] gt d[0,m-1]
let tdone = vecmin(de * te + (1 - de))
let baseline_clocks = (8000n - tdone) / 25n
meas tran code0 find v(xdut.c0) at=7500n
meas tran code1 find v(xdut.c1) at=7500n
meas tran code2 find v(xdut.c2) at=7500n
meas tran code3 find v(xdut.c3) at=7500n
meas tran code4 find v(xdut.c4) at=7500n
let code = (code0 + 2*code1 + 4*code2 + 8*code3 + 16*code4) / (2*vh)

* CELL CURRENT ON THE BASELINE
* Flip mirror and bias source less J, at CAL_DONE and 5 us later, so a J gate
* still settling from reset shows as a difference.
let icell = abs(@m.xdut.xgm.xf2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xgm.xb3.msky130_fd_pr__pfet_01v8_lvt[id]) - @m.xdut.xgm.xj1.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgm.xj2.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgm.xj3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgm.xj4.msky130_fd_pr__nfet_01v8[id]
let t2 = tdone + 100n
let t3 = tdone + 5u
let t4 = t3 + 100n
meas tran cell_done avg icell from=$&tdone to=$&t2
meas tran cell_later avg icell from=$&t3 to=$&t4
let cell_ua_done = cell_done * 1e6
let cell_ua_later = cell_later * 1e6
print false_flags code baseline_clocks cell_ua_done cell_ua_later
.endc
.end
