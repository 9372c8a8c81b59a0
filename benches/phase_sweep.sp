Whole channel: pulses of one amplitude at a series of phases of the clock
.include ../cells/ninlatch.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice
.include sampling_stage.spice
.include readout_stage.spice
.include ../tests/cases/phase_train.spice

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
* Unit pulses scaled to the amplitude under test, peaks 1003.125 ns apart, so
* each falls 3.125 ns later in the clock period than the one before. A shift of
* one period (25 ns) puts every peak into the other rotation of the delay line.
* first, spacing and count give the included train's peaks in ns, and a smaller
* count ends the run early.
.param first=3600 spacing=1003.125 count=8 shift=0
.csparam first={first}
.csparam spacing={spacing}
.csparam count={count}
.csparam shift={shift}
xunit unit 0 phase_train delay={shift}
bsrc src 0 v = 0.7 + {amp} * (v(unit) - 0.7)
rsrc src vin 1k
vbl vbl 0 0.7
vamp amp 0 {amp}  $ carries the amplitude into the control section

* CHANNEL
xdut vdd 0 vin vbl ibias clk rst_n clr flag vout cal_done cal_sat ninlatch

* READOUT
xro vdd vbench 0 flag vout clr readout_stage

.save v(src) v(flag) v(xro.xstage.hold) v(vdd) v(amp)
* Gear with a tight charge tolerance and the KLU solver, as in the pulse bench.
* The run ends 778.125 ns after the last unshifted peak, 11.4 us for eight pulses,
* which leaves room for the hold read 250 ns after a flag at the window's end.
.options klu method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n {(first + (count - 1) * spacing + 778.125) * 1e-9} 0 0.2n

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

* PULSES
* A capture holds exactly one flag and a held amplitude within 10%. The margin is
* the limit of 2% of the amplitude plus 2 mV less the error.
let amp = v(amp)[0]
let limit_mv = 1000 * (0.02 * amp + 2m)
let good = 0
let inside = 0
let worst_error_mv = 0
let worst_delay_ns = 0
let min_margin_mv = 1000
let k = 0
while k < count
  let tp = (first + shift + k * spacing) * 1n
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
  let err_mv = abs(held - top) * 1000
  let delay_ns = valid * (tf - tp) / 1n + (1 - valid) * 1000
  let amp_ok = abs(held - 0.7 - amp) lt (0.1 * amp)
  let good = good + (abs(n - 1) lt 0.5) * amp_ok
  let margin = limit_mv - err_mv
  let min_margin_mv = min_margin_mv * (min_margin_mv le margin) + margin * (margin lt min_margin_mv)
  let worst_error_mv = worst_error_mv * (worst_error_mv ge err_mv) + err_mv * (err_mv gt worst_error_mv)
  let worst_delay_ns = worst_delay_ns * (worst_delay_ns ge delay_ns) + delay_ns * (delay_ns gt worst_delay_ns)
  echo "phase $&k: error $&err_mv mV, flag $&delay_ns ns"
  let k = k + 1
end
let captured = good * (abs(inside - flags) lt 0.5)
print captured worst_error_mv min_margin_mv worst_delay_ns limit_mv flags
.endc
.end
