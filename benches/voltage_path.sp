Voltage path: error of each stage for a peak on a sampling instant
.include sampling_stage.spice
.include readout_stage.spice
.include ../tests/cases/edge_pulse.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm bdl bpm bdac bcmp ibuf bias
vdl bdl 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6

* CLOCK, RESET AND DECISIONS
* CMP stands for the comparator: high while the pulse rises, low from 20 ns
* after the peak, so the rise ends in the period after the peak and the flag
* logic keeps the capacitor that sampled at the peak.
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd})
vcmp_raw cmpraw 0 pwl(0 0 500n 0 500.2n {vdd} 1120n {vdd} 1120.2n 0)
xcmp cmpraw 0 0 vbench vbench cmp sky130_fd_sc_hd__buf_1
vblock block 0 0

* INPUT
xunit unit 0 edge_pulse
bsrc src 0 v = 0.7 + {amp} * (v(unit) - 0.7)
rsrc src vin 1k
vbl vbl 0 0.7
vcal cal 0 0
vcalb cal_b 0 {vdd}
vin_sink in 0 0.45  $ takes the transconductor's current at the cells' level
xgm vdd 0 bgm vin vbl vi in cal cal_b rst_n gm_stage

* TIMING, FLAG, HOLD AND READOUT
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xfl vdd 0 ck cb ps ag bg rot_b cmp rst_n clr block rise flag sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b flag_logic
xsh vdd 0 vi bufin sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b sample_hold
xbuf vdd 0 ibuf bufin vout vout readout_buffer
xro vdd vbench 0 flag vout clr readout_stage

.save v(flag) v(vout) v(vdd) v(src) v(vin) v(vi) v(xsh.ca) v(xsh.cb) v(bufin) v(xro.xstage.hold)
* Gear with a tight charge tolerance, as in the hold bench.
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 3400n 0 0.2n

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = $&half
meas tran t_flag when v(flag)=$half rise=1
meas tran top max v(src) from=900n to=1300n

* STAGES
* The peak falls on the sampling instant at 1100 ns, so the capacitor that opens
* there keeps the peak's own sample; it is the higher of the two 10 ns later,
* before the other one tracks again.
meas tran vin_pk find v(vin) at=1100n
meas tran vi_pk find v(vi) at=1100n
meas tran ca_s find v(xsh.ca) at=1110n
meas tran cb_s find v(xsh.cb) at=1110n
let tb = t_flag + 100n
let ts = t_flag + 250n
meas tran ca_f find v(xsh.ca) at=$&tb
meas tran cb_f find v(xsh.cb) at=$&tb
meas tran buf_f find v(bufin) at=$&tb
meas tran out_f find v(vout) at=$&tb
meas tran stage find v(xro.xstage.hold) at=$&ts
let on_a = ca_s gt cb_s
let kept_s = on_a * ca_s + (1 - on_a) * cb_s
let kept_f = on_a * ca_f + (1 - on_a) * cb_f
let source_mv = (vin_pk - top) * 1000
let switch_mv = (vi_pk - vin_pk) * 1000
let sample_mv = (kept_s - vi_pk) * 1000
let select_mv = (kept_f - kept_s) * 1000
let buffer_mv = (out_f - kept_f) * 1000
let stage_mv = (stage - out_f) * 1000
let path_mv = (stage - top) * 1000
let flag_ns = t_flag / 1n
print flag_ns source_mv switch_mv sample_mv select_mv buffer_mv stage_mv path_mv
.endc
.end
