Whole channel on the pulse bench's three pulses, written out for the model bench
.include ../cells/ninlatch.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice
.include sampling_stage.spice
.include readout_stage.spice
.include ../tests/cases/pulse_train.spice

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
xsrc src 0 pulse_train
rsrc src vin 1k
vbl vbl 0 0.7

* CHANNEL
xdut vdd 0 vin vbl ibias clk rst_n clr flag vout cal_done cal_sat ninlatch

* READOUT
xro vdd vbench 0 flag vout clr readout_stage

.save v(src) v(flag) v(xro.xstage.hold) v(cal_done) v(vdd) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
* Gear with a tight charge tolerance. A 0.2 ns step cap keeps the core offset
* within 1 nA of a run at 0.05 ns (schematic, tt). KLU gives the same figures as
* the default Sparse solver for about a fifth less CPU.
.options klu method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 6500n 0 0.2n

.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default.
set xtrtol=7
run

* WAVEFORM FOR THE MODEL BENCH
let supply = v(vdd)[length(v(vdd)) - 1]
let src = v(src)
let flag = v(flag)
let hold = v(xro.xstage.hold)
let cal_done = v(cal_done)
let code = (v(xdut.c0) + 2 * v(xdut.c1) + 4 * v(xdut.c2) + 8 * v(xdut.c3) + 16 * v(xdut.c4)) / supply
set wr_singlescale
set wr_vecnames
wrdata channel.txt src flag hold cal_done code
.endc
.end
