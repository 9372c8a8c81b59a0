Hold capacitors tracking a ramp up and down: lag and injection of the voltage sample
.include ../cells/bias.spice
.include ../cells/gm_stage.spice
.include ../cells/sample_hold.spice
.include ../cells/readout_buffer.spice
.include sampling_stage.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias ibgm bdl bpm bdac bcmp ibuf bias
vdl bdl 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6

* CLOCK AND RESET
* CMP stays low, so the capacitors and the buffer input track in every sample phase.
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 90n 0 90.2n {vdd})
vdecide cmp 0 0
vclr clr 0 0
vblock block 0 0

* INPUT
* 1 mV/ns up from 200 ns to 1.15 V, and down again from 700 ns, through the
* source resistance and the transconductor's input switch. A source at the
* cells' tracking level takes the transconductor's output.
vsrc src 0 pwl(0 0.7 200n 0.7 650n 1.15 700n 1.15 1150n 0.7)
rsrc src vin 1k
vbl vbl 0 0.7
vcal cal 0 0
vcalb cal_b 0 {vdd}
xgm vdd 0 ibgm vin vbl vi in cal cal_b rst_n gm_stage
vcells in 0 0.6

* TIMING, FLAG, HOLD AND READOUT
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xfl vdd 0 ck cb ps ag bg rot_b cmp rst_n clr block rise flag sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b flag_logic
xsh vdd 0 vi bufin sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b sample_hold
xbuf vdd 0 ibuf bufin vout vout readout_buffer
xstage vdd 0 vout vdd 0 sampling_stage

.save v(src) v(xsh.ca) v(sa) v(vdd)
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 1130n 0 0.2n

.control
run

* CAPACITOR A AT EQUAL LEVELS ON BOTH RAMPS
* A samples at every other rising edge, which ones depends on the rotator's state
* after reset, so the deck reads it. The edge at e on the way up and the one at
* 1350 ns - e on the way down sample nearly one level. The error of the held sample
* is read 3 ns after A opens: the lag flips its sign with the ramp, the injection does not.
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran sa_before find v(sa) at=248n
let first = 250n + 25n * (sa_before lt half)
let lag = vector(8)
let inject = vector(8)
let k = 0
while k < 8
  let edge_up = first + 50n * k - 1n
  let edge_down = 1350n - first - 50n * k - 1n
  meas tran up when v(sa)=$&half fall=1 td=$&edge_up
  meas tran down when v(sa)=$&half fall=1 td=$&edge_down
  let up_read = up + 3n
  let down_read = down + 3n
  meas tran src_up find v(src) at=$&up
  meas tran ca_up find v(xsh.ca) at=$&up_read
  meas tran src_down find v(src) at=$&down
  meas tran ca_down find v(xsh.ca) at=$&down_read
  let lag[k] = ((src_up - ca_up) - (src_down - ca_down)) / 2 / 1e-3
  let inject[k] = ((ca_up - src_up) + (ca_down - src_down)) / 2 * 1000
  let k = k + 1
end
let hold_lag_ns = mean(lag)
let hold_lag_low_ns = lag[0]
let hold_lag_high_ns = lag[7]
let ramp_inject_750_mv = inject[0]
let ramp_inject_900_mv = inject[3]
let ramp_inject_1100_mv = inject[7]
print lag inject
print hold_lag_ns hold_lag_low_ns hold_lag_high_ns ramp_inject_750_mv ramp_inject_900_mv ramp_inject_1100_mv
.endc
.end
