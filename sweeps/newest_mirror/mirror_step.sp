Newest-sample mirror: response to input current steps, X held at 0.9 V

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib 5u

* COMMON GATE BELOW PIN
vng ng 0 0.8
xcg pin ng cs 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
iin cs 0 pwl(0 20u 100n 20u 100.1n 30u 250n 30u 250.1n 20u 400n 20u)

* MIRROR
xdut vdd 0 ib pin x newest_mirror
vx x 0 0.9

.tran 0.05n 400n
.control
set num_threads=1
run
let iout = i(vx)
meas tran up_final avg iout from=230n to=250n
meas tran up_peak max iout from=100n to=250n
meas tran down_final avg iout from=380n to=400n
meas tran down_low min iout from=250n to=400n
let up_err = abs(iout - up_final)
let down_err = abs(iout - down_final)
meas tran up_last when up_err=0.1u cross=last from=100n to=250n
meas tran down_last when down_err=0.1u cross=last from=250n to=400n
let settle_up_ns = (up_last - 100n) * 1e9
let settle_down_ns = (down_last - 250n) * 1e9
let overshoot_up_pct = 100 * (up_peak - up_final) / (up_final - down_final)
let overshoot_down_pct = 100 * (down_final - down_low) / (up_final - down_final)
print settle_up_ns settle_down_ns overshoot_up_pct overshoot_down_pct
.endc
.end
