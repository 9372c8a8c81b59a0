Whole channel: calibration, then pulses of 0.15, 0.25 and 0.4 V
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

.save v(src) v(flag) v(xro.xstage.hold) v(cal_done) v(cal_sat) i(vdd) v(vdd) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
* Gear with a tight charge tolerance. A 0.2 ns step cap keeps the core offset
* within 1 nA of a run at 0.05 ns (schematic, tt). KLU gives the same figures as
* the default Sparse solver for about a fifth less CPU.
.options klu method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 6500n 0 0.2n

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

* CALIBRATION
let d = v(cal_done) gt vh
let de = d[1,m] gt d[0,m-1]
let tdone = vecmin(de * te + (1 - de))
let settle_us = (tdone - 200n) / 1u
meas tran code0 find v(xdut.c0) at=3000n
meas tran code1 find v(xdut.c1) at=3000n
meas tran code2 find v(xdut.c2) at=3000n
meas tran code3 find v(xdut.c3) at=3000n
meas tran code4 find v(xdut.c4) at=3000n
meas tran sat find v(cal_sat) at=3000n
* The bits sit a few uV below the supply, so the weighted sum is rounded.
let code = floor((code0 + 2*code1 + 4*code2 + 8*code3 + 16*code4) / (2*vh) + 0.5)
let trim_saturated = sat gt vh

* PULSES
* Counts come from mean times length, which is not an exact integer, so they are
* compared to within a half.
let peaks = vector(3)
let peaks[0] = 3617n
let peaks[1] = 4606.25n
let peaks[2] = 5615n
let amps = vector(3)
let amps[0] = 0.15
let amps[1] = 0.25
let amps[2] = 0.4
let good = 0
let inside = 0
let k = 0
while k < 3
  let tp = peaks[k]
  let t0 = tp - 300n
  let t1 = tp + 400n
  meas tran top max v(src) from=$&t0 to=$&t1
  let w = e * (te gt t0) * (te lt t1)
  let n = mean(w) * length(w)
  let inside = inside + n
  let tf = vecmin(w * te + (1 - w))
  let valid = n gt 0
  let tq = valid * (tf + 250n) + (1 - valid) * t1
  meas tran held find v(xro.xstage.hold) at=$&tq
  let err = abs(held - top)
  let amp_ok = abs(held - 0.7 - amps[k]) lt (0.1 * amps[k])
  let good = good + (abs(n - 1) lt 0.5) * amp_ok
  let flag_delay_ns = valid * (tf - tp) / 1n + (1 - valid) * 1000
  print flag_delay_ns
  if k eq 0
    let peak_error_150_mv = err * 1000
  end
  if k eq 1
    let peak_error_250_mv = err * 1000
  end
  if k eq 2
    let peak_error_400_mv = err * 1000
    let peak_error_400_pct = 100 * err / amps[k]
  end
  let k = k + 1
end
let captured = good * (abs(inside - flags) lt 0.5)

* POWER
let p = -i(vdd) * v(vdd)
meas tran pavg avg p from=3400n to=6400n
let power_mw = pavg * 1000

print captured settle_us peak_error_150_mv peak_error_250_mv peak_error_400_mv peak_error_400_pct power_mw code trim_saturated flags
.endc
.end
