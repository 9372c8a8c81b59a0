Channel with a trim code held from elsewhere: baseline clocks, then a 0.15 V pulse 1 ns before a sampling edge
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice
.include sampling_stage.spice
.include readout_stage.spice
.include ../tests/cases/late_pulse.spice

* The code comes in as a parameter in place of cal_fsm, with the input switch on VIN
* and the flag logic unblocked from reset release.
.param code = 16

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

* HELD CODE
vc0 c0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vc1 c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 c3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 c4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcal cal 0 0
vcalb cal_b 0 {vdd}
vblock block 0 0

* CHANNEL, AS IN THE TOP CELL
xbias vdd 0 ibias ib_gm ib_dl ib_pm ib_dac ib_cmp ib_buf bias
xgm vdd 0 ib_gm vin vbl vi in cal cal_b rst_n gm_stage
xdl vdd 0 ib_dl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpm vdd 0 ib_pm pin x px px_b pd pd_b path_mirrors
xdac vdd 0 ib_dac x c0 c1 c2 c3 c4 level_dac
xcmp vdd 0 ib_cmp x rst rst_b cmp comparator
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xfl vdd 0 ck cb ps ag bg rot_b cmp rst_n clr block rise flag sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b flag_logic
xsh vdd 0 vi buf_in sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b sample_hold
xbuf vdd 0 ib_buf buf_in vout vout readout_buffer

* READOUT
xro vdd vbench 0 flag vout clr readout_stage

.save v(src) v(flag) v(rise) v(cb) v(xro.xstage.hold) v(vdd)
.options klu method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 4100n 0 0.2n

.control
set xtrtol=7
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* BASELINE
* RISE is read one period after each latch edge from 700 ns to 3300 ns, and every
* FLAG edge before the pulse counts.
let rises = 0
let k = 0
while k < 104
  let tr = 712.5n + k * 25n + 5n
  meas tran r find v(rise) at=$&tr
  let rises = rises + (r gt vh)
  let k = k + 1
end
let f = v(flag) gt vh
let m = length(f) - 1
let e = f[1,m] gt f[0,m-1]
let te = time[1,m]
let early = e * (te gt 200n) * (te lt 3324n)
let false_flags = mean(early) * length(early)

* PULSE
let tp = 3624n
let w = e * (te gt tp - 300n) * (te lt tp + 400n)
let n = mean(w) * length(w)
let tf = vecmin(w * te + (1 - w))
let valid = n gt 0
let tq = valid * (tf + 250n) + (1 - valid) * (tp + 400n)
meas tran top max v(src) from=3324n to=4024n
meas tran held find v(xro.xstage.hold) at=$&tq
let peak_error_150_mv = abs(held - top) * 1000
let flag_delay_ns = valid * (tf - tp) / 1n + (1 - valid) * 1000
let captured = (abs(n - 1) lt 0.5) * (abs(held - 0.85) lt 0.015)
print rises false_flags captured peak_error_150_mv flag_delay_ns
.endc
.end
