Newest-sample mirror with a driven gate: DC gain, offset, levels and headroom

* SUPPLIES AND BIAS
* The block runs from vdd alone, so that supply gives its own current. The bench's
* currents come from vbench.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iib vbench ib 5u
ilevel vbench ng 5u

* COMMON GATE BELOW PIN
* Its gate comes from a copy of the revised delay line's level, an eighth of a common
* gate over 40 kOhm at 5 uA, so its source sits near 0.25 V at 45 uA as in the core.
xnc ng ng nr 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrc nr 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
xcg pin ng cs 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
iin cs 0 5u

* MIRROR
xdut vdd 0 ib pin x 0 0 0 0 path_mirrors
vx x 0 0.9

.control
set num_threads=1

* GAIN AT THREE LEVELS OF X
* Each level runs 5, 22, 45 and 55 uA, and the row holds the worst one.
let levels = vector(3)
let levels[0] = 0.86
let levels[1] = 0.9
let levels[2] = 0.95
let out5 = vector(3)
let out45 = vector(3)
let out55 = vector(3)
let k = 0
while k < 3
  alter vx dc = levels[k]
  alter iin dc = 5u
  op
  let out5[k] = i(vx)
  alter iin dc = 45u
  op
  let out45[k] = i(vx)
  alter iin dc = 55u
  op
  let out55[k] = i(vx)
  let k = k + 1
end
let gain45 = 100 * ((out45 - out5) / 40u - 1)
let gain55 = 100 * ((out55 - out5) / 50u - 1)
let slope = 100 * ((out55 - out45) / 10u - 1)
let gain_error_45_pct = gain45[0]
let gain_error_55_pct = gain55[0]
let slope_45_55_pct = slope[0]
let k = 1
while k < 3
  if abs(gain45[k]) gt abs(gain_error_45_pct)
    let gain_error_45_pct = gain45[k]
  end
  if abs(gain55[k]) gt abs(gain_error_55_pct)
    let gain_error_55_pct = gain55[k]
  end
  if abs(slope[k]) gt abs(slope_45_55_pct)
    let slope_45_55_pct = slope[k]
  end
  let k = k + 1
end
print gain_error_45_pct gain_error_55_pct slope_45_55_pct

* OFFSET, LEVELS AND POWER WITH X AT 0.9 V
alter vx dc = 0.9
alter iin dc = 5u
op
let offset_5ua_na = (i(vx) - 5u) * 1e9
let pin_5ua_v = v(pin)
let y_5ua_v = v(xdut.y)
print offset_5ua_na pin_5ua_v y_5ua_v
alter iin dc = 22u
op
let added_power_uw = (-i(vdd) - 44u) * {vdd} * 1e6
let gate_pf = (12 * @m.xdut.xin1.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[cgs] + @m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[cbs]) * 1e12
let follower_ms = (@m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[gds]) * 1e3
let mirror_ms = 6 * @m.xdut.xin1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let tau_driven_ns = gate_pf / follower_ms
let tau_diode_ns = gate_pf / mirror_ms
print added_power_uw gate_pf follower_ms mirror_ms tau_driven_ns tau_diode_ns

* HEADROOM AT THE PEAK, X AT 0.95 V
* Each margin is V_DS less the BSIM V_DSAT.
alter vx dc = 0.95
alter iin dc = 55u
op
let pin_55ua_v = v(pin)
let y_55ua_v = v(xdut.y)
let unit_margin_55ua_v = {vdd} - v(xdut.b) - @m.xdut.xout1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let input_unit_margin_55ua_v = {vdd} - v(xdut.a) - @m.xdut.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_margin_55ua_v = v(xdut.b) - v(x) - @m.xdut.xcout.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let input_cascode_margin_55ua_v = v(xdut.a) - v(pin) - @m.xdut.xcin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let common_gate_margin_55ua_v = v(pin) - v(cs) - @m.xcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print pin_55ua_v y_55ua_v unit_margin_55ua_v input_unit_margin_55ua_v cascode_margin_55ua_v input_cascode_margin_55ua_v common_gate_margin_55ua_v

* HEADROOM AT THE BASELINE, X AT 0.95 V
alter iin dc = 5u
op
let unit_margin_5ua_v = {vdd} - v(xdut.b) - @m.xdut.xout1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_margin_5ua_v = v(xdut.b) - v(x) - @m.xdut.xcout.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let input_cascode_margin_5ua_v = v(xdut.a) - v(pin) - @m.xdut.xcin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let common_gate_margin_5ua_v = v(pin) - v(cs) - @m.xcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print unit_margin_5ua_v cascode_margin_5ua_v input_cascode_margin_5ua_v common_gate_margin_5ua_v
.endc
.end
