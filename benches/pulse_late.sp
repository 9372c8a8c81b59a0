Whole channel: calibration, then a 0.15 V pulse whose peak falls 1 ns before a sampling edge
.include ../cells/ninlatch.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice
.include sampling_stage.spice
.include readout_stage.spice
.include ../tests/cases/late_pulse.spice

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
xsrc src 0 late_pulse
rsrc src vin 1k
vbl vbl 0 0.7

* CHANNEL
xdut vdd 0 vin vbl ibias clk rst_n clr flag vout cal_done cal_sat ninlatch

* READOUT
xro vdd vbench 0 flag vout clr readout_stage

.save v(src) v(flag) v(xro.xstage.hold) v(cal_sat) v(vdd) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
* Same solver settings as the pulse bench.
.options klu method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 4100n 0 0.2n

.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default.
set xtrtol=7
run

* FLAG EDGES
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let f = v(flag) gt vh
let m = length(f) - 1
let e = f[1,m] gt f[0,m-1]
let te = time[1,m]
let stray = e * (te gt 200n)
let flags = mean(stray) * length(stray)

* TRIM
meas tran code0 find v(xdut.c0) at=3000n
meas tran code1 find v(xdut.c1) at=3000n
meas tran code2 find v(xdut.c2) at=3000n
meas tran code3 find v(xdut.c3) at=3000n
meas tran code4 find v(xdut.c4) at=3000n
meas tran sat find v(cal_sat) at=3000n
let code = floor((code0 + 2*code1 + 4*code2 + 8*code3 + 16*code4) / (2*vh) + 0.5)
let trim_saturated = sat gt vh

* PULSE
* One flag within the pulse's window and none elsewhere, and the held amplitude
* within 10% of the true one, as in the pulse bench.
let tp = 3624n
let t0 = tp - 300n
let t1 = tp + 400n
meas tran top max v(src) from=$&t0 to=$&t1
let w = e * (te gt t0) * (te lt t1)
let n = mean(w) * length(w)
let tf = vecmin(w * te + (1 - w))
let valid = n gt 0
let tq = valid * (tf + 250n) + (1 - valid) * t1
meas tran held find v(xro.xstage.hold) at=$&tq
let peak_error_150_mv = abs(held - top) * 1000
let flag_delay_ns = valid * (tf - tp) / 1n + (1 - valid) * 1000
let captured = (abs(n - 1) lt 0.5) * (abs(held - 0.85) lt 0.015) * (abs(n - flags) lt 0.5)

print captured peak_error_150_mv flag_delay_ns code trim_saturated flags
.endc
.end
