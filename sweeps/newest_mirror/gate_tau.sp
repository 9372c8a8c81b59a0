Newest-sample mirror: gate time constant with and without the driver
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include @CELL@
.option temp=@TEMP@

* SUPPLY AND BIAS
vdd vdd 0 @VDD@
iib vdd ib 5u

* COMMON GATE BELOW PIN
vng ng 0 0.8
xcg pin ng cs 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
iin cs 0 @CURRENT@

* MIRROR
xdut vdd 0 ib pin x newest_mirror
vx x 0 0.9

* GATE CAPACITANCE AND CONDUCTANCES
* A diode-connected mirror would charge PG with the input side's gm alone, the driven gate
* with the follower's gm. The follower's source-side capacitance is part of PG.
.control
set num_threads=1
op
let gate_pf = (2 * @UNITS@ * @m.xdut.xin1.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[cgs] + @m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[cbs]) * 1e12
let mirror_ms = @UNITS@ * @m.xdut.xin1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let follower_ms = (@m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xfol.msky130_fd_pr__pfet_01v8_lvt[gds]) * 1e3
let tau_diode_ns = gate_pf / mirror_ms
let tau_driven_ns = gate_pf / follower_ms
print gate_pf mirror_ms follower_ms tau_diode_ns tau_driven_ns

* HEADROOM
let cascode_margin_v = v(xdut.b) - v(x) - @m.xdut.xcout.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mirror_margin_v = @VDD@ - v(xdut.b) - @m.xdut.xout1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print cascode_margin_v mirror_margin_v
alter vx dc = 0.95
op
let cascode_margin_950mv_v = v(xdut.b) - v(x) - @m.xdut.xcout.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print cascode_margin_950mv_v
.endc
.end
