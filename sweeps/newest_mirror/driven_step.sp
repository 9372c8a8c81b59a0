Newest-sample mirror with a driven gate: response to input current steps

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iib vbench ib 5u
ilevel vbench ng 5u

* COMMON GATE BELOW PIN
* As in the DC deck, from a copy of the revised delay line's level.
xnc ng ng nr 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrc nr 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
xcg pin ng cs 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
iin cs 0 pwl(0 20u 200n 20u 200.1n 30u 300n 30u 300.1n 20u 400n 20u 400.1n 5u 500n 5u 500.1n 15u 600n 15u 600.1n 5u 700n 5u)

* MIRROR
xdut vdd 0 ib pin x 0 0 0 0 path_mirrors
vx x 0 0.9

.tran 0.02n 700n
.control
set num_threads=1
run
let iout = i(vx)

* SETTLING TO 0.1 UA
* Each step is 100 ns long, and its last 10 ns give the final value. The settling
* time runs from the step to the last crossing of the 0.1 uA band.
let starts = vector(5)
let starts[0] = 200.1n
let starts[1] = 300.1n
let starts[2] = 400.1n
let starts[3] = 500.1n
let starts[4] = 600.1n
let settle = vector(5)
let overshoot = vector(5)
let k = 0
while k < 5
  let t0 = starts[k]
  let t1 = t0 + 99.9n
  let t9 = t1 - 10n
  let tb = t0 - 10n
  meas tran before avg iout from=$&tb to=$&t0
  meas tran final avg iout from=$&t9 to=$&t1
  meas tran top max iout from=$&t0 to=$&t1
  meas tran bottom min iout from=$&t0 to=$&t1
  let band = abs(iout - final)
  meas tran last when band=0.1u cross=last from=$&t0 to=$&t1
  let settle[k] = (last - t0) * 1e9
  if final gt before
    let overshoot[k] = 100 * (top - final) / (final - before)
  else
    let overshoot[k] = 100 * (final - bottom) / (before - final)
  end
  let k = k + 1
end
let settle_up_ns = settle[0]
let settle_down_ns = settle[1]
let settle_low_ns = settle[3]
let settle_low_down_ns = settle[4]
let overshoot_up_pct = overshoot[0]
let overshoot_down_pct = overshoot[1]
let overshoot_low_pct = overshoot[3]
let overshoot_low_down_pct = overshoot[4]
let settle_worst_ns = settle_up_ns
if settle_down_ns gt settle_worst_ns
  let settle_worst_ns = settle_down_ns
end
if settle_low_ns gt settle_worst_ns
  let settle_worst_ns = settle_low_ns
end
print settle_up_ns settle_down_ns settle_low_ns settle_low_down_ns settle_worst_ns
print overshoot_up_pct overshoot_down_pct overshoot_low_pct overshoot_low_down_pct
wrdata step.txt iout v(pin) v(xdut.pg) v(xdut.y)
.endc
.end
