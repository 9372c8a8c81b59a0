Newest-sample mirror: DC gain, offset and levels with X held at 0.9 V

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib 5u

* COMMON GATE BELOW PIN
* Its gate is held so that its source sits near 0.25 V, as in the channel.
vng ng 0 0.8
xcg pin ng cs 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
iin cs 0 5u

* MIRROR
xdut vdd 0 ib pin x newest_mirror
vx x 0 0.9

.control
set num_threads=1
op
let out5 = i(vx)
let supply5 = -i(vdd)
alter iin dc = 22u
op
let out22 = i(vx)
let supply22 = -i(vdd)
alter iin dc = 45u
op
let out45 = i(vx)
alter iin dc = 55u
op
let out55 = i(vx)
let pin_55ua_v = v(pin)
let mirror_vsd_55ua_v = {vdd} - v(xdut.b)
let cascode_vsd_55ua_v = v(xdut.b) - v(x)
let input_cascode_vsd_55ua_v = v(xdut.a) - v(pin)
let gain_error_pct = 100 * ((op4.out55 - op1.out5) / 50u - 1)
let slope_45_55_pct = 100 * ((op4.out55 - op3.out45) / 10u - 1)
let error_5ua_pct = 100 * (op1.out5 / 5u - 1)
let error_22ua_pct = 100 * (op2.out22 / 22u - 1)
let error_45ua_pct = 100 * (op3.out45 / 45u - 1)
let error_55ua_pct = 100 * (out55 / 55u - 1)
let offset_5ua_na = (op1.out5 - 5u) * 1e9
let added_power_uw = (op2.supply22 - 2 * 22u - 5u) * {vdd} * 1e6
print gain_error_pct slope_45_55_pct error_5ua_pct error_22ua_pct error_45ua_pct error_55ua_pct offset_5ua_na
print pin_55ua_v mirror_vsd_55ua_v cascode_vsd_55ua_v input_cascode_vsd_55ua_v added_power_uw
.endc
.end
